"""The ngspice reference for a single line."""
