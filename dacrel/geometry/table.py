"""Drawn geometries and the two lengths of each."""

from dataclasses import dataclass

LINES = 3

# Magic type of the next routing layer up, whose bottom stands for dense orthogonal routing
LAYER_ABOVE = {"met1": "met2", "met2": "met3"}

# The short and long layout of each geometry. Their difference cancels the end fringes.
LENGTHS_UM = (100, 200)

# layer (Magic type name), width, spacing
GEOMETRIES = (
    ("met1", 0.14, 0.14),
    ("met1", 0.14, 0.42),
    ("met2", 0.14, 0.14),
    ("met2", 0.14, 0.42),
)


@dataclass(frozen=True)
class Layout:
    layer: str
    width_um: float
    spacing_um: float
    length_um: int

    @property
    def geometry(self):
        return geometry_name(self.layer, self.spacing_um)

    @property
    def name(self):
        return f"{self.geometry}_l{self.length_um}"

    def draw_entry(self):
        return f"{self.name} {self.layer} {self.width_um} {self.spacing_um} {self.length_um}"


def geometry_name(layer, spacing_um):
    return f"{layer}_s{format(spacing_um, 'g').replace('.', 'p')}"


def layouts(geometries=GEOMETRIES):
    """Every layout of the table, short before long within each geometry."""
    drawn = [Layout(layer, width, spacing, length)
             for layer, width, spacing in geometries
             for length in LENGTHS_UM]
    names = [layout.name for layout in drawn]
    if len(set(names)) != len(names):
        raise ValueError(f"geometry table gives duplicate layout names: {names}")
    return drawn


def line_label(line, end):
    """Label of one end ("a" or "b") of line 1, 2 or 3. Line 2 is the victim."""
    return f"line{line}_{end}"
