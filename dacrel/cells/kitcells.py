"""The kit cells we characterise: pins, kit netlist and models, and the port map of an instance."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT, LIBRARY, KitError, kit_path, pdk_root

GROUND_PORTS = ("VGND", "VNB")
SUPPLY_PORTS = ("VPWR", "VPB")


@dataclass(frozen=True)
class Cell:
    inputs: tuple
    output: str


CELLS = {
    "buf_8": Cell(("A",), "X"),
    "inv_4": Cell(("A",), "Y"),
    "nand3_2": Cell(("A", "B", "C"), "Y"),
    "a222oi_1": Cell(("A1", "A2", "B1", "B2", "C1", "C2"), "Y"),
    "mux2i_2": Cell(("A0", "A1", "S"), "Y"),
    "clkinv_1": Cell(("A",), "Y"),
    # ABC's Liberty reader needs a two-input gate before it maps onto a library
    "and2_1": Cell(("A", "B"), "X"),
}


# kit files

def netlist_path(kit=KIT, library=LIBRARY):
    path = kit_path(kit) / "libs.ref" / library / "spice" / f"{library}.spice"
    if not path.is_file():
        raise KitError(f"no cell netlist {path}")
    return path


def models_path(kit=KIT):
    path = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no combined device models {path}")
    return path


def kit_reference(path):
    """A kit file as the decks name it, through $PDK_ROOT, so the deck text is the same on every machine."""
    root = pdk_root()
    try:
        inside = Path(path).relative_to(root)
    except ValueError:
        raise KitError(f"{path} is not under PDK_ROOT {root}") from None
    return f"$PDK_ROOT/{inside.as_posix()}"


def model_sections(path):
    sections = []
    for line in Path(path).read_text(errors="replace").splitlines():
        found = re.match(r"^\s*\.lib\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            sections.append(found.group(1))
    return sections


def subckt_ports(netlist, subckt):
    """Port names of one subcircuit of the kit's netlist, in order."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise KitError(f"{netlist} has no subcircuit {subckt}")


# cell and side state

def cell_spec(cell):
    if cell not in CELLS:
        raise ValueError(f"{cell!r} is not one of the cells {', '.join(CELLS)}")
    return CELLS[cell]


def side_levels(cell, pin, side_state=None):
    """The side state as sorted (pin, level) pairs, covering every input but the swept one."""
    spec = cell_spec(cell)
    if pin not in spec.inputs:
        raise ValueError(f"{cell} has no input {pin!r}; its inputs are {', '.join(spec.inputs)}")
    given = dict(side_state or {})
    others = sorted(name for name in spec.inputs if name != pin)
    if sorted(given) != others:
        raise ValueError(f"{cell} {pin} needs a level on exactly {others or 'no other input'}, "
                         f"got {sorted(given)}")
    for name, level in given.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise ValueError(f"{cell} {pin}: side input {name} must be 0 or 1, got {level!r}")
    return tuple((name, int(given[name])) for name in others)


def check_kit_ports(cell, kit_ports):
    """The kit's subcircuit must have exactly the table's pins and the four supply ports."""
    spec = cell_spec(cell)
    expected = set(spec.inputs) | {spec.output} | set(GROUND_PORTS) | set(SUPPLY_PORTS)
    if sorted(kit_ports) != sorted(expected):
        raise KitError(f"the kit's {cell} has ports {kit_ports}, not the table's {sorted(expected)}")
    return spec


def instance_ports(cell, pin, side, kit_ports, high="vdd"):
    """Nodes for the kit's port list: supplies, the swept input, the output and the side levels.

    A side input held high goes to the node `high`, which a deck may drive from
    its own source so that the supply carries the cell's current alone.
    """
    spec = check_kit_ports(cell, kit_ports)
    levels = dict(side)
    return port_nodes(kit_ports, spec.output, lambda port: "in" if port == pin else (high if levels[port] else "0"))


def port_nodes(kit_ports, output, input_node):
    """Deck nodes for the kit's port list: grounds to 0, supplies to vdd, the output to out, an input to
    input_node(port)."""
    nodes = []
    for port in kit_ports:
        if port in GROUND_PORTS:
            nodes.append("0")
        elif port in SUPPLY_PORTS:
            nodes.append("vdd")
        elif port == output:
            nodes.append("out")
        else:
            nodes.append(input_node(port))
    return nodes
