"""The study's CSVs, histograms and doc/results.md."""

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..lines.proximity import SCENARIOS
from .methods import LABELS, METHODS

# as the reference text holds them (Section 4); its Table 4-2 lost every
# column but the no-proximity model's maximum and minimum in extraction
PAPER_QUIET_MEAN_PS = -1.13
PAPER_QUIET_SIGMA_PS = 0.41
PAPER_TABLE_4_2 = {"same": (89.28, 1.89), "opposite": (-1.11, -99.19)}


@dataclass(frozen=True)
class Summary:
    edges: int
    mean_ps: float
    sigma_ps: float
    median_ps: float
    worst_ps: float
    worst_ratio: float
    greatest_ps: float
    least_ps: float


def summarise(rows):
    """Signed mean and sigma, median and worst of |error|, worst ratio, and the signed extremes."""
    errors = [row.error_ps for row in rows]
    if not errors:
        raise ValueError("no edge to summarise")
    for value in errors:
        if not math.isfinite(value):
            raise ValueError(f"an error of {value!r} ps cannot be summarised")
    worst = max(rows, key=lambda row: abs(row.error_ps))
    return Summary(edges=len(errors), mean_ps=statistics.fmean(errors),
                   sigma_ps=statistics.stdev(errors) if len(errors) > 1 else 0.0,
                   median_ps=statistics.median(abs(value) for value in errors),
                   worst_ps=worst.error_ps, worst_ratio=max(row.ratio for row in rows),
                   greatest_ps=max(errors), least_ps=min(errors))


def select(rows, **wanted):
    return [row for row in rows if all(getattr(row, name) == value for name, value in wanted.items())]


# files

def write_case_table(rows, references, header_threshold, path, methods=METHODS):
    """One line a case, scenario and edge at the header threshold, every method beside the ladders."""
    delays = {}
    for row in rows:
        if row.threshold == header_threshold:
            delays[(row.case, row.scenario, row.edge, row.method)] = row.model_ps
    keys = sorted({(row.case, row.geometry, row.length_um, row.scenario, row.edge) for row in rows
                   if row.threshold == header_threshold})
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["case", "geometry", "length_um", "scenario", "edge", "threshold", "ngspice_exp_ps",
                         "ngspice_ramp_ps", "sections"] + [f"{method}_ps" for method in methods])
        for name, geometry, length, scenario, edge in keys:
            exp = references.get((name, scenario, edge, "exp"))
            ramp = references.get((name, scenario, edge, "ramp"))
            writer.writerow([name, geometry, length, scenario, edge, header_threshold,
                             _ps(exp, header_threshold), _ps(ramp, header_threshold),
                             exp.sections if exp is not None else ""]
                            + [_number(delays.get((name, scenario, edge, method))) for method in methods])


def _ps(result, threshold):
    if result is None or threshold not in result.delays_s:
        return ""
    return f"{result.delays_s[threshold] * 1e12:.6g}"


def _number(value):
    return "" if value is None else f"{value:.6g}"


def histograms(rows, header_threshold, folder, methods=METHODS):
    """One PNG a method: signed error in ps at the header threshold, a panel a scenario; returns the paths."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    figures = [(method, "exp", LABELS[method]) for method in methods]
    if any(row.reference == "ramp" for row in rows):
        figures.append(("proximity", "ramp", "proximity model against ramp-driven ladders"))
    for method, reference, title in figures:
        chosen = select(rows, method=method, reference=reference, threshold=header_threshold)
        if not chosen:
            continue
        figure, axes = pyplot.subplots(1, len(SCENARIOS), figsize=(12, 3.6), constrained_layout=True)
        for axis, scenario in zip(axes, SCENARIOS):
            errors = [row.error_ps for row in chosen if row.scenario == scenario]
            axis.hist(errors, bins=30, color="tab:blue", edgecolor="black", linewidth=0.4)
            axis.set_title(f"{scenario} ({len(errors)} edges)")
            axis.set_xlabel("model - ngspice (ps)")
            axis.set_ylabel("edges")
        figure.suptitle(f"{title}, {header_threshold:.0%} of the swing")
        path = folder / f"{method}{'' if reference == 'exp' else '_' + reference}.png"
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)
    return written


# doc/results.md

def _row(cells):
    return "| " + " | ".join(cells) + " |"


def summary_table(rows, methods, scenarios=SCENARIOS):
    lines = [_row(["method", "scenario", "edges", "mean (ps)", "sigma (ps)", "median abs (ps)", "worst (ps)",
                   "worst ratio"]), _row(["---"] * 8)]
    for method in methods:
        for scenario in scenarios:
            chosen = [row for row in rows if row.method == method and row.scenario == scenario]
            if not chosen:
                lines.append(_row([method, scenario, "0", "", "", "", "", ""]))
                continue
            s = summarise(chosen)
            lines.append(_row([method, scenario, str(s.edges), f"{s.mean_ps:.2f}", f"{s.sigma_ps:.2f}",
                               f"{s.median_ps:.2f}", f"{s.worst_ps:.1f}", f"{s.worst_ratio:.3f}"]))
    return lines


def mirror_gap_ps(references, threshold):
    """Largest |rising - falling| exponential ladder delay at `threshold` over the cases and scenarios."""
    gaps = []
    for (name, scenario, edge, shape), result in references.items():
        if edge != "rise" or shape != "exp":
            continue
        other = references.get((name, scenario, "fall", shape))
        if other is not None and threshold in result.delays_s and threshold in other.delays_s:
            gaps.append(abs(result.delays_s[threshold] - other.delays_s[threshold]) * 1e12)
    return max(gaps) if gaps else None


def shape_rows(references, threshold):
    """(scenario, exp - ramp ladder delay in ps) where both ladders scored the edge."""
    found = []
    for (name, scenario, edge, shape), result in sorted(references.items()):
        if shape != "exp":
            continue
        ramp = references.get((name, scenario, edge, "ramp"))
        if ramp is not None and threshold in result.delays_s and threshold in ramp.delays_s:
            found.append((scenario, (result.delays_s[threshold] - ramp.delays_s[threshold]) * 1e12))
    return found


def results_text(run, outcome, setup, driver, speed, written):
    """run holds command, commit, draw, ngspice, workers, table_s and out (the build folder)."""
    header = setup.header_threshold
    methods = [method for method in METHODS if method in setup.methods]
    rows = outcome.rows
    exp_rows = [row for row in rows if row.reference == "exp"]
    half = [row for row in exp_rows if row.threshold == header]
    unity = [row for row in exp_rows if row.gated and row.threshold != header]
    text = [
        "# Study results",
        "",
        f"This file is written by `{run['command']}`. It was made at commit {run['commit']} on {run['draw']}, "
        f"with {run['ngspice']} and {run['workers']} workers. Every scored edge is in `{run['out']}/edges.csv`, "
        f"and `{run['out']}/cases.csv` holds one row a case, scenario and edge at {header:.0%} of the swing. "
        f"The histograms are `{run['out']}/*.png`. None of those files is committed.",
        "",
        "An error is the model's delay minus the ngspice ladder's, in ps and signed, as the paper's histograms "
        "give it. The ladders are the three-line ladders of the proximity bench, driven by exponential inputs "
        "unless a table says ramp. Each case runs with quiet neighbours, with same-direction and with "
        "opposite-direction aggressors, for a rising and a falling victim. The worst ratio is |error| over the "
        "larger of 5% of the ngspice delay and 2 ps.",
        "",
        f"## At {header:.0%} of the swing",
        "",
        *summary_table(half, methods),
        "",
    ]
    gap = mirror_gap_ps(outcome.references, header)
    if gap is not None:
        text += [f"In these linear networks a falling edge is the mirror image of a rising one at {header:.0%}, "
                 f"and the ladders' rising and falling delays there agree within {gap:.3f} ps, so each delay is "
                 "counted twice in this table.", ""]
    text += [
        "## At inv_4's unity-gain thresholds",
        "",
        f"Rising edges are scored at V_il ({driver.v_il:.4f} V) and falling edges at V_ih ({driver.v_ih:.4f} V), "
        "from inv_4's own DC sweep at tt. The Elmore methods give a 50% delay only and are not scored here.",
        "",
        *summary_table(unity, [method for method in methods if method not in ("elmore", "elmore_switch")]),
        "",
    ]

    if "ramp" in setup.shapes:
        ramp = [row for row in rows if row.reference == "ramp" and row.threshold == header]
        shapes = shape_rows(outcome.references, header)
        lines = [_row(["comparison", "scenario", "edges", "mean (ps)", "sigma (ps)", "median abs (ps)",
                       "worst (ps)"]), _row(["---"] * 7)]
        for label, chosen in (("proximity against exponential ladders", half), ("proximity against ramp ladders",
                                                                               ramp)):
            for scenario in SCENARIOS:
                picked = [row for row in chosen if row.method == "proximity" and row.scenario == scenario]
                if picked:
                    s = summarise(picked)
                    lines.append(_row([label, scenario, str(s.edges), f"{s.mean_ps:.2f}", f"{s.sigma_ps:.2f}",
                                       f"{s.median_ps:.2f}", f"{s.worst_ps:.1f}"]))
        for scenario in SCENARIOS:
            values = [value for picked, value in shapes if picked == scenario]
            if values:
                worst = max(values, key=abs)
                lines.append(_row(["exponential ladder minus ramp ladder", scenario, str(len(values)),
                                   f"{statistics.fmean(values):.2f}",
                                   f"{statistics.stdev(values) if len(values) > 1 else 0.0:.2f}",
                                   f"{statistics.median(abs(v) for v in values):.2f}", f"{worst:.1f}"]))
        text += [
            "## Exponential against ramp inputs",
            "",
            "The model is always driven by the exponential fitted to each edge's 10 to 90% time. The ramp ladders "
            "are driven by ramps of the same 10 to 90% time, each placed to cross 50% when its exponential does, "
            f"so the aggressors keep their alignment. At {header:.0%} of the swing:",
            "",
            *lines,
            "",
        ]

    # counts
    total_modes = {method: len(outcome.orders.get(method, ())) for method in methods}
    count_lines = [_row(["count", "value"]), _row(["---", "---"])]
    for method in methods:
        if total_modes[method]:
            single = sum(1 for order in outcome.orders[method] if order == 1)
            count_lines.append(_row([f"one-pole models, {method}", f"{single} of {total_modes[method]}"]))
    for scenario in SCENARIOS:
        negative = sorted({(row.case, row.edge) for row in half if row.scenario == scenario and row.ngspice_ps < 0})
        model_negative = sorted({(row.case, row.edge) for row in half if row.scenario == scenario
                                 and row.method == "proximity" and row.model_ps < 0})
        count_lines.append(_row([f"negative delays at {header:.0%}, {scenario}, ngspice / proximity model",
                                 f"{len(negative)} / {len(model_negative)}"]))
    count_lines.append(_row(["noise failures (same-direction glitch alone reaches a gated threshold)",
                             str(sum(1 for *_, gated in outcome.noise_edges if gated))]))
    for method in methods:
        count_lines.append(_row([f"cases without a delay, {method}", str(len(outcome.fit_errors.get(method, ())))]))
    count_lines.append(_row(["cases whose ladders failed", str(len(outcome.failed))]))
    count_lines.append(_row(["cases scored", str(len(outcome.cases))]))
    text += ["## Counts", "", *count_lines, ""]
    if outcome.failed:
        text += ["Cases whose ladders failed, with the first error:", ""]
        text += [f"- {name}: {error.splitlines()[0]}" for name, error in sorted(outcome.failed.items())]
        text += [""]

    # the paper's figures
    quiet_rise = [row for row in half if row.scenario == "quiet" and row.edge == "rise"]
    paper = [_row(["figure", "paper", "quiet_line here", "proximity here"]), _row(["---"] * 4)]
    chosen = {method: select(quiet_rise, method=method) for method in ("quiet_line", "proximity")}
    if all(chosen.values()):
        ours = {method: summarise(found) for method, found in chosen.items()}
        paper.append(_row(["quiet, rising victim, mean (ps)", f"{PAPER_QUIET_MEAN_PS:.2f}",
                           f"{ours['quiet_line'].mean_ps:.2f}", f"{ours['proximity'].mean_ps:.2f}"]))
        paper.append(_row(["quiet, rising victim, sigma (ps)", f"{PAPER_QUIET_SIGMA_PS:.2f}",
                           f"{ours['quiet_line'].sigma_ps:.2f}", f"{ours['proximity'].sigma_ps:.2f}"]))
    for scenario, (most, least) in PAPER_TABLE_4_2.items():
        picked = {method: select(half, method=method, scenario=scenario, edge="rise")
                  for method in ("quiet_line", "proximity")}
        if all(picked.values()):
            ours = {method: summarise(found) for method, found in picked.items()}
            paper.append(_row([f"{scenario}, rising victim, greatest error (ps)", f"{most:.2f}",
                               f"{ours['quiet_line'].greatest_ps:.2f}", f"{ours['proximity'].greatest_ps:.2f}"]))
            paper.append(_row([f"{scenario}, rising victim, least error (ps)", f"{least:.2f}",
                               f"{ours['quiet_line'].least_ps:.2f}", f"{ours['proximity'].least_ps:.2f}"]))
    text += [
        "## The paper's figures",
        "",
        "The paper's figures are quoted for comparison only, from \"Signal Delay in Coupled, Distributed RC Lines "
        "in the Presence of Temporal Proximity\", Section 4. Its lines were aluminium wires 0.7 um wide and "
        "0.7 um apart, 0.5 to 2 um over the ground plane, and its reference was HSPICE, so neither the sizes "
        "nor the errors carry over to sky130. Its "
        "quiet figures are for the method of its Section 3.1 with a rising victim. Of its Table 4-2 the reference "
        "text holds only the greatest and least error of the model that ignores proximity, for rising (same "
        "direction) and falling (opposite) neighbours. The matching figures here are at 50% with a rising victim.",
        "",
        *paper,
        "",
    ]

    # speed
    if speed is not None:
        text += [
            "## Speed",
            "",
            f"Both times were measured in this run on the quiet rising edge of each of the {speed.cases} cases. "
            "The model time is one evaluation of the proximity model (moments, reduction and every scored "
            "crossing) after the crossing table was built. The ladder times are fresh ngspice runs of the same "
            f"decks with the cache bypassed, {run['workers']} at a time, one thread each. Building the crossing "
            f"table took {run['table_s']:.1f} s once for the run, and the study's own ladders, cached ones "
            f"included, took {run['ladder_s']:.0f} s of wall time.",
            "",
            _row(["figure", "per case"]), _row(["---", "---"]),
            _row(["proximity model", f"{speed.model_s * 1e3:.2f} ms"]),
            _row(["settled ladder (one ngspice run)", f"{speed.settled_ladder_s * 1e3:.0f} ms"]),
            _row(["whole doubling (every ladder until it settled)", f"{speed.doubling_s * 1e3:.0f} ms"]),
            _row(["settled ladder over model", f"{speed.settled_ratio:.0f}"]),
            _row(["whole doubling over model", f"{speed.doubling_ratio:.0f}"]),
            "",
        ]

    text += [
        "## Not run",
        "",
        "- Separate loads on the three lines, as the paper draws them. The study shares one pi load among the "
        "lines (listed in signoff/pending as study:unequal_loads).",
        "- Real drivers and receivers. The inputs are ideal exponential or ramp sources, and only inv_4's "
        "unity-gain thresholds come from a cell.",
        "- The model driven by a ramp. It is driven by the fitted exponential in every comparison.",
        "- Elmore at any threshold but 50%.",
    ]
    if written:
        text += ["", "Histograms written in this run: " + ", ".join(f"`{path}`" for path in written) + "."]
    return "\n".join(text) + "\n"
