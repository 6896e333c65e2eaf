"""NET.sub: its own AC response in ngspice against the moments it was built from, the hand case, passivity."""

import subprocess

import numpy as np
import pytest

from dacrel.geometry.record import load_record
from dacrel.lines.coupled import line_resistance, maxwell_matrix, modes
from dacrel.lines.moments import CapacitorLoad, PiLoad
from dacrel.lines.reduce import PoleResidue
from dacrel.outputs.macromodel import (MacromodelError, admittance_branches, impedance_sections, line_branches,
                                       reduce_lines, subckt_name, subckt_text)
from dacrel.spice.coupled import line_lines

RECORD = load_record()
MET1 = RECORD["met1_s0p14"]
# the pi of inv_4_m1_1mm of the net list; the receiver is not in NET.sub
LOAD = PiLoad(150e-15, 100.0, 150e-15)


def run(deck, folder):
    (folder / "deck.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "-n", "deck.sp"], cwd=folder, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    assert completed.returncode == 0, output[-2000:]
    assert not [line for line in output.splitlines() if "error" in line.lower() or "warning" in line.lower()]
    return completed.stdout


def printed_columns(stdout, count):
    """Rows of ngspice's print tables (index, frequency, values...), joined across the tables by index."""
    rows = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            rows.setdefault(int(words[0]), []).append([float(word) for word in words[1:]])
    table = []
    for index in sorted(rows):
        frequency = rows[index][0][0]
        values = [value for part in rows[index] for value in part[1:]]
        table.append([frequency] + values)
    table = np.array(table)
    assert table.shape[1] == 1 + count
    return table


def moments_from_response(omega, response, count):
    """m_0 .. m_(count-1) of sum m_n s^n fitted to a response at s = j omega, in time units of 1/omega[0]."""
    scale = omega[0]
    s = 1j * omega / scale
    basis = np.stack([s ** n for n in range(count + 4)], axis=1)
    solution = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                               np.concatenate([response.real, response.imag]), rcond=None)[0]
    return np.array([solution[n] / scale ** n for n in range(count)])


def line_matrices(model, name):
    """m_0 to m_3 of each line-to-line term of the modes' moments `name`: T diag(m) T^-1."""
    moments = np.array([m[:4] for m in getattr(model, name)])
    return np.einsum("ik,kj,kn->ijn", model.forward, model.inverse, moments)


def assert_moments(fitted, expected, omega0, where):
    """A term whose expected moment is nil next to the response's size (y_0, a coupling term's m_0) is judged
    against that size; every other moment against its own value."""
    powers = omega0 ** np.arange(4)
    size = np.max(np.abs(expected * powers))
    for n in range(4):
        if abs(expected[n]) * powers[n] < 1e-9 * size:
            assert abs(fitted[n]) * powers[n] <= 1e-4 * size, (where, n, fitted, expected)
        else:
            assert fitted[n] == pytest.approx(expected[n], rel=1e-5), (where, n, fitted, expected)


def ac_table(model, sources, frequencies, folder):
    deck = (f"ac response of {subckt_name(model.name)}\n{subckt_text(model)}\n{sources}\n"
            f"X1 n1 n2 n3 f1 f2 f3 0 {subckt_name(model.name)}\n.control\nset num_threads=1\nset numdgt=15\n"
            f"ac lin {len(frequencies)} {frequencies[0]:.15g} {frequencies[-1]:.15g}\n"
            "print real(i(Vn1)) imag(i(Vn1)) real(i(Vn2)) imag(i(Vn2)) real(i(Vn3)) imag(i(Vn3))\n"
            "print real(v(f1)) imag(v(f1)) real(v(f2)) imag(v(f2)) real(v(f3)) imag(v(f3))\nquit\n.endc\n.end\n")
    return printed_columns(run(deck, folder), 12)


def test_ac_response_gives_the_moments_it_was_built_from(tmp_path):
    """Each near end driven in turn with the far nodes open gives Y and H; each far node fed a current in turn
    with the near ends grounded gives Z at the far nodes and -H at the near ends."""
    model = reduce_lines("ac_net", MET1, 1000.0, LOAD)
    y_moments, h_moments, z_moments = (line_matrices(model, name) for name in
                                       ("admittance_moments", "transfer_moments", "impedance_moments"))
    slowest = max(1.0 / min(m.poles) for m in model.transfers + model.impedances)
    frequencies = np.linspace(0.01, 0.08, 12) / (2 * np.pi * slowest)

    for driven in (1, 2):
        near = "\n".join(f"Vn{line} n{line} 0 DC 0 AC {1 if line == driven else 0}" for line in (1, 2, 3))
        table = ac_table(model, near, frequencies, tmp_path)
        omega = 2 * np.pi * table[:, 0]
        for line in (1, 2, 3):
            # a voltage source's current flows into its positive node, so the line draws minus it
            current = -(table[:, 2 * line - 1] + 1j * table[:, 2 * line])
            voltage = table[:, 5 + 2 * line] + 1j * table[:, 6 + 2 * line]
            assert_moments(moments_from_response(omega, current, 4).real, y_moments[line - 1, driven - 1], omega[0],
                           ("Y", line, driven))
            assert_moments(moments_from_response(omega, voltage, 4).real, h_moments[line - 1, driven - 1],
                           omega[0], ("H", line, driven))

        far = "\n".join([f"Vn{line} n{line} 0 DC 0 AC 0" for line in (1, 2, 3)]
                        + [f"If{driven} 0 f{driven} DC 0 AC 1"])
        table = ac_table(model, far, frequencies, tmp_path)
        for line in (1, 2, 3):
            # the near end's source takes in the current that leaves the line there: i_near = -H i_far
            returned = table[:, 2 * line - 1] + 1j * table[:, 2 * line]
            voltage = table[:, 5 + 2 * line] + 1j * table[:, 6 + 2 * line]
            assert_moments(moments_from_response(omega, voltage, 4).real, z_moments[line - 1, driven - 1],
                           omega[0], ("Z", line, driven))
            assert_moments(moments_from_response(omega, returned, 4).real, h_moments[line - 1, driven - 1],
                           omega[0], ("-H", line, driven))


def test_hand_case_near_end_delay(tmp_path):
    """The architecture's hand case: 1 mm of minimum-pitch met1 with its couplings grounded, 9 fF at the far end,
    a 700 ohm step source; the near end's 50% time through the reduced admittance against a 256-section
    ladder. The architecture gives 72.6 ps against 72.9 ps on an earlier record (r = 0.893 ohm/um)."""
    r, c = MET1.r_ohm_per_um[1], MET1.victim_grounded_ff_per_um
    branches = line_branches("hand", r * 1e6, c * 1e-9, 1e-3, CapacitorLoad(9e-15))
    model_lines = []
    for index, branch in enumerate(branches):
        model_lines += [f"Rb{index} n2 m{index} {branch.resistance:.12g}", f"Cb{index} m{index} 0 {branch.capacitance:.12g}"]
    ladder_lines = line_lines(2, r, c, 1000.0, 256) + ["CL out2 0 9f"]
    times = {}
    for label, body in (("model", model_lines), ("ladder", ladder_lines)):
        node = "n2" if label == "model" else "in2"
        deck = (f"hand case, {label}\nVs s 0 PWL(0 0 1e-15 1)\nRs s {node} 700\n" + "\n".join(body)
                + f"\n.tran 0.02p 1n 0 0.02p\n.control\nset num_threads=1\nrun\n"
                  f"meas tran tnear when v({node})=0.5 cross=1\nquit\n.endc\n.end\n")
        stdout = run(deck, tmp_path)
        times[label] = float(next(line for line in stdout.splitlines() if line.startswith("tnear")).split()[2])
    assert times["ladder"] == pytest.approx(72.9e-12, rel=0.01)
    assert abs(times["model"] - times["ladder"]) < 0.5e-12, times


def test_the_modes_reassemble_the_maxwell_matrix():
    values, forward, inverse = modes(line_resistance(MET1), maxwell_matrix(MET1))
    model = reduce_lines("modes", MET1, 1000.0, LOAD)
    assert np.allclose(model.forward @ np.diag(values) @ model.inverse,
                       line_resistance(MET1) * maxwell_matrix(MET1), rtol=1e-12)
    # y_1 of each mode is its whole capacitance: the line's lambda/r times length, and the pi's two capacitors
    for value, moments in zip(values, model.admittance_moments):
        total = value / line_resistance(MET1) * 1e-3 + LOAD.near_capacitance + LOAD.far_capacitance
        assert moments[1] == pytest.approx(total, rel=1e-12)


@pytest.mark.parametrize("poles, residues", [((1e9, 2e10, 3e11), (1e-3, -1e-4, 2e-3)),
                                             ((1e9, -2e10, 3e11), (1e-3, 1e-4, 2e-3))])
def test_a_branch_forced_negative_raises(poles, residues):
    with pytest.raises(MacromodelError, match=r"neg_net: mode 2 gives a branch"):
        admittance_branches("neg_net", 1, PoleResidue(poles, residues))


@pytest.mark.parametrize("poles, residues", [((1e9, 2e10, 3e11), (1e3, -1e2, 2e3)),
                                             ((1e9, -2e10, 3e11), (1e3, 1e2, 2e3))])
def test_a_far_section_forced_negative_raises(poles, residues):
    with pytest.raises(MacromodelError, match=r"neg_net: mode 3 gives a far-node section"):
        impedance_sections("neg_net", 2, PoleResidue(poles, residues))


def test_positive_far_sections_are_parallel_rc():
    # k / (s + p) is R = k/p in parallel with C = 1/k
    sections = impedance_sections("pos_net", 0, PoleResidue((1e9, 2e10), (2e12, 4e13)))
    assert sections[0].resistance == pytest.approx(2000.0)
    assert sections[0].capacitance == pytest.approx(5e-13)
    assert sections[1].resistance == pytest.approx(2000.0)
    assert sections[1].capacitance == pytest.approx(2.5e-14)


def test_positive_branches_are_series_rc():
    branches = admittance_branches("pos_net", 0, PoleResidue((1e9, 2e10), (1e-3, 4e-3)))
    assert branches[0].resistance == pytest.approx(1000.0)
    assert branches[0].capacitance == pytest.approx(1e-12)
    assert branches[1].resistance == pytest.approx(250.0)
    assert branches[1].capacitance == pytest.approx(2e-13)


def test_subckt_ports_and_names():
    text = subckt_text(reduce_lines("port_net", MET1, 1000.0, LOAD), ("a header line",))
    assert text.startswith("* a header line\n")
    assert ".subckt port_net_lines near1 near2 near3 far1 far2 far3 gnd" in text
    assert text.rstrip().endswith(".ends port_net_lines")
    # in each of the three modes: three admittance branches, three transfer states, three states of the far
    # current's share of the near-end current, and three far-node sections
    for prefix in ("Ry", "Cx", "Cq", "Cz", "Rz"):
        assert sum(line.startswith(prefix) for line in text.splitlines()) == 9, prefix
    # each far node behind a source that senses its current
    for line in (1, 2, 3):
        assert f"Vs{line} far{line} s{line} 0" in text
