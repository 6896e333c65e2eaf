import math
from pathlib import Path

import pytest

from dacrel.bench import geometry as bench
from dacrel.bench.geometry import BenchError
from dacrel.spice.errors import JobError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "geometry"


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


def test_bench_prints_numbers_for_every_geometry(capsys):
    assert bench.main([]) == 0
    figures = printed(capsys)
    assert figures["geometries"] == 4
    assert all(math.isfinite(value) for value in figures.values())

    names = ("met1_s0p14", "met1_s0p42", "met2_s0p14", "met2_s0p42")
    ratios = [figures[f"{name}_c13_over_c12"] for name in names]
    assert figures["second_neighbour_ratio"] == max(ratios)
    assert figures["r_error_pct"] == max(figures[f"{name}_r_error_pct"] for name in names)
    for name in names:
        for key in ("field_c12_over_magic", "field_c1g_over_magic", "field_c2g_over_magic"):
            assert f"{name}_{key}" in figures

    # the five-line subset: 5 mm, inner pair with the victim, with and without the plane above
    for stem in ("five_line", "five_line_direct", "three_line_group", "three_line_grounded"):
        ratios = [figures[f"{name}_{stem}_ratio{tail}"] for name in names for tail in ("", "_covered")]
        assert figures[f"{stem}_worst_ratio"] == max(ratios)
    assert (figures["five_line_nets"], figures["three_line_nets"]) == (96, 32)
    for name in names:
        assert figures[f"{name}_c13_over_c12_covered"] < figures[f"{name}_c13_over_c12"]
        assert figures[f"{name}_five_line_ratio_covered"] < figures[f"{name}_five_line_ratio"]


@pytest.mark.parametrize("case", ["record_not_number.csv", "record_short_row.csv", "missing.csv"])
def test_bench_fails_on_a_garbled_or_missing_record(capsys, case):
    assert bench.main(["--record", str(CASES / case)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("geometry: ")


def test_bench_fails_without_the_kit(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bench.main([]) != 0
    assert "no sky130A kit" in capsys.readouterr().err


def geometry_figures(c13_over_c12, r_error_pct, c12_over_magic=1.0, c2g_over_magic=1.0):
    figures = {"c13_over_c12": c13_over_c12, "r_error_pct": r_error_pct,
               "field_c12_over_magic": c12_over_magic, "field_c23_over_magic": 1.0}
    for line in (1, 2, 3):
        figures[f"field_c{line}g_over_magic"] = c2g_over_magic if line == 2 else 1.0
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    entries = [("a", geometry_figures(0.05, 1.9, 1.2, 0.5)), ("b", geometry_figures(0.12, 0.3, 0.7, 1.6))]
    totals = bench.summary(dict(entries[::order]))
    assert totals["geometries"] == 2
    assert totals["second_neighbour_ratio"] == 0.12
    assert totals["r_error_pct"] == 1.9
    assert totals["field_coupling_factor"] == pytest.approx(1 / 0.7)
    assert totals["field_ground_factor"] == 2.0


def test_factor_is_symmetric_about_one():
    assert bench.factor(2.0) == bench.factor(0.5) == 2.0
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(BenchError):
            bench.factor(bad)


def test_ratio_to_a_zero_from_magic_fails():
    assert bench.ratio(0.2, 0.1, "c12") == pytest.approx(2.0)
    with pytest.raises(BenchError, match="c12"):
        bench.ratio(0.2, 0.0, "c12")
    with pytest.raises(BenchError):
        bench.summary({})


def test_bench_fails_on_a_zero_coupling_from_magic(capsys, tmp_path):
    record = (ROOT / "layouts" / "rc_record.csv").read_text().splitlines()
    fields = record[2].split(",")
    fields[10] = "0"
    record[2] = ",".join(fields)
    path = tmp_path / "rc_record.csv"
    path.write_text("\n".join(record) + "\n")
    assert bench.main(["--record", str(path)]) != 0
    assert "c12" in capsys.readouterr().err


def test_bench_fails_when_a_ladder_fails(capsys, monkeypatch):
    def failing(*args, **kwargs):
        raise JobError("job met1_s0p14-5000um-same-quiet-rise failed: SimulationError: ngspice exited with 1")

    monkeypatch.setattr(bench.five_line, "run", failing)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "geometry: job met1_s0p14-5000um-same-quiet-rise failed" in captured.err
