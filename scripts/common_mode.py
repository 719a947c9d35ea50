"""Input common-mode range of the channel at one corner, run through signoff as a command bench, and the
record of several corners' runs from signoff's log.

    python3 scripts/common_mode.py
    python3 scripts/common_mode.py calibration
    python3 scripts/common_mode.py record RUN_FOLDER COMMAND
"""

import contextlib
import io
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import post
from bench import CODE_AC_DECK, Corner, search
from deck import compose, simulate
from measure import MeasureError, ac_figures, figure, read_ac, read_op, read_wave, thd_percent
from measure import main as measure_main

SHIFTS_MV = [-50, 0, 50]

# the rows that must hold at each shift: f0 by AC at the code found at VDD/2, THD of 100 mVpp at 100 kHz,
# and vout's dc against vin's
F0_MIN_HZ, F0_MAX_HZ = 0.95e6, 1.05e6
THD_MAX_PCT = 2.0
DC_ERROR_MAX_MV = 60.0


def shift_name(shift_mv):
    return f"{'m' if shift_mv < 0 else 'p'}{abs(shift_mv)}"


def holding_range(results):
    """Lowest and highest shift of the unbroken run of passing shifts that holds VDD/2 itself.
    results maps shift in mV to True where every row holds."""
    if 0 not in results:
        raise MeasureError("no run at VDD/2")
    if not results[0]:
        raise MeasureError("the rows do not hold at VDD/2")
    shifts = sorted(results)
    centre = shifts.index(0)
    low = high = centre
    while low > 0 and results[shifts[low - 1]]:
        low -= 1
    while high < len(shifts) - 1 and results[shifts[high + 1]]:
        high += 1
    return shifts[low], shifts[high]


def common_mode(corner):
    code = search(corner, CODE_AC_DECK)
    holds = {}
    for shift in SHIFTS_MV:
        corner.run(f"cm_{shift_name(shift)}", "benches/common_mode.sp", code=code, shift=shift * 1e-3)
        vin, vout = read_op(os.path.join(corner.folder, "cm_op.txt"), 2)
        dc_error = 1e3 * (vout - vin)
        f0 = ac_figures(*read_ac(os.path.join(corner.folder, "cm_ac.txt")))["f0"]
        time, (wave,) = read_wave(os.path.join(corner.folder, "cm_wave.txt"), 1)
        thd = thd_percent(time, wave, 100e3, periods=2)
        name = shift_name(shift)
        figure(f"f0_{name}_mhz", f0 / 1e6)
        figure(f"thd_{name}_pct", thd)
        figure(f"dc_error_{name}_mv", dc_error)
        holds[shift] = F0_MIN_HZ <= f0 <= F0_MAX_HZ and thd <= THD_MAX_PCT and abs(dc_error) <= DC_ERROR_MAX_MV
    low, high = holding_range(holds)
    figure("cm_low_mv", low)
    figure("cm_high_mv", high)


# vin's source in the calibration bench and in the AC deck of the loop's code, whose dc the shifted runs move
SHIFTED_SOURCES = {
    "benches/calibration.sp": ("vsrc src 0 pwl(0 0 1u {vdd/2})\n", "vsrc src 0 pwl(0 0 1u {vdd/2+shift})\n"),
    CODE_AC_DECK: ("vsrc src 0 dc {vdd/2} ac 1\n", "vsrc src 0 dc {vdd/2+shift} ac 1\n"),
}


def shifted(deck, lines):
    """The deck's lines with vin's dc moved by the parameter shift."""
    source, moved = SHIFTED_SOURCES[deck]
    found = [index for index, line in enumerate(lines) if line == source]
    if len(found) != 1:
        raise MeasureError(f"{deck} has {len(found)} lines '{source.strip()}', expected one")
    return lines[:found[0]] + [moved] + lines[found[0] + 1:]


def run_shifted(corner, name, deck, shift_mv, **params):
    lines = compose(deck, corner.header, corner.netlist, dict(params, shift=shift_mv * 1e-3))
    simulate(corner.folder, name, shifted(deck, lines))


def renamed(printed, suffix):
    """Figures that a measure printed, each printed again with suffix added to its name."""
    for line in printed.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"not a figure line: {line[:60]}")
        print(f"{match.group(1)}_{suffix} = {match.group(2)}")


def calibration_shifted(corner):
    """The calibration bench from power-up with vin's dc at each shift other than 0, and the tone reading
    against AC at the loop's code with vin's dc at the same shift; each figure carries the shift in its name."""
    for shift in SHIFTS_MV:
        if shift == 0:
            continue
        name = shift_name(shift)
        run_shifted(corner, f"calibration_{name}", "benches/calibration.sp", shift)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            loop = post.calibration(corner.folder)
        renamed(printed.getvalue(), name)
        run_shifted(corner, f"code_ac_{name}", CODE_AC_DECK, shift, code=loop["code_loop"], final=0)
        f0_ac = post.code_ac(corner.folder, loop["code_loop"])
        figure(f"f0_ac_mhz_{name}", f0_ac / 1e6)
        if "f0" in loop:
            figure(f"tone_error_pct_{name}", 100.0 * (loop["f0"] / f0_ac - 1.0))


FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CORNER_ORDER = ["typ", "slow", "fast", "slow_hot", "fast_cold"]


def read_figures(lines):
    """Figures that a run printed as 'name = value'; a line 'measure: ...' is the run's failure."""
    figures = {}
    for line in lines:
        line = line.strip()
        if line.startswith("measure:"):
            raise MeasureError(line)
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)}")
    if not figures:
        raise MeasureError("the run printed no figures")
    return figures


def read_runs(folder):
    """Figures of each corner's run folder under signoff sim's spec/common_mode folder."""
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    names = sorted(os.listdir(folder), key=lambda name: (CORNER_ORDER + [name]).index(name))
    corners = {}
    for name in names:
        log = os.path.join(folder, name, "command.log")
        if not os.path.isfile(log):
            raise MeasureError(f"{log}: no such file")
        with open(log) as handle:
            try:
                corners[name] = read_figures(handle)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}")
    if not corners:
        raise MeasureError(f"{folder}: no corner folders")
    return corners


def record(corners, command):
    core = "the core's schematic" if "--schematic" in command else "the drawn core extracted"
    rows = [f"Generated by `{command}` (scripts/common_mode.py record); channel with {core}, 100 mVpp at "
            "100 kHz for THD, the code nearest 1 MHz found at VDD/2.", ""]
    names = list(corners)
    rows.append("| vin dc - VDD/2 (mV) | " + " | ".join(
        f"f0 {name} (MHz) | THD {name} (%) | vout - vin {name} (mV)" for name in names) + " |")
    rows.append("|---|" + "---|" * (3 * len(names)))
    for shift in SHIFTS_MV:
        cells = []
        for name in names:
            figures = corners[name]
            key = shift_name(shift)
            try:
                cells += [f"{figures[f'f0_{key}_mhz']:.3f}", f"{figures[f'thd_{key}_pct']:.2f}",
                          f"{figures[f'dc_error_{key}_mv']:.1f}"]
            except KeyError as missing:
                raise MeasureError(f"{name} has no figure {missing}")
        rows.append(f"| {shift} | " + " | ".join(cells) + " |")
    rows.append("")
    for name in names:
        figures = corners[name]
        if "cm_low_mv" not in figures or "cm_high_mv" not in figures:
            rows.append(f"At {name} the run printed no range, so f0, THD and the output's dc error do not hold at VDD/2 there.")
        else:
            rows.append(f"At {name} f0, THD and the output's dc error hold from {figures['cm_low_mv']:+.0f} to "
                        f"{figures['cm_high_mv']:+.0f} mV about VDD/2.")
    return "\n".join(rows) + "\n"


def main(argv):
    if len(argv) == 4 and argv[1] == "record":
        try:
            print(record(read_runs(argv[2]), argv[3]), end="")
        except MeasureError as error:
            print(f"common_mode: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"common_mode: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    mode = argv[1] if len(argv) == 2 else "common_mode"
    return measure_main(argv[:1] + [mode], {
        "common_mode": lambda folder: common_mode(Corner(folder, header, netlist)),
        "calibration": lambda folder: calibration_shifted(Corner(folder, header, netlist))})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
