"""The ngspice reference: single-line and three-line ladders, the result cache and the worker pool."""
