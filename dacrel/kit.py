"""Paths into the process kit, and the threshold attributes of its Liberty header."""

import os
import re
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
TYPICAL_CORNER = "tt_025C_1v80"

HEADER_ATTRIBUTES = (
    "nom_voltage",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return path


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under {path.parent}")
    return path


def liberty_path(corner=TYPICAL_CORNER, library=LIBRARY, kit=KIT):
    path = kit_path(kit) / "libs.ref" / library / "lib" / f"{library}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"no Liberty file {path}")
    return path


_ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*([^;]*?)\s*;")


def liberty_header(path):
    """Threshold attributes of a library group, read up to its first cell group and no further."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no Liberty file {path}")
    found = {}
    with path.open() as stream:
        first = stream.readline()
        if not re.match(r"\s*library\s*\(", first):
            raise KitError(f"{path} does not start with a library group")
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            match = _ATTRIBUTE.match(line)
            if match and match.group(1) in HEADER_ATTRIBUTES:
                text = match.group(2).strip('"')
                try:
                    found[match.group(1)] = float(text)
                except ValueError:
                    raise KitError(f"{path}: {match.group(1)} has the value {text!r}, not a number") from None
    missing = [name for name in HEADER_ATTRIBUTES if name not in found]
    if missing:
        raise KitError(f"{path}: the header lacks {', '.join(missing)}")
    for name, value in found.items():
        if name.endswith("_pct_rise") or name.endswith("_pct_fall"):
            if not 0.0 < value < 100.0:
                raise KitError(f"{path}: {name} = {value} is not a percentage inside (0, 100)")
    return found


def delay_threshold(header):
    """The delay threshold as a fraction of the supply; a wire is timed at one threshold on both ends."""
    values = {header[f"{side}_threshold_pct_{edge}"] for side in ("input", "output") for edge in ("rise", "fall")}
    if len(values) != 1:
        raise KitError(f"the header's delay thresholds differ ({sorted(values)}), so no single wire threshold exists")
    return values.pop() / 100.0
