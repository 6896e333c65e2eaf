import pytest

from dacrel.kit import KitError, delay_threshold, kit_path, liberty_header, liberty_path

CASES = "tests/cases/kit"


def test_typical_header_gives_fifty_percent():
    header = liberty_header(liberty_path())
    assert header["nom_voltage"] == pytest.approx(1.8)
    assert delay_threshold(header) == pytest.approx(0.5)
    assert header["slew_lower_threshold_pct_rise"] == pytest.approx(20.0)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        kit_path("nokit")
    with pytest.raises(KitError):
        liberty_path(kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        liberty_path()


@pytest.mark.parametrize("name, message", [
    ("header_missing_threshold.lib", "lacks output_threshold_pct_fall"),
    ("header_garbled_number.lib", "not a number"),
    ("header_not_liberty.lib", "library group"),
    ("header_out_of_range.lib", "percentage"),
    ("absent.lib", "no Liberty file"),
])
def test_bad_header_fails(name, message):
    with pytest.raises(KitError, match=message):
        liberty_header(f"{CASES}/{name}")


def test_unequal_thresholds_have_no_single_wire_threshold():
    header = liberty_header(f"{CASES}/header_unequal.lib")
    with pytest.raises(KitError, match="differ"):
        delay_threshold(header)


@pytest.mark.parametrize("value, good", [(99.999, True), (100.0, False), (0.001, True), (0.0, False)])
def test_percentage_just_inside_and_past(tmp_path, value, good):
    text = open(f"{CASES}/header_unequal.lib").read().replace(
        "output_threshold_pct_rise : 40.0", f"output_threshold_pct_rise : {value}")
    path = tmp_path / "header.lib"
    path.write_text(text)
    if good:
        assert liberty_header(path)["output_threshold_pct_rise"] == value
    else:
        with pytest.raises(KitError, match="percentage"):
            liberty_header(path)
