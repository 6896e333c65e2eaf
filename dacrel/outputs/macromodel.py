"""NET.sub: the three reduced lines as an ngspice subcircuit, a two-port a line from each near end to its far node.

Each mode of R C is a line with the net's load, taken in the hybrid form i_near = Y v_near - H i_far,
v_far = H v_near + Z i_far (lines.moments.far_port_moments). The receivers are not in the model: they are the
real cells at the far nodes, and their input current flows into Z and, through H, out of the near ends.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..lines.coupled import line_resistance, maxwell_matrix, modes
from ..lines.moments import far_port_moments, input_admittance_moments
from ..lines.proximity import MOMENT_COUNT
from ..lines.reduce import FitError, pade_three_pole, reduce_mode

LINES = (1, 2, 3)
# Y(s)/s and Z(s) to three poles take six moments each
PORT_MOMENTS = 7
# each pole of a transfer is a state node on this capacitor
STATE_FARAD = 1e-12
SUBCKT_PORTS = ("near1", "near2", "near3", "far1", "far2", "far3", "gnd")


class MacromodelError(ValueError):
    pass


@dataclass(frozen=True)
class Branch:
    """One section of a mode's port network: a series RC branch of Y(s), or a parallel RC section of Z(s)."""
    resistance: float
    capacitance: float


@dataclass(frozen=True)
class Macromodel:
    """forward is T and inverse T^-1 of R C = T diag(lambda) T^-1. For mode k: transfers[k] is the far node's
    H(s), admittances[k] the near end's Y(s)/s and impedances[k] the far node's Z(s), each a PoleResidue;
    branches[k] realises admittances[k] as series RC branches and sections[k] impedances[k] as parallel RC
    sections in series."""
    name: str
    forward: np.ndarray
    inverse: np.ndarray
    transfers: tuple
    admittances: tuple
    impedances: tuple
    branches: tuple
    sections: tuple
    transfer_moments: tuple
    admittance_moments: tuple
    impedance_moments: tuple


def _passive(name, mode, resistance, capacitance, pole, residue, what, unit):
    if not (math.isfinite(resistance) and math.isfinite(capacitance) and resistance > 0 and capacitance > 0):
        raise MacromodelError(f"{name}: mode {mode + 1} gives {what} of R = {resistance:.4g} ohm and "
                              f"C = {capacitance:.4g} F (pole {pole:.4g}/s, residue {residue:.4g} {unit}), which "
                              "no passive network has")
    return Branch(resistance, capacitance)


def admittance_branches(name, mode, model):
    """Series RC branches of Y(s) = s sum k_i / (s + p_i): R_i = 1/k_i, C_i = k_i/p_i, each positive."""
    if model.direct != 0.0:
        raise MacromodelError(f"{name}: mode {mode + 1}'s admittance fit has a direct term {model.direct:.4g}")
    return tuple(_passive(name, mode, 1.0 / residue, residue / pole, pole, residue, "a branch", "S")
                 for pole, residue in zip(model.poles, model.residues))


def impedance_sections(name, mode, model):
    """Parallel RC sections in series of Z(s) = sum k_i / (s + p_i): R_i = k_i/p_i, C_i = 1/k_i, each
    positive."""
    if model.direct != 0.0:
        raise MacromodelError(f"{name}: mode {mode + 1}'s far-node impedance has a direct term {model.direct:.4g}")
    return tuple(_passive(name, mode, residue / pole, 1.0 / residue, pole, residue, "a far-node section",
                          "ohm/s")
                 for pole, residue in zip(model.poles, model.residues))


def line_branches(name, resistance, capacitance, length, load):
    """The near-end admittance of one uniform line (SI per metre, length in metres) as series RC branches."""
    y = input_admittance_moments(resistance, capacitance, length, load, PORT_MOMENTS)
    try:
        return admittance_branches(name, 0, pade_three_pole(y[1:]))
    except FitError as error:
        raise MacromodelError(f"{name}: {error}") from None


def reduce_lines(name, geometry, length_um, load):
    """Each mode of R C reduced on its own: the far node's transfer as the proximity model reduces it, Y(s)/s and
    Z(s) to three poles. load is the lines' shared load without the receiver, whose cell sits at the far node."""
    resistance = line_resistance(geometry)
    values, forward, inverse = modes(resistance, maxwell_matrix(geometry))
    length = length_um * 1e-6
    found = {key: [] for key in ("transfers", "admittances", "impedances", "branches", "sections",
                                 "transfer_moments", "admittance_moments", "impedance_moments")}
    for mode, value in enumerate(values):
        capacitance = value / resistance
        h, y, z = far_port_moments(resistance, capacitance, length, load, max(MOMENT_COUNT, PORT_MOMENTS))
        try:
            transfer = reduce_mode(h[:MOMENT_COUNT])
            admittance = pade_three_pole(y[1:])
            impedance = pade_three_pole(z)
        except FitError as error:
            raise MacromodelError(f"{name}: mode {mode + 1}: {error}") from None
        if transfer.direct != 0.0:
            raise MacromodelError(f"{name}: mode {mode + 1}'s transfer has a direct term {transfer.direct:.4g}")
        for key, item in (("transfers", transfer), ("admittances", admittance), ("impedances", impedance),
                          ("branches", admittance_branches(name, mode, admittance)),
                          ("sections", impedance_sections(name, mode, impedance)),
                          ("transfer_moments", h[:MOMENT_COUNT]), ("admittance_moments", y),
                          ("impedance_moments", z)):
            found[key].append(item)
    return Macromodel(name, forward, inverse, **{key: tuple(items) for key, items in found.items()})


def _number(value):
    return f"{value:.12g}"


def _sum(terms):
    """A B-source expression of (weight, node expression) pairs."""
    text = ""
    for weight, expression in terms:
        if text:
            text += f" {'-' if weight < 0 else '+'} {_number(abs(weight))}*{expression}"
        else:
            text = f"{'-' if weight < 0 else ''}{_number(abs(weight))}*{expression}"
    return text


def subckt_name(name):
    return f"{name}_lines"


def _states(prefix, mode, model, source):
    """One state node a pole of model, driven by the node expression source; the state nodes' voltages sum to
    model(s) times source."""
    lines = []
    for index, (pole, residue) in enumerate(zip(model.poles, model.residues), start=1):
        tag = f"{mode + 1}_{index}"
        lines += [f"B{prefix}{tag} gnd {prefix}{tag} I = {_number(residue * STATE_FARAD)}*{source}",
                  f"R{prefix}{tag} {prefix}{tag} gnd {_number(1.0 / (pole * STATE_FARAD))}",
                  f"C{prefix}{tag} {prefix}{tag} gnd {_number(STATE_FARAD)}"]
    return lines


def _state_sum(prefix, mode, model):
    return " + ".join(f"v({prefix}{mode + 1}_{index},gnd)" for index in range(1, model.order + 1))


def admittance_lines(model):
    """Each mode's series RC branches, driven by its modal voltage, less H of its modal far current, and the
    near-end currents through T."""
    lines = ["* near-end admittance of each mode, series RC branches of Y(s)/s"]
    for mode, branches in enumerate(model.branches):
        for index, branch in enumerate(branches, start=1):
            tag = f"{mode + 1}_{index}"
            lines += [f"Vy{tag} u{mode + 1} y{tag} 0",
                      f"Ry{tag} y{tag} z{tag} {_number(branch.resistance)}",
                      f"Cy{tag} z{tag} gnd {_number(branch.capacitance)}"]
    lines.append("* the far current's share of the near-end current, H j: one state node a pole")
    for mode, transfer in enumerate(model.transfers):
        lines += _states("q", mode, transfer, f"v(j{mode + 1},gnd)")
    lines.append("* near-end currents, i = T (i_Y - H j)")
    for line in range(len(LINES)):
        terms = []
        for mode, branches in enumerate(model.branches):
            currents = " + ".join(f"i(Vy{mode + 1}_{index})" for index in range(1, len(branches) + 1))
            shared = _state_sum("q", mode, model.transfers[mode])
            terms.append((model.forward[line, mode], f"({currents} - ({shared}))"))
        lines.append(f"Bi{line + 1} near{line + 1} gnd I = {_sum(terms)}")
    return lines


def far_lines(model):
    """The far nodes: each mode's transfer H u as a source behind its Z sections, fed by its modal far current
    j = T^-1 i_far, and the far nodes v_far = T w through current-sensing sources."""
    lines = ["* far-node transfer of each mode, one state node a pole: V = k u / (s + p)"]
    for mode, transfer in enumerate(model.transfers):
        lines += _states("x", mode, transfer, f"v(u{mode + 1},gnd)")
    lines.append("* modal far currents, j = T^-1 i_far, i_far flowing into the far nodes")
    for mode in range(len(LINES)):
        terms = [(model.inverse[mode, j], f"i(Vs{j + 1})") for j in range(len(LINES))]
        lines.append(f"Bj{mode + 1} j{mode + 1} gnd V = {_sum(terms)}")
    lines.append("* each mode's far node w = H u + Z j: the transfer's source, Z's parallel RC sections in series")
    for mode, (transfer, sections) in enumerate(zip(model.transfers, model.sections)):
        nodes = [f"w{mode + 1}"] + [f"w{mode + 1}_{index}" for index in range(1, len(sections))] + [f"h{mode + 1}"]
        for index, section in enumerate(sections, start=1):
            tag = f"{mode + 1}_{index}"
            lines += [f"Rz{tag} {nodes[index - 1]} {nodes[index]} {_number(section.resistance)}",
                      f"Cz{tag} {nodes[index - 1]} {nodes[index]} {_number(section.capacitance)}"]
        lines += [f"Bh{mode + 1} h{mode + 1} gnd V = {_state_sum('x', mode, transfer)}",
                  f"Bw{mode + 1} gnd w{mode + 1} I = v(j{mode + 1},gnd)"]
    lines.append("* far nodes, v_far = T w, each behind a source that senses its current")
    for line in range(len(LINES)):
        terms = [(model.forward[line, mode], f"v(w{mode + 1},gnd)") for mode in range(len(LINES))]
        lines += [f"Vs{line + 1} far{line + 1} s{line + 1} 0", f"Bf{line + 1} s{line + 1} gnd V = {_sum(terms)}"]
    return lines


def subckt_text(model, header=()):
    """The subcircuit; ports are the three near ends, the three far nodes and ground."""
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {subckt_name(model.name)} {' '.join(SUBCKT_PORTS)}")
    lines.append("* modal near-end voltages, u = T^-1 v")
    for mode in range(len(LINES)):
        terms = [(model.inverse[mode, j], f"v(near{j + 1},gnd)") for j in range(len(LINES))]
        lines.append(f"Bu{mode + 1} u{mode + 1} gnd V = {_sum(terms)}")
    lines += admittance_lines(model)
    lines += far_lines(model)
    lines.append(f".ends {subckt_name(model.name)}")
    return "\n".join(lines) + "\n"


def write_subckt(model, path, header=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt_text(model, header))
    return path
