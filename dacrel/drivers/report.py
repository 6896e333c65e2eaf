"""The driver study's tables, written into doc/results.md between markers."""

import math
import statistics

from .run import HOLDS, SCENARIOS

BEGIN = "<!-- driver study: written by python3 -m dacrel drivers, do not edit by hand -->"
END = "<!-- end of driver study -->"
SETS = (("own", "own V_il/V_ih"), ("header", "header 50%"))


class ReportError(ValueError):
    pass


def replace_block(text, block, begin=BEGIN, end=END):
    """The document with the block between the markers (the driver study's unless given) replaced, or the
    block added at the end."""
    if text.count(begin) != text.count(end) or text.count(begin) > 1:
        raise ReportError(f"the document must hold the markers {begin!r} and {end!r} once each, or neither")
    if begin not in text:
        return text.rstrip("\n") + "\n\n" + block + "\n"
    start, stop = text.index(begin), text.index(end)
    if stop < start:
        raise ReportError(f"{end!r} comes before {begin!r}")
    return text[:start] + block + text[stop + len(end):]


def carried_block(old_text):
    """The driver block of a document, markers included, or an empty string where it has none."""
    if BEGIN not in old_text:
        return ""
    return old_text[old_text.index(BEGIN):old_text.index(END) + len(END)]


def summary(values):
    """(mean, sigma, worst by magnitude) of a list of numbers; sigma is 0 for a single value."""
    if not values:
        return None
    worst = values[0]
    for value in values:
        if abs(value) > abs(worst):
            worst = value
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return statistics.fmean(values), sigma, worst


def scored(row):
    return not row.noise_broken and not row.chain_error and math.isfinite(row.wire_ratio)


def figure(value, digits=1):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def delay_table(rows, cells):
    lines = ["| cell | scenario | thresholds | scored | wire mean (ps) | wire sigma | wire worst (ps) | "
             "wire worst ratio | stage mean (ps) | stage sigma | stage worst (ps) | stage worst ratio | "
             "noise-broken | chain without a delay |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for scenario in SCENARIOS:
            for key, label in SETS:
                mine = [row for row in rows if row.cell == cell and row.scenario == scenario
                        and row.threshold_set == key]
                if not mine:
                    continue
                kept = [row for row in mine if scored(row)]
                wire = summary([row.wire_error_ps for row in kept])
                stage = summary([row.stage_error_ps for row in kept])
                wire_ratio = max((row.wire_ratio for row in kept), default=None)
                stage_ratio = max((row.stage_ratio for row in kept), default=None)
                cells_text = [figure(value) for value in (wire or (None,) * 3)]
                stage_text = [figure(value) for value in (stage or (None,) * 3)]
                lines.append(f"| {cell} | {scenario} | {label} | {len(kept)} | {' | '.join(cells_text)} | "
                             f"{figure(wire_ratio, 2)} | {' | '.join(stage_text)} | {figure(stage_ratio, 2)} | "
                             f"{sum(row.noise_broken for row in mine)} | {sum(bool(row.chain_error) for row in mine)} |")
    return "\n".join(lines)


def noise_table(rows, cells):
    lines = ["| cell | held | nets | fail at transistor level | far node (V), least to greatest | "
             "chain (ideal holding source) fails | chain misses | chain false alarms |",
             "|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for hold in HOLDS:
            mine = [row for row in rows if row.cell == cell and row.hold == hold]
            if not mine:
                continue
            voltages = [row.far_v for row in mine]
            misses = sum(row.fails and not row.chain_fails for row in mine)
            alarms = sum(row.chain_fails and not row.fails for row in mine)
            lines.append(f"| {cell} | {hold} | {len(mine)} | {sum(row.fails for row in mine)} | "
                         f"{min(voltages):.3f} to {max(voltages):.3f} | {sum(row.chain_fails for row in mine)} | "
                         f"{misses} | {alarms} |")
    return "\n".join(lines)


def practice_table(rows, cells):
    lines = ["| cell | quiet edges | kit delay + Elmore: mean error (ps) | worst (ps) | worst (%) | "
             "our chain: mean error (ps) | worst (ps) | worst (%) | kit lookups extrapolated |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        mine = [row for row in rows if row.cell == cell]
        if not mine:
            continue
        practice = summary([row.practice_error_ps for row in mine])
        chained = [row for row in mine if math.isfinite(row.chain_error_ps)]
        chain = summary([row.chain_error_ps for row in chained])
        practice_pct = max(abs(row.practice_error_ps) / abs(row.ngspice_ps) * 100 for row in mine)
        chain_pct = max((abs(row.chain_error_ps) / abs(row.ngspice_ps) * 100 for row in chained), default=None)
        lines.append(f"| {cell} | {len(mine)} | {figure(practice[0])} | {figure(practice[2])} | "
                     f"{figure(practice_pct)} | {figure(chain[0] if chain else None)} | "
                     f"{figure(chain[2] if chain else None)} | {figure(chain_pct)} | "
                     f"{sum(row.extrapolated for row in mine)} of {len(mine)} |")
    return "\n".join(lines)


def block_text(run_text, outcome, cells):
    parts = [BEGIN, "", "## Real drivers on the lines", "", run_text, "",
             "Wire delay runs from the victim driver's output pin to the receiver's input pin (the pi's far node), "
             "stage delay from the driver's input at 50% to the receiver's input pin, each at the cell's own "
             "V_il (rising wire) or V_ih (falling wire) and at the header's 50%. The error is the model chain's "
             "delay less the transistor-level net's; a ratio above one is past the larger of 5% and 2 ps. "
             "No gate holds these figures. An edge that a noise failure of its net breaks, or for which the "
             "chain gave no delay, is counted and not scored.", "",
             delay_table(outcome.delays, cells), "",
             "Noise with real holding drivers: the victim's input held, both aggressors switching together. A net "
             "fails when the glitch alone carries the receiver's output across 50%. The chain's class holds the "
             "victim with an ideal source and drives the aggressors with its Liberty exponentials; it fails where "
             "the far node's glitch reaches the receiver's V_ih (held high) or V_il (held low).", "",
             noise_table(outcome.noise, cells), "",
             "The interconnect-free practice on the quiet nets: the kit's shipped cell delay at the net's total "
             "capacitance plus the line's Elmore delay to the receiver's pin, against the transistor-level stage "
             "delay at 50%, beside our chain's. The kit's tables are read for this comparison only; a lookup past "
             "the kit's load axis is carried on linearly from its last two points, as OpenSTA does.", "",
             practice_table(outcome.practice, cells), ""]
    if outcome.failed:
        parts += ["Nets that did not run:", ""]
        parts += [f"- {name}: {error.splitlines()[0]}" for name, error in sorted(outcome.failed.items())]
        parts.append("")
    parts.append(END)
    return "\n".join(parts)
