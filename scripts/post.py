"""Figures of the LIFT benches, from the files each deck writes into its run folder."""

import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, ac_figures, crossing_time, figure, main,
                     loop_margin, mean_between, peaking_margin, read_ac, read_wave,
                     thd_percent, tone_response)

CODE_BITS = 7

# tones at vin after calibration: odd multiples of 100 kHz, so that no second-order product
# lands on a tone; the first is the low-frequency reference for the -3 dB point
TONES = [100e3, 700e3, 900e3, 1.1e6, 1.3e6, 1.5e6, 1.7e6]
TONE_WINDOW = 10e-6
SETTLE_AFTER_DONE = 3e-6

# per-sample limits of the mismatch row
PEAKING_MIN_DB = 0.0
PEAKING_MAX_DB = 3.0
DC_ERROR_MAX_MV = 60.0
OFFSET_MAX_MV = 6.0


def code_from_levels(levels, vdd):
    code = 0
    for level in levels:
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise MeasureError(f"code bit at {level:.3f} V is neither low nor high")
        code = 2 * code + (1 if level > vdd / 2 else 0)
    return code


def ac_code_files(folder, stem):
    found = {}
    for path in glob.glob(os.path.join(folder, f"{stem}_*.txt")):
        match = re.fullmatch(rf"{stem}_(\d+)\.txt", os.path.basename(path))
        if match:
            found[int(match.group(1))] = path
    return found


def calibration(folder):
    signals = ["en", "done", "vdd", "isupply", "vmid"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
    time, waves = read_wave(os.path.join(folder, "cal_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    vdd = wave["vdd"][-1]
    t_en = crossing_time(time, wave["en"], vdd / 2, rising=True)
    t_done = crossing_time(time, wave["done"], vdd / 2, rising=True, after=t_en)
    window = 3e-6
    if time[-1] - window < t_done:
        raise MeasureError("the record ends less than 3 us after done")
    power = mean_between(time, wave["vdd"] * wave["isupply"], time[-1] - window, time[-1])
    vmid_error = mean_between(time, wave["vmid"] - wave["vdd"] / 2, time[-1] - window, time[-1])
    levels = [wave[f"code{bit}"][-1] for bit in range(CODE_BITS - 1, -1, -1)]
    code_loop = code_from_levels(levels, vdd)

    figure("cal_time_us", (t_done - t_en) * 1e6)
    figure("power_mw", power * 1e3)
    figure("vmid_error_mv", vmid_error * 1e3)
    figure("code_loop", code_loop)

    tone_time, (vin, vout) = read_wave(os.path.join(folder, "cal_tones.txt"), 2)
    stop = tone_time[-1]
    start = stop - TONE_WINDOW
    if start < t_done + SETTLE_AFTER_DONE:
        raise MeasureError("done came too late to leave a settled tone window")
    gains = tone_response(tone_time, vin, vout, TONES, start, stop)
    try:
        settled = ac_figures(np.array(TONES), gains)
    except MeasureError as error:
        # a filter that no longer lags 90 degrees in the tone band has no f0 to print;
        # its rows then fail as not measured, and the cause is logged here
        gain_text = ", ".join(f"{tone / 1e6:.2f} MHz {abs(gain):.3g} {np.degrees(np.angle(gain)):.0f} deg"
                              for tone, gain in zip(TONES, gains))
        print(f"measure: no f0 after calibration ({error}); gains: {gain_text}", file=sys.stderr)
        return
    figure("f0_cal_mhz", settled["f0"] / 1e6)
    figure("f3db_ratio", settled["f3db_ratio"])


def tuning(folder):
    f0_by_code = {code: ac_figures(*read_ac(path))["f0"]
                  for code, path in ac_code_files(folder, "ac_code").items()}
    for code in (0, 127):
        if code not in f0_by_code:
            raise MeasureError(f"no AC run at code {code}")
    for code in sorted(f0_by_code):
        figure(f"f0_code{code}_mhz", f0_by_code[code] / 1e6)


def thd(folder):
    time, (vout,) = read_wave(os.path.join(folder, "thd_wave.txt"), 1)
    figure("thd_pct", thd_percent(time, vout, 100e3, periods=2))


def first_decision_offset(time, inp, inm, outp, vdd):
    t_flip = crossing_time(time, outp, vdd / 2, rising=True)
    return float(inp[time <= t_flip][-1] - inm[time <= t_flip][-1])


def mismatch(folder):
    response = ac_figures(*read_ac(os.path.join(folder, "mm_ac.txt")))
    signals = ["vin", "vout", "inp", "inm", "outp", "vdd"]
    time, waves = read_wave(os.path.join(folder, "mm_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    vdd = wave["vdd"][-1]
    dc_error = wave["vout"][0] - wave["vin"][0]
    offset = first_decision_offset(time, wave["inp"], wave["inm"], wave["outp"], vdd)
    peaking = response["peaking_db"]
    passed = (PEAKING_MIN_DB <= peaking <= PEAKING_MAX_DB
              and abs(dc_error) * 1e3 <= DC_ERROR_MAX_MV
              and abs(offset) * 1e3 <= OFFSET_MAX_MV)
    figure("peaking_db", peaking)
    figure("dc_error_mv", dc_error * 1e3)
    figure("offset_mv", offset * 1e3)
    figure("pass", 1 if passed else 0)


def stability(folder):
    margins = {}
    for name, stem in (("output_loop_pm_deg", "st_out"), ("input_replica_pm_deg", "st_replica")):
        margins[name], unity = loop_margin(*read_ac(os.path.join(folder, f"{stem}.txt")))
        figure(name.replace("pm_deg", "ugf_mhz"), unity / 1e6)
    # loops closed inside a cell, judged from their closed-loop peaking
    for name, stem in (("fvf_loop_pm_deg", "st_fvf"), ("averager_loop_pm_deg", "st_avg"),
                       ("replica_averager_pm_deg", "st_rep"), ("input_loop_pm_deg", "st_in")):
        margins[name] = peaking_margin(*read_ac(os.path.join(folder, f"{stem}.txt")))
    for name in sorted(margins):
        figure(name, margins[name])
    figure("phase_margin_deg", min(margins.values()))


# device probes as ngspice names them, for example @n.xcore.xcell1.xmab.nsg13_lv_pmos[vds]
PROBE = re.compile(r"@n\.(?P<device>[\w.]+)\.nsg13_lv_[np]mos\[(?P<quantity>vds|vdss)\]$")

# the tone's first periods ring up from the operating point and are not judged
HEADROOM_SKIP = 4e-6


def read_probes(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by device and quantity."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2:
        raise MeasureError(f"{path}: no vector names on the first line")
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: rows of unequal length or not numbers")
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected {len(names)} finite numbers a row")
    devices = {}
    for index, name in enumerate(names[1:], 1):
        match = PROBE.match(name)
        if not match:
            raise MeasureError(f"{path}: {name} is not a device probe")
        devices.setdefault(match["device"], {})[match["quantity"]] = np.abs(data[:, index])
    return data[:, 0], devices


def worst_margins(devices):
    """Worst Vds - Vdsat over the devices that have both, and worst Vds over those probed for Vds alone.
    Each is returned with the device that sets it."""
    saturated = {}
    weak = {}
    for device, values in devices.items():
        if "vds" not in values:
            raise MeasureError(f"{device} has no vds")
        if "vdss" in values:
            saturated[device] = float(np.min(values["vds"] - values["vdss"]))
        else:
            weak[device] = float(np.min(values["vds"]))
    if not saturated or not weak:
        raise MeasureError("the probes name no saturated device or no weak-inversion device")
    sat_device = min(saturated, key=saturated.get)
    weak_device = min(weak, key=weak.get)
    return (saturated[sat_device], sat_device), (weak[weak_device], weak_device)


def headroom(folder):
    for stem, suffix in (("hr_code", ""), ("hr_top", "_top")):
        time, devices = read_probes(os.path.join(folder, f"{stem}.txt"))
        if time[-1] <= HEADROOM_SKIP:
            raise MeasureError(f"{stem}: the record ends before the tone has settled")
        keep = time >= HEADROOM_SKIP
        window = {device: {quantity: values[keep] for quantity, values in quantities.items()}
                  for device, quantities in devices.items()}
        (sat, sat_device), (weak, weak_device) = worst_margins(window)
        print(f"measure: {stem} worst saturation margin at {sat_device}, lowest weak-inversion vds at {weak_device}",
              file=sys.stderr)
        figure(f"sat_margin{suffix}_mv", sat * 1e3)
        figure(f"wi_vds{suffix}_mv", weak * 1e3)


if __name__ == "__main__":
    sys.exit(main(sys.argv, {"calibration": calibration, "tuning": tuning, "thd": thd,
                             "mismatch": mismatch, "stability": stability,
                             "headroom": headroom}))
