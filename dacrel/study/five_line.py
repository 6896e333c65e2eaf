"""The paper's five-line argument on our cross-sections: how far the second neighbours move the victim."""

import sys
import time
from dataclasses import dataclass

from ..cells.thresholds import unity_gain_thresholds
from ..geometry import field
from ..kit import delay_threshold, liberty_header, liberty_path
from ..spice.coupled import CoupledCase, run_coupled_cases
from ..spice.five_line import SCENARIOS, FiveLineCase, run_five_line_cases
from .run import DRIVER, EDGES, error_ratio, gated_thresholds

LENGTHS_UM = (1000.0, 3000.0, 5000.0)
LOAD = ("pi", 100.0, 150.0, 150.0)
TRANSITION_PS = 100.0
COVERINGS = (False, True)

# the subset that CI runs: the longest lines with the inner pair switching with the victim
CI_LENGTHS_UM = (5000.0,)
CI_INNER = ("same",)

# Five-line matrices: the bus as solved, and the bus with the outer pair coupled to the
# victim alone, every other coupling of lines 1 and 5 moved to ground.
FIVE_VARIANTS = ("bus", "direct")
DIRECT_GROUNDED = ((1, 2), (1, 4), (1, 5), (2, 5), (4, 5))

# Three-line references for the bus with its outer pair quiet: the three-line solve (a group
# of three with open sides), and the bus's middle three with lines 1 and 5 taken as ground.
THREE_VARIANTS = ("group", "grounded")

# what each comparison sets against what, and the stem of its bench figures
COMPARISONS = {
    "outer": "the outer pair switching, against the same bus with it quiet",
    "direct": "the outer pair switching with c13 and c35 its only coupling, against that bus with it quiet",
    "group": "the bus with its outer pair quiet, against the three-line ladder on the three-line solve",
    "grounded": "the bus with its outer pair quiet, against the three-line ladder on the bus's middle three "
                "with lines 1 and 5 as ground",
}
FIGURE_NAMES = {"outer": "five_line", "direct": "five_line_direct", "group": "three_line_group",
                "grounded": "three_line_grounded"}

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
    """One victim delay against its reference at one threshold, for one comparison."""
    comparison: str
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


@dataclass(frozen=True)
class Check:
    terms: list
    changes: list
    five_nets: int
    three_nets: int


def victim_thresholds(cache_dir="build/cache", run_dir="build/run/main"):
    """inv_4's V_il (rising) or V_ih (falling) and the header's threshold, by edge, and the header's alone."""
    header_threshold = delay_threshold(liberty_header(liberty_path()))
    driver = unity_gain_thresholds(*DRIVER, cache_dir=cache_dir, run_dir=run_dir)
    return {edge: gated_thresholds(edge, driver, header_threshold) for edge in EDGES}, header_threshold


def as_tuple(matrix):
    return tuple(tuple(float(value) for value in row) for row in matrix)


def field_terms(geometry, covered, path=None):
    matrices = {}
    for lines in (5, 3):
        matrix, _ = field.settled_matrix(field.cross_section(geometry, lines=lines, covered=covered, path=path))
        field.check_maxwell(matrix)
        matrices[lines] = as_tuple(matrix)
    return FieldTerms(geometry.geometry, covered, geometry.r_ohm_per_um[1], matrices[5], matrices[3])


def to_ground(matrix, pairs):
    """The matrix with each pair uncoupled and its coupling added to both lines' ground terms."""
    rows = [list(row) for row in matrix]
    for first, second in pairs:
        rows[first - 1][second - 1] = rows[second - 1][first - 1] = 0.0
    return tuple(tuple(row) for row in rows)


def five_matrix(terms, variant):
    if variant == "bus":
        return terms.five
    if variant == "direct":
        return to_ground(terms.five, DIRECT_GROUNDED)
    raise FiveLineError(f"no five-line variant {variant!r}")


def three_matrix(terms, variant):
    if variant == "group":
        return terms.three
    if variant == "grounded":
        # the Maxwell diagonal of lines 2 to 4 keeps their coupling to lines 1 and 5 as ground
        return tuple(row[1:4] for row in terms.five[1:4])
    raise FiveLineError(f"no three-line variant {variant!r}")


def label(geometry, covered):
    return f"{geometry}_covered" if covered else geometry


def five_line_case(terms, length_um, inner, outer, edge, thresholds, variant="bus"):
    tag = "" if variant == "bus" else f"-{variant}"
    return FiveLineCase(
        name=f"{label(terms.geometry, terms.covered)}-{length_um:g}um-{inner}-{outer}-{edge}{tag}",
        r_ohm_per_um=terms.r_ohm_per_um, maxwell_ff_per_um=five_matrix(terms, variant), length_um=length_um,
        load=LOAD, transition_ps=TRANSITION_PS, inner=inner, outer=outer, edge=edge, thresholds=thresholds)


def three_line_case(terms, length_um, inner, edge, thresholds, variant="group"):
    """A three-line ladder with the inner pair as its aggressors, edges aligned."""
    matrix = three_matrix(terms, variant)
    return CoupledCase(
        name=f"{label(terms.geometry, terms.covered)}-{length_um:g}um-{inner}-three-{edge}-{variant}",
        r_ohm_per_um=(terms.r_ohm_per_um,) * 3, c_ground_ff_per_um=tuple(sum(row) for row in matrix),
        c12_ff_per_um=-matrix[0][1], c23_ff_per_um=-matrix[1][2], c13_ff_per_um=-matrix[0][2],
        length_um=length_um, load=LOAD, victim_transition_ps=TRANSITION_PS,
        aggressor_transition_ps=(TRANSITION_PS, TRANSITION_PS), scenario=inner, onsets_s=(0.0, 0.0), edge=edge,
        thresholds=thresholds)


def plan(terms_list, thresholds, lengths=LENGTHS_UM, inners=SCENARIOS):
    """Five-line and three-line cases by key; thresholds maps each edge to its fractions of vdd.

    A five-line key is (geometry, covered, length, inner, outer, edge, variant) and a
    three-line key (geometry, covered, length, inner, edge, variant).
    """
    five, three = {}, {}
    for terms in terms_list:
        for length in lengths:
            for inner in inners:
                for edge in EDGES:
                    base = (terms.geometry, terms.covered, length, inner)
                    for variant in FIVE_VARIANTS:
                        for outer in SCENARIOS:
                            five[base + (outer, edge, variant)] = five_line_case(
                                terms, length, inner, outer, edge, thresholds[edge], variant)
                    for variant in THREE_VARIANTS:
                        three[base + (edge, variant)] = three_line_case(terms, length, inner, edge,
                                                                        thresholds[edge], variant)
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


def outer_changes(five_delays, variant="bus", comparison="outer"):
    """Every switching outer pair against the same net with the outer pair quiet, per threshold."""
    changes = []
    for key, delays in five_delays.items():
        geometry, covered, length, inner, outer, edge, kind = key
        if kind != variant or outer == "quiet":
            continue
        quiet = five_delays.get((geometry, covered, length, inner, "quiet", edge, kind))
        if quiet is None:
            raise FiveLineError(f"{key} has no run with the outer pair quiet")
        changes += [change(comparison, key[:6], x, quiet, delays) for x in sorted(delays)]
    return changes


def three_line_changes(five_delays, three_delays, variant="group", comparison="group"):
    """The bus with the outer pair quiet against a three-line ladder, per threshold."""
    changes = []
    for key, delays in three_delays.items():
        geometry, covered, length, inner, edge, kind = key
        if kind != variant:
            continue
        quiet = five_delays.get((geometry, covered, length, inner, "quiet", edge, "bus"))
        if quiet is None:
            raise FiveLineError(f"{key} has no five-line run with the outer pair quiet")
        changes += [change(comparison, (geometry, covered, length, inner, "quiet", edge), x, delays, quiet)
                    for x in sorted(delays)]
    return changes


def change(comparison, key, threshold, reference, delays):
    geometry, covered, length, inner, outer, edge = key
    if set(reference) != set(delays):
        raise FiveLineError(f"{key}: delays at {sorted(delays)} against a reference at {sorted(reference)}")
    reference_s, delay_s = reference[threshold], delays[threshold]
    return Change(comparison, geometry, covered, length, inner, outer, edge, threshold, reference_s / PS,
                  delay_s / PS, error_ratio(delay_s, reference_s))


def all_changes(five_delays, three_delays):
    return (outer_changes(five_delays, "bus", "outer") + outer_changes(five_delays, "direct", "direct")
            + three_line_changes(five_delays, three_delays, "group", "group")
            + three_line_changes(five_delays, three_delays, "grounded", "grounded"))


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


def of(changes, comparison):
    return [item for item in changes if item.comparison == comparison]


def run(record, thresholds, lengths=LENGTHS_UM, inners=SCENARIOS, coverings=COVERINGS, workers=None,
        cache_dir="build/cache", run_root="build/run", tech_path=None, log=sys.stderr):
    """Field terms and every comparison's changes, for every geometry."""
    terms_list = [field_terms(geometry, covered, tech_path) for geometry in record.values()
                  for covered in coverings]
    five, three = plan(terms_list, thresholds, lengths, inners)
    five_delays, three_delays = simulate(five, three, workers, cache_dir, run_root, log)
    return Check(terms_list, all_changes(five_delays, three_delays), len(five), len(three))


# figures

def suffix(covered):
    return "_covered" if covered else ""


def figures(check):
    """Bench figures: each comparison's worst ratio, over all and per geometry, and the field's ratios."""
    values = {"five_line_nets": check.five_nets, "three_line_nets": check.three_nets}
    per_geometry = {}
    for comparison, stem in FIGURE_NAMES.items():
        changes = of(check.changes, comparison)
        values[f"{stem}_worst_ratio"] = worst(changes).ratio
        per_geometry[comparison] = worst_by(changes, ("geometry", "covered"))
    for terms in check.terms:
        key = (terms.geometry, terms.covered)
        tail = suffix(terms.covered)
        for comparison, stem in FIGURE_NAMES.items():
            if key not in per_geometry[comparison]:
                raise FiveLineError(f"{label(*key)} has no {comparison} result")
            values[f"{terms.geometry}_{stem}_ratio{tail}"] = per_geometry[comparison][key].ratio
        values[f"{terms.geometry}_five_c35_over_c34{tail}"] = terms.five[2][4] / terms.five[2][3]
        if terms.covered:
            values[f"{terms.geometry}_c13_over_c12{tail}"] = terms.three[0][2] / terms.three[0][1]
    return values


# the tables in doc/geometry.md

BEGIN = "<!-- five-line table: written by python3 -m dacrel five-line, do not edit by hand -->"
END = "<!-- end of five-line table -->"


def describe(item):
    scenario = f"inner {item.inner}, outer {item.outer}" if item.outer != "quiet" else f"inner {item.inner}"
    return (f"{item.length_um / 1000:g} mm, {scenario}, {item.edge} at {item.threshold:.3f}: "
            f"{item.reference_ps:.0f} to {item.delay_ps:.0f} ps")


def ratio_table(changes, lengths):
    cells = worst_by(changes, ("geometry", "covered", "length_um"))
    rows = worst_by(changes, ("geometry", "covered"))
    lines = [f"| geometry | plane above | {' | '.join(f'{length / 1000:g} mm' for length in lengths)} "
             "| worst case, reference to delay |",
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


def block_text(run_text, check, lengths=LENGTHS_UM):
    parts = [BEGIN, "", run_text, ""]
    for comparison, what in COMPARISONS.items():
        parts += [f"Largest change in the victim's delay, {what}, over the larger of 5% and 2 ps of the "
                  "reference:", "", ratio_table(of(check.changes, comparison), lengths), ""]
    parts += ["Field terms of the five-line solve in fF/um (lines 4 and 5 mirror 2 and 1):", "",
              terms_table(check.terms), "", END]
    return "\n".join(parts)


def replace_block(text, block):
    """The document with the text between BEGIN and END (markers included) replaced by `block`."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise FiveLineError(f"the document must hold each of the markers {BEGIN!r} and {END!r} once")
    start, end = text.index(BEGIN), text.index(END)
    if end < start:
        raise FiveLineError(f"{END!r} comes before {BEGIN!r}")
    return text[:start] + block + text[end + len(END):]
