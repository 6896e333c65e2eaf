"""The paper's five-line argument on our cross-sections: how far the second neighbours move the victim."""

import sys
import time
from dataclasses import dataclass

from ..geometry import field
from ..spice.coupled import CoupledCase, run_coupled_cases
from ..spice.five_line import INNER, OUTER, SCENARIOS, FiveLineCase, run_five_line_cases
from .run import EDGES, error_ratio

LENGTHS_UM = (1000.0, 3000.0, 5000.0)
LOAD = ("pi", 100.0, 150.0, 150.0)
TRANSITION_PS = 100.0
COVERINGS = (False, True)

# the subset that CI runs: the longest lines with the inner pair switching with the victim
CI_LENGTHS_UM = (5000.0,)
CI_INNER = ("same",)

PS = 1e-12


class FiveLineError(RuntimeError):
    pass


@dataclass(frozen=True)
class FieldTerms:
    """Settled Maxwell matrices of one geometry, five lines and three, with or without the plane above."""
    geometry: str
    covered: bool
    r_ohm_per_um: float
    five: tuple
    three: tuple


@dataclass(frozen=True)
class Change:
    """One delay against its reference at one threshold: the outer pair switching, or the three-line ladder."""
    geometry: str
    covered: bool
    length_um: float
    inner: str
    outer: str
    edge: str
    threshold: float
    reference_ps: float
    delay_ps: float
    ratio: float


def as_tuple(matrix):
    return tuple(tuple(float(value) for value in row) for row in matrix)


def field_terms(geometry, covered, path=None):
    matrices = {}
    for lines in (5, 3):
        matrix, _ = field.settled_matrix(field.cross_section(geometry, lines=lines, covered=covered, path=path))
        field.check_maxwell(matrix)
        matrices[lines] = as_tuple(matrix)
    return FieldTerms(geometry.geometry, covered, geometry.r_ohm_per_um[1], matrices[5], matrices[3])


def label(geometry, covered):
    return f"{geometry}_covered" if covered else geometry


def five_line_case(terms, length_um, inner, outer, edge, thresholds):
    return FiveLineCase(
        name=f"{label(terms.geometry, terms.covered)}-{length_um:g}um-{inner}-{outer}-{edge}",
        r_ohm_per_um=terms.r_ohm_per_um, maxwell_ff_per_um=terms.five, length_um=length_um, load=LOAD,
        transition_ps=TRANSITION_PS, inner=inner, outer=outer, edge=edge, thresholds=thresholds)


def three_line_case(terms, length_um, inner, edge, thresholds):
    """The three-line ladder on the three-line solve of the same cross-section, edges aligned."""
    matrix = terms.three
    ground = tuple(sum(row) for row in matrix)
    return CoupledCase(
        name=f"{label(terms.geometry, terms.covered)}-{length_um:g}um-{inner}-three-{edge}",
        r_ohm_per_um=(terms.r_ohm_per_um,) * 3, c_ground_ff_per_um=ground, c12_ff_per_um=-matrix[0][1],
        c23_ff_per_um=-matrix[1][2], c13_ff_per_um=-matrix[0][2], length_um=length_um, load=LOAD,
        victim_transition_ps=TRANSITION_PS, aggressor_transition_ps=(TRANSITION_PS, TRANSITION_PS),
        scenario=inner, onsets_s=(0.0, 0.0), edge=edge, thresholds=thresholds)


def plan(terms_list, thresholds, lengths=LENGTHS_UM, inners=SCENARIOS):
    """Five-line and three-line cases by key; thresholds maps each edge to its fractions of vdd."""
    five, three = {}, {}
    for terms in terms_list:
        for length in lengths:
            for inner in inners:
                for edge in EDGES:
                    base = (terms.geometry, terms.covered, length, inner)
                    for outer in SCENARIOS:
                        five[base + (outer, edge)] = five_line_case(terms, length, inner, outer, edge,
                                                                    thresholds[edge])
                    three[base + (edge,)] = three_line_case(terms, length, inner, edge, thresholds[edge])
    return five, three


def simulate(five, three, workers=None, cache_dir="build/cache", run_root="build/run", log=sys.stderr):
    """Settled delays by key; the first failed ladder fails the run."""
    started = time.monotonic()
    five_results = run_five_line_cases(list(five.values()), workers, cache_dir, run_root, label="five-line",
                                       log=log)
    three_results = run_coupled_cases(list(three.values()), workers, cache_dir, run_root, label="three-line",
                                      log=log)
    print(f"five-line: {len(five)} five-line and {len(three)} three-line doublings in "
          f"{time.monotonic() - started:.1f} s", file=log)
    return ({key: result.delays_s for key, result in zip(five, five_results)},
            {key: result.delays_s for key, result in zip(three, three_results)})


def outer_changes(five_delays):
    """Every switching outer pair against the same net with the outer pair quiet, per threshold."""
    changes = []
    for key, delays in five_delays.items():
        geometry, covered, length, inner, outer, edge = key
        if outer == "quiet":
            continue
        quiet = five_delays.get((geometry, covered, length, inner, "quiet", edge))
        if quiet is None:
            raise FiveLineError(f"{key} has no run with the outer pair quiet")
        changes += [change(key, x, quiet, delays) for x in sorted(delays)]
    return changes


def three_line_changes(five_delays, three_delays):
    """The five-line net with the outer pair quiet against the three-line ladder, per threshold."""
    changes = []
    for key, delays in three_delays.items():
        geometry, covered, length, inner, edge = key
        quiet = five_delays.get((geometry, covered, length, inner, "quiet", edge))
        if quiet is None:
            raise FiveLineError(f"{key} has no five-line run with the outer pair quiet")
        changes += [change((geometry, covered, length, inner, "quiet", edge), x, delays, quiet)
                    for x in sorted(delays)]
    return changes


def change(key, threshold, reference, delays):
    geometry, covered, length, inner, outer, edge = key
    if set(reference) != set(delays):
        raise FiveLineError(f"{key}: delays at {sorted(delays)} against a reference at {sorted(reference)}")
    reference_s, delay_s = reference[threshold], delays[threshold]
    return Change(geometry, covered, length, inner, outer, edge, threshold, reference_s / PS, delay_s / PS,
                  error_ratio(delay_s, reference_s))


def worst(changes):
    """The change of largest ratio; the first of equal ones."""
    if not changes:
        raise FiveLineError("no change to take the worst of")
    return max(changes, key=lambda item: item.ratio)


def worst_by(changes, fields):
    """The worst change of each group of equal `fields`, in first-seen order."""
    groups = {}
    for item in changes:
        groups.setdefault(tuple(getattr(item, name) for name in fields), []).append(item)
    return {key: worst(members) for key, members in groups.items()}


@dataclass(frozen=True)
class Check:
    terms: list
    outer: list
    three: list
    five_nets: int
    three_nets: int


def run(record, thresholds, lengths=LENGTHS_UM, inners=SCENARIOS, coverings=COVERINGS, workers=None,
        cache_dir="build/cache", run_root="build/run", tech_path=None, log=sys.stderr):
    """Field terms, and the outer pair's and the three-line ladder's changes, for every geometry."""
    terms_list = [field_terms(geometry, covered, tech_path) for geometry in record.values()
                  for covered in coverings]
    five, three = plan(terms_list, thresholds, lengths, inners)
    five_delays, three_delays = simulate(five, three, workers, cache_dir, run_root, log)
    return Check(terms_list, outer_changes(five_delays), three_line_changes(five_delays, three_delays),
                 len(five), len(three))


# figures

def suffix(covered):
    return "_covered" if covered else ""


def figures(check):
    """Bench figures: the outer pair's and the three-line ladder's worst ratios, and the field's ratios."""
    values = {"five_line_worst_ratio": worst(check.outer).ratio,
              "quiet_outer_worst_ratio": worst(check.three).ratio,
              "five_line_nets": check.five_nets, "three_line_nets": check.three_nets}
    outer_worst = worst_by(check.outer, ("geometry", "covered"))
    three_worst = worst_by(check.three, ("geometry", "covered"))
    for terms in check.terms:
        key = (terms.geometry, terms.covered)
        if key not in outer_worst or key not in three_worst:
            raise FiveLineError(f"{label(*key)} has no five-line result")
        tail = suffix(terms.covered)
        values[f"{terms.geometry}_five_line_ratio{tail}"] = outer_worst[key].ratio
        values[f"{terms.geometry}_quiet_outer_ratio{tail}"] = three_worst[key].ratio
        values[f"{terms.geometry}_five_c35_over_c34{tail}"] = terms.five[2][4] / terms.five[2][3]
        if terms.covered:
            values[f"{terms.geometry}_c13_over_c12{tail}"] = terms.three[0][2] / terms.three[0][1]
    return values


# the table in doc/geometry.md

BEGIN = "<!-- five-line table: written by python3 -m dacrel five-line, do not edit by hand -->"
END = "<!-- end of five-line table -->"


def describe(item):
    scenario = f"inner {item.inner}, outer {item.outer}" if item.outer != "quiet" else f"inner {item.inner}"
    return (f"{item.length_um / 1000:g} mm, {scenario}, {item.edge} at {item.threshold:.3f}: "
            f"{item.reference_ps:.0f} to {item.delay_ps:.0f} ps")


def ratio_table(changes, lengths, heading):
    cells = worst_by(changes, ("geometry", "covered", "length_um"))
    rows = worst_by(changes, ("geometry", "covered"))
    lines = [f"| geometry | plane above | {' | '.join(f'{length / 1000:g} mm' for length in lengths)} "
             f"| {heading} |",
             "|---|---|" + "---|" * len(lengths) + "---|"]
    for (geometry, covered), item in rows.items():
        ratios = []
        for length in lengths:
            cell = cells.get((geometry, covered, length))
            if cell is None:
                raise FiveLineError(f"{label(geometry, covered)} has no result at {length:g} um")
            ratios.append(f"{cell.ratio:.2f}")
        lines.append(f"| {geometry} | {'yes' if covered else 'no'} | {' | '.join(ratios)} | {describe(item)} |")
    return "\n".join(lines)


def terms_table(terms_list):
    lines = ["| geometry | plane above | c1g | c2g | c3g | c12 | c23 | c13 | c24 | c14 | c15 | c35/c34 "
             "| three-line c13/c12 |",
             "|---|---|" + "---|" * 11]
    for terms in terms_list:
        matrix = terms.five
        ground = [sum(row) for row in matrix]
        couplings = [-matrix[0][1], -matrix[1][2], -matrix[0][2], -matrix[1][3], -matrix[0][3], -matrix[0][4]]
        values = [f"{value:.5f}" for value in ground[:3] + couplings]
        lines.append(f"| {terms.geometry} | {'yes' if terms.covered else 'no'} | {' | '.join(values)} "
                     f"| {matrix[2][4] / matrix[2][3]:.3f} | {terms.three[0][2] / terms.three[0][1]:.3f} |")
    return "\n".join(lines)


def block_text(run_text, terms_list, outer, three, lengths=LENGTHS_UM):
    return "\n".join([
        BEGIN, "", run_text, "",
        "Largest change in the victim's delay when the outer pair switches, over the larger of 5% and 2 ps "
        "of the delay with the outer pair quiet:", "",
        ratio_table(outer, lengths, "worst case (quiet outer pair to switching)"), "",
        "The five-line net with the outer pair quiet against the three-line ladder on the three-line solve of "
        "the same cross-section, over the larger of 5% and 2 ps of the three-line delay:", "",
        ratio_table(three, lengths, "worst case (three-line to five-line)"), "",
        "Field terms of the five-line solve in fF/um (lines 4 and 5 mirror 2 and 1):", "",
        terms_table(terms_list), "",
        END])


def replace_block(text, block):
    """The document with the text between BEGIN and END (markers included) replaced by `block`."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise FiveLineError(f"the document must hold each of the markers {BEGIN!r} and {END!r} once")
    start, end = text.index(BEGIN), text.index(END)
    if end < start:
        raise FiveLineError(f"{END!r} comes before {BEGIN!r}")
    return text[:start] + block + text[end + len(END):]
