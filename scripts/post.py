"""Figures of the LIFT benches, from the files each deck writes into its run folder."""

import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, ac_figures, crossing_delays, crossing_time, entry_time,
                     extreme_between, figure, main, loop_margin, mean_between, peaking_margin, read_ac,
                     read_op, read_wave, settling_time, thd_percent, tone_response)

CODE_BITS = 7

# tones at vin after calibration: odd multiples of 100 kHz, so that no second-order product
# lands on a tone; the first is the low-frequency reference for the -3 dB point
TONES = [100e3, 700e3, 900e3, 1.1e6, 1.3e6, 1.5e6, 1.7e6]
TONE_WINDOW = 10e-6

# calibration is complete once I0 stays within 0.5 % of its final value
I0_TOLERANCE = 0.005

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
    signals = (["en", "done", "vdd", "isupply", "vmid", "i0"]
               + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)])
    time, waves = read_wave(os.path.join(folder, "cal_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    vdd = wave["vdd"][-1]
    t_en = crossing_time(time, wave["en"], vdd / 2, rising=True)
    t_done = crossing_time(time, wave["done"], vdd / 2, rising=True, after=t_en)
    t_final = settling_time(time, wave["i0"], I0_TOLERANCE, after=t_done)
    window = 3e-6
    if time[-1] - window < t_final:
        raise MeasureError("the record ends less than 3 us after I0 settled")
    power = mean_between(time, wave["vdd"] * wave["isupply"], time[-1] - window, time[-1])
    vmid_error = mean_between(time, wave["vmid"] - wave["vdd"] / 2, time[-1] - window, time[-1])
    levels = [wave[f"code{bit}"][-1] for bit in range(CODE_BITS - 1, -1, -1)]
    result = {"code_loop": code_from_levels(levels, vdd)}

    figure("cal_time_us", (t_final - t_en) * 1e6)
    figure("done_time_us", (t_done - t_en) * 1e6)
    figure("power_mw", power * 1e3)
    figure("vmid_error_mv", vmid_error * 1e3)
    figure("code_loop", result["code_loop"])

    # vout against its mean over the last two tone periods before done, at the last bit's code
    plot_time, (vout, mean, tone, *_) = read_wave(os.path.join(folder, "cal_plot.txt"), 6)
    after_rise, after_fall = crossing_delays(plot_time, tone, vout, mean, vdd / 2, t_done - 2e-6, t_done)
    figure("crossing_asymmetry_ns", (np.mean(after_rise) - np.mean(after_fall)) * 1e9)

    tone_time, (vin, vout) = read_wave(os.path.join(folder, "cal_tones.txt"), 2)
    stop = tone_time[-1]
    start = stop - TONE_WINDOW
    if start < t_final:
        # the f0 rows then fail as not measured, and the cause is logged here
        print(f"measure: no f0 after calibration, because I0 settled {(t_final - start) * 1e6:.2f} us "
              "after the tone window opened", file=sys.stderr)
        return result
    gains = tone_response(tone_time, vin, vout, TONES, start, stop)
    try:
        settled = ac_figures(np.array(TONES), gains)
    except MeasureError as error:
        # a filter that no longer lags 90 degrees in the tone band has no f0 to print;
        # its rows then fail as not measured, and the cause is logged here
        gain_text = ", ".join(f"{tone / 1e6:.2f} MHz {abs(gain):.3g} {np.degrees(np.angle(gain)):.0f} deg"
                              for tone, gain in zip(TONES, gains))
        print(f"measure: no f0 after calibration ({error}); gains: {gain_text}", file=sys.stderr)
        return result
    figure("f0_cal_mhz", settled["f0"] / 1e6)
    figure("f3db_ratio", settled["f3db_ratio"])
    result["f0"] = settled["f0"]
    return result


def code_ac(folder, code):
    """f0 by AC at a fixed code, after checking that the channel saw that code with done high."""
    values = read_op(os.path.join(folder, "code_op.txt"), 2 + CODE_BITS)
    vdd, done, levels = values[0], values[1], values[2:]
    if done < 0.8 * vdd:
        raise MeasureError("done is not high in the AC run")
    seen = code_from_levels(levels, vdd)
    if seen != code:
        raise MeasureError(f"the AC run set code {seen}, not {code}")
    return ac_figures(*read_ac(os.path.join(folder, "code_ac.txt")))["f0"]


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


STROBE_PERIOD = 250e-9
DECISION_HOLD = 100e-9
DECISION_DELAY = 20e-9


def decisions(time, strobe, outp, vdd):
    """Strobe instants and the decision after each: 1 or 0 where outp holds that level for 100 ns, else None."""
    edges = np.nonzero((strobe[:-1] < vdd / 2) & (strobe[1:] >= vdd / 2))[0]
    instants, states = [], []
    for index in edges:
        start = time[index + 1] + DECISION_DELAY
        stop = start + DECISION_HOLD
        if stop > time[-1]:
            break
        inside = (time >= start) & (time <= stop)
        high = outp[inside] > vdd / 2
        instants.append(float(time[index]))
        states.append(1 if high.all() else 0 if not high.any() else None)
    if len(instants) < 3:
        raise MeasureError(f"only {len(instants)} strobes in the record")
    return instants, states


def ramp_offset(time, inp, inm, strobe, outp, vdd):
    """Offset from a rising input ramp: the midpoint of inp - inm at the last low decision and the first
    high one that every later decision keeps. Inputs are read just before each strobe, ahead of its kick."""
    instants, states = decisions(time, strobe, outp, vdd)
    if states[-1] != 1:
        raise MeasureError("the ramp ends without a high decision, so the offset is above its range")
    first = len(states) - 1
    while first > 0 and states[first - 1] == 1:
        first -= 1
    if first == 0:
        raise MeasureError("the first decision is already high, so the offset is below the ramp's range")
    if states[first - 1] != 0:
        raise MeasureError("no held low decision before the switching point")

    def difference(instant):
        before = instant - 1e-9
        return float(np.interp(before, time, inp) - np.interp(before, time, inm))

    return (difference(instants[first - 1]) + difference(instants[first])) / 2


def mismatch(folder):
    response = ac_figures(*read_ac(os.path.join(folder, "code_ac.txt")))
    signals = ["vin", "vout", "inp", "inm", "strobe", "outp", "vdd"]
    time, waves = read_wave(os.path.join(folder, "mm_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    vdd = wave["vdd"][-1]
    dc_error = wave["vout"][0] - wave["vin"][0]
    offset = ramp_offset(time, wave["inp"], wave["inm"], wave["strobe"], wave["outp"], vdd)
    peaking = response["peaking_db"]
    passed = (PEAKING_MIN_DB <= peaking <= PEAKING_MAX_DB
              and abs(dc_error) * 1e3 <= DC_ERROR_MAX_MV
              and abs(offset) * 1e3 <= OFFSET_MAX_MV)
    figure("peaking_db", peaking)
    figure("dc_error_mv", dc_error * 1e3)
    figure("offset_mv", offset * 1e3)
    figure("pass", 1 if passed else 0)


def taps(folder):
    # cal is low to 2 us, high with the centre tap selected to 4 us, then the tone runs to 8 us
    signals = ["tap_hi", "tap_mid", "tap_lo", "vmid", "isupply", "ifoot"]
    time, waves = read_wave(os.path.join(folder, "taps_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    level = {name: mean_between(time, wave[name], 3.5e-6, 4e-6) for name in ("tap_hi", "tap_mid", "tap_lo", "vmid")}
    settled = max(entry_time(time, wave[name], level[name], 1e-3, 2e-6, 4e-6) for name in ("tap_hi", "tap_mid", "tap_lo"))
    # the supply source's current flows out of its positive node, so it reads negative
    supply_off = -mean_between(time, wave["isupply"], 1e-6, 2e-6)
    foot_off = mean_between(time, wave["ifoot"], 1e-6, 2e-6)

    figure("tap_hi_v", level["tap_hi"])
    figure("tap_mid_v", level["tap_mid"])
    figure("tap_lo_v", level["tap_lo"])
    figure("vmid_v", level["vmid"])
    figure("tap_spacing_mv", 1e3 * (level["tap_hi"] - level["tap_lo"]) / 2)
    figure("tap_mid_error_mv", 1e3 * (level["tap_mid"] - level["vmid"]))
    figure("settle_us", (settled - 2e-6) * 1e6)
    figure("taps_on_ua", -1e6 * mean_between(time, wave["isupply"], 3.5e-6, 4e-6))
    figure("supply_cal_low_ua", 1e6 * supply_off)
    figure("tap_chain_off_na", 1e9 * foot_off)
    figure("vmid_divider_ua", 1e6 * (supply_off - foot_off))
    figure("tap_hi_dip_mv", 1e3 * (level["tap_hi"] - extreme_between(time, wave["tap_hi"], 6e-6, 8e-6, highest=False)))
    figure("tap_lo_kick_mv", 1e3 * (extreme_between(time, wave["tap_lo"], 6e-6, 8e-6, highest=True) - level["tap_lo"]))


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
                             "mismatch": mismatch, "stability": stability, "taps": taps,
                             "headroom": headroom}))
