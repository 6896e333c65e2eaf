"""Delay across coupled RC lines on sky130."""

__version__ = "0.1.0"
