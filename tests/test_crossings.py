import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings


def test_every_crossing_of_the_box_is_a_corner():
    names = [name for name, *_ in crossings.crossings()]
    assert len(names) == len(set(names)) == 32
    assert "ss_85C_1v08_wcs_4u5" in names and "ff_m20C_1v32_bcs_5u5" in names and "ss_m20C_1v32_bcs_5u5" in names
    assert set(crossings.CALIBRATION) <= set(names)
    text = crossings.config()
    assert text.count("[[corner]]") == 32
    assert 'name = "ff_85C_1v08_wcs_4u5"' in text and "params = { iref = 4.5e-06 }" in text


def test_read_figures_of_the_summary_lines():
    lines = ["tuning ss_85C_1v08_wcs_4u5: f0_code0_mhz=0.35, f0_code127_mhz=1.29\n",
             "row f0_lowest_code, met on the schematic: 0.35 MHz (at most 0.75) at ss\n",
             "Not a sign-off. Schematic of lift_dac\n"]
    found = crossings.read_figures(lines)
    assert found == {("tuning", "ss_85C_1v08_wcs_4u5"): {"f0_code0_mhz": 0.35, "f0_code127_mhz": 1.29}}


def test_read_figures_refuses_a_garbled_figure():
    with pytest.raises(crossings.ReportError):
        crossings.read_figures(["tuning ss_85C_1v08_wcs_4u5: f0_code0_mhz=abc\n"])


def test_report_judges_each_row_at_its_own_iref(tmp_path):
    log = tmp_path / "tuning.log"
    log.write_text("tuning ss_85C_1v08_wcs_4u5: f0_code0_mhz=0.35, f0_code127_mhz=1.29\n"
                   "tuning ss_85C_1v08_wcs_5u5: f0_code0_mhz=0.80, f0_code127_mhz=1.45\n")
    table, failed, misses = crossings.report([str(log)])
    rows = {(line.split(" | ")[0][2:], line.split(" | ")[1]): line.split(" | ")[4] for line in table[2:]}
    # code 127 is judged at 4.5 uA and code 0 at 5.5 uA, so 1.29 and 0.80 both miss
    assert rows["ss_85C_1v08_wcs_4u5", "f0_code127_mhz"] == "missed |"
    assert rows["ss_85C_1v08_wcs_5u5", "f0_code0_mhz"] == "missed |"
    assert ("ss_85C_1v08_wcs_4u5", "f0_code0_mhz") not in rows
    # every other crossing has no run, so it stands as not measured, and the block rows stand at 4.5 uA only
    assert rows["ff_85C_1v32_bcs_5u5", "f0_code0_mhz"] == "not measured |"
    assert rows["ff_85C_1v32_bcs_4u5", "preamp_delay_ns"] == "not measured |"
    assert ("ff_85C_1v32_bcs_5u5", "preamp_delay_ns") not in rows
    block_rows = sum(1 for bench, *_ in crossings.ROWS.values() if bench in crossings.BLOCK_BENCHES)
    assert misses == 2 + 30 + 16 * block_rows


def test_block_benches_run_at_the_low_iref_crossings():
    names = crossings.corners("blocks").split(",")
    assert len(names) == 16 and all(name.endswith("_4u5") for name in names)


def test_judge_in_both_orders():
    assert crossings.judge("at most", 0.75, 0.74) and not crossings.judge("at most", 0.75, 0.76)
    assert crossings.judge("at least", 1.3, 1.31) and not crossings.judge("at least", 1.3, 1.29)
    assert crossings.judge("between", (0.95, 1.05), 1.0)
    assert not crossings.judge("between", (0.95, 1.05), 1.06) and not crossings.judge("between", (0.95, 1.05), 0.94)


def test_calibration_runs_at_the_tightest_crossings_that_ci_leaves_out():
    locked = {"ss_m20C_1v08_wcs_4u5", "ff_85C_1v32_bcs_5u5", "ss_85C_1v08_wcs_4u5", "ff_m20C_1v32_bcs_5u5"}
    names = crossings.corners("calibration").split(",")
    assert len(names) == 4 and not locked & set(names)
    assert "ff_85C_1v08_wcs_4u5" in names


def test_corners_keep_only_the_named_crossings():
    assert crossings.corners("blocks", "ff_85C_1v08_wcs_4u5,ff_85C_1v08_wcs_5u5") == "ff_85C_1v08_wcs_4u5"
    assert crossings.corners("tuning", "ff_85C_1v08_wcs_5u5,ff_85C_1v08_wcs_4u5") == \
        "ff_85C_1v08_wcs_4u5,ff_85C_1v08_wcs_5u5"
    assert crossings.corners("calibration", "ss_m20C_1v08_wcs_4u5") == ""
    with pytest.raises(crossings.ReportError):
        crossings.corners("tuning", "ss_m20C_1v08_wcs_4u6")


def test_report_of_one_crossing_with_its_summary(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("stability ff_85C_1v08_wcs_4u5: phase_margin_deg=44.0\n"
                   "taps ff_85C_1v08_wcs_4u5: tap_spacing_mv=101.2, tap_mid_error_mv=0.3\n"
                   "headroom ff_85C_1v08_wcs_4u5: the command of bench headroom failed\n")
    table, failed, misses = crossings.report([str(log)], "ff_85C_1v08_wcs_4u5")
    assert {line.split(" | ")[0][2:] for line in table[2:]} == {"ff_85C_1v08_wcs_4u5"}
    rows = {line.split(" | ")[1]: line.split(" | ")[4] for line in table[2:]}
    assert rows["phase_margin_deg"] == "missed |" and rows["tap_spacing_mv"] == "printed |"
    assert rows["sat_margin_mv"] == "not measured |"
    assert failed == ["headroom ff_85C_1v08_wcs_4u5: the command of bench headroom failed"]
    # one missed margin, the code 127 row and ten more block rows not measured; the taps' figures count for nothing
    assert misses == 1 + 1 + 10
    assert crossings.summary(table)[2:] == ["| ff_85C_1v08_wcs_4u5 | 12 | 1 | 11 |"]
