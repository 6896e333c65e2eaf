import math

import pytest

from dacrel.bench.line import EdgeRow, figures
from dacrel.study.run import error_ratio


def test_ratio_uses_five_percent_above_forty_ps():
    assert error_ratio(105.0e-12, 100.0e-12) == pytest.approx(1.0)
    assert error_ratio(105.1e-12, 100.0e-12) > 1.0
    assert error_ratio(94.9e-12, 100.0e-12) > 1.0


def test_ratio_uses_two_ps_below_forty_ps():
    assert error_ratio(12.0e-12, 10.0e-12) == pytest.approx(1.0)
    assert error_ratio(12.1e-12, 10.0e-12) > 1.0
    # a negative delay is scored on its magnitude
    assert error_ratio(-431.0e-12, -432.0e-12) < 1.0


@pytest.mark.parametrize("model, reference", [(float("nan"), 1e-10), (1e-10, float("inf"))])
def test_ratio_of_a_missing_delay_fails(model, reference):
    with pytest.raises(ValueError):
        error_ratio(model, reference)


def _row(ratio, error_ps, gated=True):
    return EdgeRow("c", "g", 1000.0, 100.0, "rise", 0.5, gated, False, 100.0, 100.0 - error_ps,
                   error_ps, ratio, 16)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    rows = [_row(0.4, -3.0), _row(0.9, 1.0), _row(5.0, 40.0, gated=False)][::order]
    result = figures([None] * 2, rows, [], 0)
    assert result["worst_error_ratio"] == 0.9
    assert result["worst_error_ps"] == 3.0
    assert result["stress_worst_error_ratio"] == 5.0
    assert result["edges"] == 2


def test_no_scored_edge_gives_no_figure():
    result = figures([None], [], ["c"], 0)
    assert math.isnan(result["worst_error_ratio"])
    assert result["fit_errors"] == 1


def test_edge_fraction_and_a_bad_edge():
    from dacrel.lines.quiet import edge_fraction
    assert edge_fraction(0.3, "rise") == 0.3
    assert edge_fraction(0.3, "fall") == pytest.approx(0.7)
    with pytest.raises(ValueError):
        edge_fraction(0.3, "rising")
