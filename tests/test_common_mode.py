import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

from common_mode import SHIFTS_MV, holding_range, read_figures, read_runs, record, shift_name
from measure import MeasureError


def test_range_stops_at_first_failure_each_side():
    results = {-150: True, -100: False, -50: True, 0: True, 50: True, 100: True, 150: False}
    assert holding_range(results) == (-50, 100)


def test_range_is_not_fooled_by_order_of_the_table():
    results = {150: False, 100: True, 50: True, 0: True, -50: True, -100: False, -150: True}
    assert holding_range(results) == (-50, 100)


def test_range_of_a_lone_centre():
    assert holding_range({-50: False, 0: True, 50: False}) == (0, 0)


def test_failing_centre_fails():
    with pytest.raises(MeasureError):
        holding_range({-50: True, 0: False, 50: True})


def test_missing_centre_fails():
    with pytest.raises(MeasureError):
        holding_range({-50: True, 50: True})


def test_shift_names_keep_their_sign():
    assert shift_name(-100) == "m100"
    assert shift_name(100) == "p100"
    assert shift_name(0) == "p0"


def test_figures_are_read_and_a_failed_run_fails():
    figures = read_figures(["code_ac = 31\n", "f0_p0_mhz = 0.999\n", "note from ngspice\n"])
    assert figures == {"code_ac": 31.0, "f0_p0_mhz": 0.999}
    with pytest.raises(MeasureError):
        read_figures(["code_ac = 31\n", "measure: no f0\n"])
    with pytest.raises(MeasureError):
        read_figures(["f0_p0_mhz = abc\n"])
    with pytest.raises(MeasureError):
        read_figures([])


def test_record_names_each_shift_and_a_missing_figure_fails():
    figures = {"cm_low_mv": -50.0, "cm_high_mv": 0.0}
    for shift in SHIFTS_MV:
        key = shift_name(shift)
        figures.update({f"f0_{key}_mhz": 1.0, f"thd_{key}_pct": 0.5, f"dc_error_{key}_mv": -1.0})
    text = record({"typ": figures}, "make common-mode")
    assert "from -50 to +0 mV" in text
    assert text.count("| 1.000 | 0.50 | -1.0 |") == len(SHIFTS_MV)
    del figures["thd_p50_pct"]
    with pytest.raises(MeasureError):
        record({"typ": figures}, "make common-mode")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_runs(str(tmp_path / "absent"))
    (tmp_path / "typ").mkdir()
    with pytest.raises(MeasureError):
        read_runs(str(tmp_path))


def test_shifted_decks_move_only_vin_source():
    from common_mode import SHIFTED_SOURCES, shifted
    for deck, (source, moved) in SHIFTED_SOURCES.items():
        assert "{vdd/2+shift}" in moved
        lines = ["title\n", "vclk clk 0 0\n", source, "rsrc t17 vin 1k\n"]
        assert shifted(deck, lines) == ["title\n", "vclk clk 0 0\n", moved, "rsrc t17 vin 1k\n"]
        with pytest.raises(MeasureError):
            shifted(deck, lines[:2])
        with pytest.raises(MeasureError):
            shifted(deck, lines + [source])


def test_shifted_sources_are_in_the_decks():
    from common_mode import SHIFTED_SOURCES
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for deck, (source, _) in SHIFTED_SOURCES.items():
        with open(os.path.join(root, deck)) as handle:
            assert list(handle).count(source) == 1


def test_renamed_figures_carry_the_shift_and_garbage_fails(capsys):
    from common_mode import renamed
    renamed("f0_cal_mhz = 0.99\ncode_loop = 31\n", "m50")
    assert capsys.readouterr().out == "f0_cal_mhz_m50 = 0.99\ncode_loop_m50 = 31\n"
    with pytest.raises(MeasureError):
        renamed("f0_cal_mhz = 0.99\nwarning: something\n", "p50")
