"""Truth tables of the kit's cells from ngspice operating points, and the logic that timing reads from them."""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from ..kit import KIT, LIBRARY, KitError
from ..spice.cache import cache_key, read_entry, resolve, write_entry
from ..spice.errors import SpiceError
from ..spice.ngspice import run_ngspice
from .kitcells import (GROUND_PORTS, SUPPLY_PORTS, cell_spec, kit_reference, model_sections, models_path, netlist_path,
                       port_nodes, subckt_ports)
from .thresholds import DECKS, describe_side, number

TABLE_TEMPLATE = DECKS / "truth_table.sp"
TABLE_FILE = "truth_table.txt"

# an output this close to a rail, as a fraction of the supply, reads as that rail
RAIL_MARGIN = 0.1

# echo prints six significant digits, so a held input reads back within 1e-5 V
INPUT_TOLERANCE = 1e-5

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


class LogicError(SpiceError):
    pass


def input_vectors(count):
    """Every input vector, the first input as the most significant bit."""
    return list(itertools.product((0, 1), repeat=count))


def describe_vector(inputs, vector):
    return " ".join(f"{name}={level}" for name, level in zip(inputs, vector))


@dataclass(frozen=True)
class TruthTable:
    cell: str
    inputs: tuple
    output: str
    rows: dict

    def __post_init__(self):
        if not self.inputs or len(set(self.inputs)) != len(self.inputs) or self.output in self.inputs:
            raise ValueError(f"{self.cell}: inputs {self.inputs} and output {self.output!r} do not name "
                             "distinct pins")
        vectors = input_vectors(len(self.inputs))
        if sorted(self.rows) != vectors:
            raise ValueError(f"{self.cell}: the table needs exactly one row for each of the {len(vectors)} "
                             "input vectors")
        for vector, level in self.rows.items():
            if isinstance(level, bool) or level not in (0, 1):
                raise ValueError(f"{self.cell}: output {level!r} at {describe_vector(self.inputs, vector)} "
                                 "is not 0 or 1")


# deck

def input_node(pin):
    return f"in_{pin.lower()}"


def source_name(pin):
    return f"V{pin.lower()}"


def vector_loops(inputs, vdd):
    """Nested foreach loops, one per input and the first outermost, with an operating point at the core."""
    lines = []
    for depth, pin in enumerate(inputs):
        indent = "  " * depth
        variable = f"level_{pin.lower()}"
        lines += [f"{indent}foreach {variable} 0 {number(vdd)}", f"{indent}  alter {source_name(pin)} dc=${variable}"]
    indent = "  " * len(inputs)
    readings = " ".join(f"$&v({input_node(pin)})" for pin in inputs)
    lines += [f"{indent}op", f'{indent}echo "{readings} $&v(out)" >> {TABLE_FILE}']
    lines += ["  " * depth + "end" for depth in reversed(range(len(inputs)))]
    return "\n".join(lines)


def table_deck(subckt, inputs, output, netlist, models, corner="tt", vdd=1.8, temp=25):
    """A deck that solves the operating point of subckt at every input vector.

    netlist and models are written into the deck as given, so kit files are
    named through $PDK_ROOT.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, got {vdd}")
    ports = subckt_ports(resolve(netlist, None), subckt)
    expected = set(inputs) | {output} | set(GROUND_PORTS) | set(SUPPLY_PORTS)
    if sorted(ports) != sorted(expected):
        raise KitError(f"{subckt} has ports {ports}, not {sorted(expected)}")

    nodes = port_nodes(ports, output, input_node)
    sources = "\n".join(f"{source_name(pin)} {input_node(pin)} 0 0" for pin in inputs)
    return TABLE_TEMPLATE.read_text().format(subckt=subckt, corner=corner, vdd=number(vdd), temp=number(temp),
                                             models=models, netlist=netlist, sources=sources,
                                             ports=" ".join(nodes), loops=vector_loops(inputs, vdd))


def render_table_deck(cell, corner="tt", vdd=1.8, temp=25, kit=KIT, library=LIBRARY):
    spec = cell_spec(cell)
    models = models_path(kit)
    sections = model_sections(models)
    if corner not in sections:
        raise KitError(f"{models} has no section {corner!r}; it has {', '.join(sections)}")
    return table_deck(f"{library}__{cell}", spec.inputs, spec.output, kit_reference(netlist_path(kit, library)),
                      kit_reference(models), corner, vdd, temp)


# results

def read_table(path, inputs, vdd):
    """Output voltage at every input vector, from the deck's echo lines, with each held input checked."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LogicError(f"truth table file {path} is unreadable: {error}") from None
    vectors = input_vectors(len(inputs))
    if len(lines) != len(vectors):
        raise LogicError(f"{path} has {len(lines)} lines for {len(vectors)} input vectors")

    # a line is tied to its vector by the input voltages it reads back
    voltages = {}
    for line_number, (line, vector) in enumerate(zip(lines, vectors), start=1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(inputs) + 1 or not all(math.isfinite(value) for value in values):
            raise LogicError(f"{path} line {line_number}: unparsed line {line!r}")
        for pin, level, value in zip(inputs, vector, values):
            if abs(value - level * vdd) > INPUT_TOLERANCE:
                raise LogicError(f"{path} line {line_number}: input {pin} reads {value} V where vector "
                                 f"{describe_vector(inputs, vector)} holds it at {number(level * vdd)} V")
        voltages[vector] = values[-1]
    return voltages


def output_names(inputs):
    return ["out_" + "".join(str(level) for level in vector) for vector in input_vectors(len(inputs))]


def cached_table(deck_text, inputs, vdd, run_dir, cache_dir="build/cache"):
    """(voltages, hit): the output voltage at every vector, from the result cache when the deck's key is there."""
    # The cache holds voltages, not levels, so the rail check below always runs.
    cache_dir = Path(cache_dir)
    key = cache_key(deck_text)
    names = output_names(inputs)
    vectors = input_vectors(len(inputs))
    folder = cache_dir / key
    if folder.exists():
        values = read_entry(folder, key, names)
        return {vector: values[name] for vector, name in zip(vectors, names)}, True

    table_file = Path(run_dir) / TABLE_FILE
    table_file.unlink(missing_ok=True)
    try:
        run_ngspice(deck_text, run_dir)
        voltages = read_table(table_file, inputs, vdd)
    finally:
        table_file.unlink(missing_ok=True)
    write_entry(cache_dir, key, deck_text, {name: voltages[vector] for vector, name in zip(vectors, names)})
    return voltages, False


def logic_level(voltage, vdd):
    """0 or 1 for an output within RAIL_MARGIN of the supply from a rail, None between."""
    margin = RAIL_MARGIN * vdd
    if voltage <= margin:
        return 0
    if voltage >= vdd - margin:
        return 1
    return None


def table_levels(voltages, inputs, vdd, label):
    rows = {}
    for vector, voltage in voltages.items():
        level = logic_level(voltage, vdd)
        if level is None:
            raise LogicError(f"{label}: the output settles at {voltage:.4f} V with "
                             f"{describe_vector(inputs, vector)}, more than {RAIL_MARGIN:.0%} of "
                             f"{number(vdd)} V from either rail")
        rows[vector] = level
    return rows


def truth_table(cell, corner="tt", vdd=1.8, temp=25, cache_dir="build/cache", run_dir="build/run/cells",
                kit=KIT, library=LIBRARY):
    """The cell's output level at every input vector, from one deck of operating points."""
    spec = cell_spec(cell)
    deck = render_table_deck(cell, corner, vdd, temp, kit, library)
    voltages, _ = cached_table(deck, spec.inputs, vdd, run_dir, cache_dir)
    rows = table_levels(voltages, spec.inputs, vdd, f"{cell} {spec.output} at {corner}")
    return TruthTable(cell, spec.inputs, spec.output, rows)


# function text

def covers(implicant, vector):
    return all(level is None or level == bit for level, bit in zip(implicant, vector))


def prime_implicants(minterms, count):
    """Quine-McCluskey: implicants as tuples of 0, 1 or None where the input is free."""
    current = {tuple(vector) for vector in minterms}
    primes = set()
    while current:
        merged = set()
        used = set()
        for first, second in itertools.combinations(current, 2):
            differ = [k for k in range(count) if first[k] != second[k]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                k = differ[0]
                merged.add(first[:k] + (None,) + first[k + 1:])
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def literal_count(implicants):
    return sum(level is not None for implicant in implicants for level in implicant)


def negation_count(implicants):
    return sum(level == 0 for implicant in implicants for level in implicant)


def implicant_order(implicant):
    # true literals ahead of complemented ones, free inputs last, in pin order
    return tuple(2 if level is None else 1 - level for level in implicant)


def minimal_sum(minterms, count):
    """The fewest product terms, then the fewest literals, that cover exactly the minterms."""
    primes = sorted(prime_implicants(minterms, count), key=implicant_order)
    essential = []
    for vector in minterms:
        covering = [prime for prime in primes if covers(prime, vector)]
        if len(covering) == 1 and covering[0] not in essential:
            essential.append(covering[0])
    remaining = [vector for vector in minterms if not any(covers(prime, vector) for prime in essential)]
    optional = [prime for prime in primes if prime not in essential]

    # smallest sets of the other primes first, ending at all of them, which always cover
    for size in range(len(optional) + 1):
        choices = [list(chosen) for chosen in itertools.combinations(optional, size)
                   if all(any(covers(prime, vector) for prime in chosen) for vector in remaining)]
        if choices:
            break
    return sorted(essential + min(choices, key=literal_count), key=implicant_order)


def term_text(implicant, inputs):
    return "&".join(name if level else f"!{name}" for name, level in zip(inputs, implicant) if level is not None)


def sum_text(implicants, inputs):
    texts = [term_text(implicant, inputs) for implicant in implicants]
    if len(texts) == 1:
        return texts[0]
    return " | ".join(f"({text})" if "&" in text else text for text in texts)


def function_text(table):
    """The output's Liberty function.

    That is a minimal sum of the table, or the complement of one when that has
    fewer literals and negations.
    """
    ones = [vector for vector in input_vectors(len(table.inputs)) if table.rows[vector]]
    zeros = [vector for vector in input_vectors(len(table.inputs)) if not table.rows[vector]]
    if not zeros:
        return "1"
    if not ones:
        return "0"

    direct = minimal_sum(ones, len(table.inputs))
    complement = minimal_sum(zeros, len(table.inputs))
    direct_cost = literal_count(direct) + negation_count(direct)
    complement_cost = literal_count(complement) + negation_count(complement) + 1
    if direct_cost <= complement_cost:
        return sum_text(direct, table.inputs)
    text = sum_text(complement, table.inputs)
    if len(complement) == 1 and literal_count(complement) == 1 and not negation_count(complement):
        return f"!{text}"
    return f"!({text})"


# sensitisation

def pin_index(table, pin):
    if pin not in table.inputs:
        raise ValueError(f"{table.cell} has no input {pin!r}; its inputs are {', '.join(table.inputs)}")
    return table.inputs.index(pin)


def with_pin(table, pin, state, level):
    """The input vector with pin at level and every other input at its level in state."""
    index = pin_index(table, pin)
    others = [name for name in table.inputs if name != pin]
    if sorted(state) != sorted(others):
        raise ValueError(f"{table.cell} {pin}: a side state gives exactly {others or 'no other input'}, "
                         f"got {sorted(state)}")
    for name, value in state.items():
        if isinstance(value, bool) or value not in (0, 1):
            raise ValueError(f"{table.cell} {pin}: side input {name} must be 0 or 1, got {value!r}")
    return tuple(level if k == index else state[name] for k, name in enumerate(table.inputs))


def sensitising_states(table, pin):
    """Every side state at which the output follows or inverts pin, in vector order."""
    index = pin_index(table, pin)
    states = []
    for vector in input_vectors(len(table.inputs)):
        if vector[index]:
            continue
        raised = vector[:index] + (1,) + vector[index + 1:]
        if table.rows[vector] != table.rows[raised]:
            states.append({name: level for name, level in zip(table.inputs, vector) if name != pin})
    return states


def sense(table, pin, state):
    low = table.rows[with_pin(table, pin, state, 0)]
    high = table.rows[with_pin(table, pin, state, 1)]
    if low == high:
        raise ValueError(f"{table.cell} {pin}: {describe_state(state)} does not sensitise the output")
    return POSITIVE if high else NEGATIVE


def timing_sense(table, pin):
    senses = {sense(table, pin, state) for state in sensitising_states(table, pin)}
    if not senses:
        raise ValueError(f"{table.cell} {table.output} does not depend on {pin}")
    return senses.pop() if len(senses) == 1 else NON_UNATE


def threshold_states(table, pin):
    """The sensitising states with the fewest side inputs high, every one of a tie kept."""
    states = sensitising_states(table, pin)
    if not states:
        raise ValueError(f"{table.cell} {table.output} does not depend on {pin}")
    fewest = min(sum(state.values()) for state in states)
    return [state for state in states if sum(state.values()) == fewest]


def describe_state(state):
    return describe_side(tuple(state.items()))
