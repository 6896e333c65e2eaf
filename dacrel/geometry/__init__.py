"""Three coupled wires drawn and extracted with Magic."""

from dacrel.geometry.record import Geometry, RecordError, load_record

__all__ = ["Geometry", "RecordError", "load_record"]
