import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import bench
import deck
from measure import MeasureError


def test_compose_inlines_the_channel_and_leaves_supplied_cells_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lift_geomean vdd vss ix vp vn ibias iout\n.ends\n"
                       ".subckt LIFT_BIQUAD vdd vss\n.ends\n")
    lines = deck.compose(bench.CODE_AC_DECK, "/h/header.spice", str(netlist), {"code": 37})
    text = "".join(lines)
    assert lines[0].startswith("LIFT")
    assert lines[1:4] == [".include /h/header.spice\n", f".include {netlist}\n", ".param code=37\n"]
    assert ".subckt lift_channel" in text and ".subckt lift_top" in text
    assert ".subckt lift_biquad" not in text.lower()
    assert "$ROOT" not in text and os.path.join(ROOT, "build/cosim/lift_control.so") in text


def test_compose_keeps_the_biquad_when_signoff_does_not_supply_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lift_geomean vdd vss ix vp vn ibias iout\n.ends\n")
    text = "".join(deck.compose(bench.CODE_AC_DECK, "h", str(netlist), {"code": 1}))
    assert text.count(".subckt lift_biquad") == 1
    assert text.count(".ends lift_biquad") == 1


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    lines = ["broken deck\n", "r1 a 0\n", ".end\n"]
    with pytest.raises(MeasureError):
        deck.simulate(str(tmp_path), "broken", lines)


def test_simulate_passes_a_clean_deck(tmp_path):
    lines = ["divider\n", "v1 a 0 1\n", "r1 a b 1k\n", "r2 b 0 1k\n",
             ".control\n", "op\n", "wrdata b.txt v(b)\n", ".endc\n", ".end\n"]
    deck.simulate(str(tmp_path), "clean", lines)
    assert (tmp_path / "b.txt").exists()


def test_read_printed_takes_one_named_value(tmp_path):
    path = tmp_path / "total.txt"
    path.write_text("noise_uvrms = 1.925820e+00\n")
    assert bench.read_printed(str(path), "noise_uvrms") == pytest.approx(1.92582)
    path.write_text("noise_uvrms = 1.9\nnoise_uvrms = 2.0\n")
    with pytest.raises(MeasureError):
        bench.read_printed(str(path), "noise_uvrms")
    path.write_text("noise_uvrms = nan-ish\n")
    with pytest.raises(MeasureError):
        bench.read_printed(str(path), "noise_uvrms")
    with pytest.raises(MeasureError):
        bench.read_printed(str(tmp_path / "missing.txt"), "noise_uvrms")


def test_f0_or_none_tells_no_lag_from_a_broken_file(tmp_path):
    freq = [1e4 * 1.1 ** index for index in range(120)]
    path = tmp_path / "ac.txt"
    path.write_text("".join(f" {f:.6e} {1 / (1 + (f / 1e6) ** 2):.6e} {-(f / 1e6) / (1 + (f / 1e6) ** 2):.6e}\n"
                            for f in freq))
    assert bench.f0_or_none(str(path)) is None
    path.write_text(" 1e4 1 0\n garbled\n")
    with pytest.raises(MeasureError):
        bench.f0_or_none(str(path))


def test_without_leaves_out_an_analysis_with_its_own_lines():
    lines = ["title\n", "op\n", ".control\n", "save vout\n", "op\n", "wrdata op.txt v(vout)\n",
             "ac dec 40 10k 30meg\n", "wrdata ac.txt v(vout)\n", ".endc\n", ".end\n"]
    assert deck.without(lines, ("op",)) == ["title\n", "op\n", ".control\n", "save vout\n",
                                            "ac dec 40 10k 30meg\n", "wrdata ac.txt v(vout)\n", ".endc\n", ".end\n"]
    assert deck.without(lines, ("ac",)) == lines[:6] + [".endc\n", ".end\n"]
    assert deck.without(lines, ()) == lines


def test_search_trials_of_the_mismatch_deck_keep_its_ac_and_drop_its_op(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    text = "".join(deck.compose("benches/mismatch.sp", "h", str(netlist), {"code": 5}, ("op",)))
    assert "wrdata code_ac.txt" in text and "mm_op.txt" not in text
    assert "\nop\n" not in text and "\nac dec" in text


def test_edited_changes_the_one_line_and_fails_on_none_or_two():
    lines = ["a x=1\n", "b y=2\n"]
    assert bench.edited(lines, "y=2", "y=3") == ["a x=1\n", "b y=3\n"]
    assert lines[1] == "b y=2\n"
    with pytest.raises(MeasureError):
        bench.edited(lines, "z=9", "z=8")
    with pytest.raises(MeasureError):
        bench.edited(lines + ["c y=2\n"], "y=2", "y=3")


def test_the_calibration_deck_holds_the_bridge_that_a_rerun_slows(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    lines = deck.compose("benches/calibration.sp", "h", str(netlist), {})
    slower = "".join(bench.edited(lines, bench.BRIDGE, bench.BRIDGE_RERUN))
    assert "adc_bridge" in slower and bench.BRIDGE_RERUN in slower and bench.BRIDGE not in slower


class StoppingCorner:
    """A corner whose first calibration run writes the given log and fails."""

    def __init__(self, folder, first_log):
        self.folder, self.first_log, self.edits = folder, first_log, []

    def run(self, name, deck, drop=(), edit=None, **params):
        self.edits.append(edit)
        log = os.path.join(self.folder, f"{name}.log")
        if len(self.edits) == 1:
            with open(log, "w") as handle:
                handle.write(self.first_log)
            raise MeasureError(f"ngspice exited with 1 on {name}.sp")
        with open(log, "w") as handle:
            handle.write("done\n")


def test_a_collapsed_step_is_run_once_more_with_the_slower_bridge(tmp_path, capsys):
    corner = StoppingCorner(str(tmp_path), "doAnalyses: TRAN:  Timestep too small; time = 2.7e-05\n")
    bench.run_calibration(corner)
    assert corner.edits == [None, (bench.BRIDGE, bench.BRIDGE_RERUN)]
    assert (tmp_path / "calibration_stopped.log").exists()
    assert "calibration_rerun = 1" in capsys.readouterr().out


def test_any_other_failure_of_the_calibration_deck_is_not_run_again(tmp_path):
    corner = StoppingCorner(str(tmp_path), "Error: unknown subckt: lift_top\n")
    with pytest.raises(MeasureError):
        bench.run_calibration(corner)
    assert corner.edits == [None]
