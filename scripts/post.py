"""Figures of the LIFT benches, from the files each deck writes into its run folder."""

import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import (MeasureError, ac_figures, crossing_delays, crossing_time, extreme_between, figure,
                     last_outside, log_interpolate, loop_margin, main, mean_between, peaking_margin, read_ac,
                     read_columns, read_op, read_wave, settling_time, thd_percent, tone_response,
                     unity_crossing)

CODE_BITS = 7

# tones at vin after calibration: odd multiples of 100 kHz, so that no second-order product
# lands on a tone; the first is the low-frequency reference for the -3 dB point
TONES = [100e3, 700e3, 900e3, 1.1e6, 1.3e6, 1.5e6, 1.7e6]
TONE_WINDOW = 10e-6

# calibration is complete once I0 stays within 0.5 % of its final value
I0_TOLERANCE = 0.005

# vout's mean crossings are compared over the last bit's four tone periods
LAST_BIT = 4e-6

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


I0_SWITCHES = 10


def i0_from_switches(folder, time):
    """I0 as the sum of the currents of every DAC switch that feeds i0a, on the time base of cal_wave.txt."""
    switch_time, currents = read_wave(os.path.join(folder, "cal_i0.txt"), I0_SWITCHES)
    if len(switch_time) != len(time) or np.any(switch_time != time):
        raise MeasureError("cal_i0.txt and cal_wave.txt have different time bases")
    return np.abs(np.sum(currents, axis=0))


def calibration(folder):
    signals = ["en", "done", "vdd", "isupply", "vmid"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
    time, waves = read_wave(os.path.join(folder, "cal_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    wave["i0"] = i0_from_switches(folder, time)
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

    # vout against its mean at the last bit's code
    plot_time, (vout, mean, tone, *_) = read_wave(os.path.join(folder, "cal_plot.txt"), 6)
    after_rise, after_fall = crossing_delays(plot_time, tone, vout, mean, vdd / 2, t_done - LAST_BIT, t_done)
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
    vdd, vin, vout = read_op(os.path.join(folder, "mm_op.txt"), 3)
    dc_error = vout - vin
    signals = ["inp", "inm", "strobe", "outp", "vdd"]
    time, waves = read_wave(os.path.join(folder, "mm_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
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
    settled = max(last_outside(time, wave[name], level[name], 1e-3, 2e-6, 4e-6) for name in ("tap_hi", "tap_mid", "tap_lo"))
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


def read_ac_vectors(path, count):
    """Frequency and complex vectors of one AC wrdata file, which repeats the frequency before each vector."""
    data = read_columns(path, 3 * count)
    freq = data[:, 0]
    for index in range(1, count):
        if not np.allclose(data[:, 3 * index], freq, rtol=1e-9):
            raise MeasureError(f"{path}: vector {index + 1} is on another frequency grid")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return freq, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def loop_gains(nodes, replica_nd, replica_rep):
    """Loop gains and closed-loop responses of the stability bench from its node voltages.
    nodes: vout, vfb, vx, xyp, yp, ui, vmidi_in, vmidi of the probed run; replica_nd and replica_rep:
    (nd, vrep) with the ac current into nd, then into vrep."""
    vout, vfb, vx, xyp, yp, ui, vmid_in, vmid = nodes
    z11, z21 = replica_nd
    z12, z22 = replica_rep
    return {
        # lift_output opened at vfb
        "output": -vout / vfb,
        # loops inside lift_geomean and lift_input, seen from their closed-loop response
        "fvf": vx / vx[0],
        "averager": xyp / xyp[0],
        "replica_averager": yp / yp[0],
        "input": ui / (vmid_in - vmid),
        # lift_input's replica loop from the impedances at its two nodes, T = -z12 z21 / (z11 z22)
        "input_replica": -z12 * z21 / (z11 * z22),
    }


def stability(folder):
    freq, nodes = read_ac_vectors(os.path.join(folder, "st_nodes.txt"), 8)
    grids = []
    replica = []
    for stem in ("st_replica_nd", "st_replica_rep"):
        grid, vectors = read_ac_vectors(os.path.join(folder, f"{stem}.txt"), 2)
        grids.append(grid)
        replica.append(vectors)
    if any(len(grid) != len(freq) or not np.allclose(grid, freq, rtol=1e-9) for grid in grids):
        raise MeasureError("the replica runs are on another frequency grid")
    gains = loop_gains(nodes, *replica)

    margins = {}
    for name, key in (("output_loop", "output"), ("input_replica", "input_replica")):
        margins[f"{name}_pm_deg"], unity = loop_margin(freq, gains[key])
        figure(f"{name}_ugf_mhz", unity / 1e6)
    # loops closed inside a cell, judged from their closed-loop peaking
    for name, key in (("fvf_loop_pm_deg", "fvf"), ("averager_loop_pm_deg", "averager"),
                      ("replica_averager_pm_deg", "replica_averager"), ("input_loop_pm_deg", "input")):
        margins[name] = peaking_margin(freq, gains[key])
    for name in sorted(margins):
        figure(name, margins[name])
    figure("phase_margin_deg", min(margins.values()))


# the unit device's beta is read at this gate voltage in benches/geomean.sp
BETA_VGS = 0.6


def sqrt_beta_at(vgs, current, at=BETA_VGS):
    """Slope of sqrt(I) against vgs at one gate voltage, sqrt(beta) of a square-law device."""
    if not vgs[0] < at < vgs[-1]:
        raise MeasureError(f"the beta sweep does not reach {at} V")
    return float(np.interp(at, vgs, np.gradient(np.sqrt(np.abs(current)), vgs)))


def transfer_figures(vd, iout, vp, vn, i0, sqrt_beta):
    """Slope of a geomean cell's output current against vp - vn over sqrt(beta I0), at vp = vn and its
    lowest over the sweep, the output offset at vp = vn, and the largest departure from the straight line
    through vp = vn over the sweep, against the straight line's current at the sweep's end."""
    if not vd[0] < 0 < vd[-1]:
        raise MeasureError("the transfer sweep does not cross vp = vn")
    if i0 <= 0:
        raise MeasureError(f"I0 of {i0:.3g} A is not a current into the cell")
    gm = np.gradient(iout, vd)
    ratio = gm / (sqrt_beta * np.sqrt(i0))
    centre = int(np.argmin(np.abs(vd)))
    straight = iout[centre] + gm[centre] * (vp - vn)
    return {"gm_ratio": float(np.interp(0.0, vd, ratio)), "gm_min_ratio": float(ratio.min()),
            "offset_na": 1e9 * float(np.interp(0.0, vd, iout)),
            "linearity_error_pct": 100 * float(np.max(np.abs(iout - straight)) / (gm[centre] * vd[-1]))}


def geomean(folder):
    supply, ix, vx = read_op(os.path.join(folder, "gm_op.txt"), 3)
    figure("cell_supply_ua", -1e6 * supply)
    figure("ix_v", ix)
    figure("vx_v", vx)
    vgs, (current,) = read_wave(os.path.join(folder, "gm_beta.txt"), 1)
    sqrt_beta = sqrt_beta_at(vgs, current)
    figure("beta_ua_v2", 1e6 * sqrt_beta ** 2)
    for name, suffix in (("mid", ""), ("low", "_low"), ("high", "_high")):
        (i0,) = read_op(os.path.join(folder, f"gm_i0_{name}.txt"), 1)
        vd, (iout, vp, vn) = read_wave(os.path.join(folder, f"gm_{name}.txt"), 3)
        found = transfer_figures(vd, iout, vp, vn, i0, sqrt_beta)
        figure(f"gm_ratio{suffix}", found["gm_ratio"])
        figure(f"gm_min_ratio_{name}", found["gm_min_ratio"])
        if name == "mid":
            figure("offset_na", found["offset_na"])
            figure("linearity_error_pct", found["linearity_error_pct"])


def biquad_levels(values):
    """Supply current and dc levels of benches/biquad.sp's operating point, in its wrdata order."""
    supply, u, v1, v2, vout, vmid, vrep = values
    return {"biquad_supply_ua": -1e6 * supply, "u_dc": u, "v1_dc": v1, "v2_dc": v2, "vout_dc": vout,
            "vmid_dc": vmid, "vrep_dc": vrep, "v1_mv": 1e3 * (v1 - u), "v2_mv": 1e3 * (v2 - u),
            # lift_output maps v2 back to vmid through its replica
            "vout_error_mv": 1e3 * (vout - vmid - v2 + vrep)}


def biquad_response(freq, vectors):
    """Response from the ac source in series with the state level to vout, and v2 over u at dc."""
    vout, v2, u, source_high, source_low = vectors
    found = ac_figures(freq, vout / (source_high - source_low))
    found["state_gain_db"] = float(20 * np.log10(abs(v2[0] / u[0])))
    return found


def biquad(folder):
    levels = biquad_levels(read_op(os.path.join(folder, "bq_op.txt"), 7))
    for name in ("biquad_supply_ua", "u_dc", "v1_dc", "v2_dc", "vout_dc", "vmid_dc", "vrep_dc", "vout_error_mv"):
        figure(name, levels[name])
    found = biquad_response(*read_ac_vectors(os.path.join(folder, "bq_ac.txt"), 5))
    figure("dc_gain_db", found["state_gain_db"])
    figure("dc_out_db", found["dc_gain_db"])
    figure("f0_mhz", found["f0"] / 1e6)
    figure("f3db_ratio", found["f3db_ratio"])
    figure("peaking_db", found["peaking_db"])
    for name in ("low", "high"):
        levels = biquad_levels(read_op(os.path.join(folder, f"bq_op_{name}.txt"), 7))
        figure(f"v1_{name}_mv", levels["v1_mv"])
        figure(f"v2_{name}_mv", levels["v2_mv"])
        found = biquad_response(*read_ac_vectors(os.path.join(folder, f"bq_ac_{name}.txt"), 5))
        figure(f"f0_{name}_mhz", found["f0"] / 1e6)


# windows of benches/input.sp's transient, one for each state of the mux (s)
INPUT_SELECT = {"vin": (1.5e-6, 2.0e-6), "mid": (3.5e-6, 4.0e-6), "hi": (6.3e-6, 6.5e-6), "lo": (6.8e-6, 7.0e-6)}
INPUT_LAST_EDGE = 6.5e-6
INPUT_SETTLE_MV = 2.0

# the power-up copy of benches/input.sp: cal rises at 2.5 us and falls at 34.5 us
POWERUP_CAL_RISE = 2.5e-6
POWERUP_CAL_FALL = 34.5e-6
POWERUP_SETTLE_MV = 1.0
INPUT_BAND_HZ = 100e3


def value_at_frequency(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"the sweep does not reach {at:.3g} Hz")
    return float(np.interp(np.log10(at), np.log10(freq), values))


def high_pass_corner(freq, gain_db, band_hz):
    """Highest frequency below band_hz where the gain is 3 dB under its value at band_hz."""
    floor = value_at_frequency(freq, gain_db, band_hz) - 3.0
    below = np.nonzero((freq < band_hz) & (gain_db <= floor))[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 3 dB below its value at {band_hz:.3g} Hz")
    index = below[-1]
    if index + 1 >= len(freq):
        raise MeasureError("the 3 dB point is at the sweep's end")
    return log_interpolate(freq, gain_db, floor, index)


def input_stage(folder):
    u, vrep, vin, vmid, vcm = read_op(os.path.join(folder, "in_op.txt"), 5)
    figure("vrep_v", vrep)
    figure("u_minus_vrep_mv", 1e3 * (u - vrep - (vin - vcm)))
    figure("vcm_error_mv", 1e3 * (vcm - vin))

    _, (u, vrep, vin, vmid, vcm) = read_wave(os.path.join(folder, "in_dc.txt"), 5)
    figure("u_error_max_mv", 1e3 * float(np.max(np.abs(u - vrep - (vin - vcm)))))
    figure("u_drift_max_mv", 1e3 * float(np.max(np.abs(u - vrep))))

    freq, (u, source) = read_ac_vectors(os.path.join(folder, "in_ac.txt"), 2)
    response = u / source
    gain_db = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    figure("gain", 10 ** (value_at_frequency(freq, gain_db, INPUT_BAND_HZ) / 20))
    try:
        corner = high_pass_corner(freq, gain_db, INPUT_BAND_HZ)
    except MeasureError as error:
        # the corner's row then fails as not measured, and the cause is logged here; the other figures still
        # print, so that a reference that no longer follows vin shows as the core's drift
        print(f"measure: no corner of vin's dc path ({error})", file=sys.stderr)
    else:
        figure("lp_corner_khz", corner / 1e3)
    phase -= 360.0 * round(value_at_frequency(freq, phase, INPUT_BAND_HZ) / 360.0)
    figure("lag_1mhz_deg", -value_at_frequency(freq, phase, 1e6))
    figure("gain_1mhz_db", value_at_frequency(freq, gain_db, 1e6))

    time, (u, vrep, vin, vmid, supply) = read_wave(os.path.join(folder, "in_wave.txt"), 5)
    shift = 1e3 * (u - vrep)
    levels = {name: mean_between(time, shift, *window) for name, window in INPUT_SELECT.items()}
    for name in ("vin", "mid", "hi", "lo"):
        figure(f"sel_{name}_mv", levels[name])
    settled = last_outside(time, shift, levels["lo"], INPUT_SETTLE_MV, INPUT_LAST_EDGE, INPUT_SELECT["lo"][1])
    figure("u_settle_ns", 1e9 * (settled - INPUT_LAST_EDGE))
    figure("input_supply_ua", -1e6 * mean_between(time, supply, *INPUT_SELECT["vin"]))

    time, (vin, vlp, u, vrep) = read_wave(os.path.join(folder, "in_powerup.txt"), 4)
    if time[-1] < POWERUP_CAL_FALL:
        raise MeasureError(f"the power-up run ends at {time[-1] * 1e6:.1f} us, before cal falls")
    error = 1e3 * (vlp - vin)
    figure("vlp_error_cal_end_mv", float(np.interp(POWERUP_CAL_FALL, time, error)))
    settled = last_outside(time, error, 0.0, POWERUP_SETTLE_MV, 0.0, POWERUP_CAL_FALL)
    figure("vlp_settle_us", 1e6 * settled)


def closed_to_loop(response):
    """Loop gain L of a follower whose closed-loop response to a probe in its reference is -L / (1 + L)."""
    return -response / (1 + response)


def unity_phase_margin(freq, loop):
    """180 degrees plus the phase of L where |L| first falls through 1, with the phase taken in (-360, 0].
    The phase is read at the crossing alone because lift_input's closed-loop gain of about 1.012 turns the
    sign of L derived by closed_to_loop at low frequency, where |L| is large and the margin is not read."""
    index, unity, share = unity_crossing(freq, loop)
    step = np.angle(loop[index + 1] / loop[index])
    phase = np.degrees(np.angle(loop[index]) + share * step)
    phase = (phase % 360.0) - 360.0 if phase % 360.0 else 0.0
    return 180.0 + phase, unity


def stability_input(folder):
    freq, (u, probe_high, probe_low) = read_ac_vectors(os.path.join(folder, "si_loop.txt"), 3)
    margin, unity = unity_phase_margin(freq, closed_to_loop(u / (probe_high - probe_low)))
    figure("phase_margin_deg", margin)
    figure("ugf_mhz", unity / 1e6)
    grid_nd, replica_nd = read_ac_vectors(os.path.join(folder, "si_replica_nd.txt"), 2)
    grid_rep, replica_rep = read_ac_vectors(os.path.join(folder, "si_replica_rep.txt"), 2)
    if len(grid_nd) != len(grid_rep) or not np.allclose(grid_nd, grid_rep, rtol=1e-9):
        raise MeasureError("the replica runs are on two frequency grids")
    (z11, z21), (z12, z22) = replica_nd, replica_rep
    loop = -z12 * z21 / (z11 * z22)
    margin, unity = loop_margin(grid_nd, loop)
    figure("replica_pm_deg", margin)
    figure("replica_ugf_mhz", unity / 1e6)
    figure("replica_dc_db", float(20 * np.log10(abs(loop[0]))))


# instants of benches/cosim.sp (s): the fourth bit, well clear of the start, and the code's read-out
COSIM_TONE_AFTER = 16e-6
COSIM_CODE_AT = 39e-6


def cosim(folder):
    time, waves = read_wave(os.path.join(folder, "cs_wave.txt"), 4 + CODE_BITS)
    en, done, tone, strobe, bits = waves[0], waves[1], waves[2], waves[3], waves[4:]
    level = float(np.max(en)) / 2
    if level < 0.3:
        raise MeasureError("en never rises")
    t_en = crossing_time(time, en, level)
    figure("cal_time_us", 1e6 * (crossing_time(time, done, level) - t_en))
    rises = crossings(time, tone, level, True, COSIM_TONE_AFTER, time[-1])
    if len(rises) < 2:
        raise MeasureError("fewer than two tone periods after the fourth bit starts")
    tone_rise, tone_next = rises[0], rises[1]
    tone_fall = crossing_time(time, tone, level, rising=False, after=COSIM_TONE_AFTER)
    figure("tone_period_ns", 1e9 * (tone_next - tone_rise))
    figure("strobe_delay_rise_ns", 1e9 * (crossing_time(time, strobe, level, after=tone_rise) - tone_rise))
    figure("strobe_delay_fall_ns", 1e9 * (crossing_time(time, strobe, level, after=tone_fall) - tone_fall))
    levels = [float(np.interp(COSIM_CODE_AT, time, bit)) for bit in bits]
    figure("code", code_from_levels(levels, 2 * level))


# schedule of benches/comparator.sp (s)
COMPARATOR_RAMP = (2.5e-6, 42.5e-6)
COMPARATOR_STEP_UP = 43.501e-6
COMPARATOR_STEP_DOWN = 44.001e-6
COMPARATOR_STROBES = (2.0e-6, 45.0e-6)
COMPARATOR_DELAY_RISE = (46.9e-6, 47.6e-6)
COMPARATOR_DELAY_FALL = (47.9e-6, 48.6e-6)
COMPARATOR_ON = (10e-6, 12e-6)
COMPARATOR_OFF = (50e-6, 52e-6)
KICK_BEFORE = 2e-9
KICK_AFTER = 20e-9


def crossings(time, value, level, rising, start, stop):
    if rising:
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    found = []
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= t <= stop:
            found.append(float(t))
    return found


def value_at(time, value, t):
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"{t:.4g} s is outside the record")
    return float(np.interp(t, time, value))


def decision_time(time, strobe, outp, vdd, after, rising):
    strobes = crossings(time, strobe, vdd / 2, True, after, after + 1e-6)
    if not strobes:
        raise MeasureError(f"no strobe after {after:.4g} s")
    flips = crossings(time, outp, vdd / 2, rising, strobes[0], strobes[0] + 250e-9)
    if not flips:
        raise MeasureError(f"outp does not flip within 250 ns of the strobe at {strobes[0]:.4g} s")
    return flips[0] - strobes[0]


def crossing_lag(time, reference, delayed, rising, start, stop):
    """Time from the reference's first zero crossing in the window to the delayed signal's, same direction."""
    first = crossings(time, reference, 0.0, rising, start, stop)
    second = crossings(time, delayed, 0.0, rising, start, stop)
    if not first or not second:
        raise MeasureError(f"no zero crossing of both signals between {start:.4g} and {stop:.4g} s")
    return second[0] - first[0]


def worst_shift(time, moved, reference, edges, before, after):
    if not edges:
        raise MeasureError("no strobe edges")
    worst = 0.0
    for t in edges:
        inside = (time >= t - before) & (time <= t + after)
        if not inside.any():
            raise MeasureError(f"no samples near the strobe at {t:.4g} s")
        worst = max(worst, float(np.max(np.abs(moved[inside] - reference[inside]))))
    return worst


def comparator(folder):
    signals = ["vdd", "inp", "inm", "inm_ref", "strobe", "outp", "ap", "am", "idd"]
    time, waves = read_wave(os.path.join(folder, "cmp_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    vdd = float(np.median(wave["vdd"]))
    difference = wave["inp"] - wave["inm"]
    preamp = wave["am"] - wave["ap"]

    ramp = (time >= COMPARATOR_RAMP[0]) & (time <= COMPARATOR_RAMP[1])
    offset = ramp_offset(time[ramp], wave["inp"][ramp], wave["inm"][ramp], wave["strobe"][ramp], wave["outp"][ramp], vdd)
    decision_rise = decision_time(time, wave["strobe"], wave["outp"], vdd, COMPARATOR_STEP_UP, rising=True)
    decision_fall = decision_time(time, wave["strobe"], wave["outp"], vdd, COMPARATOR_STEP_DOWN, rising=False)
    delay_rise = crossing_lag(time, difference, preamp, True, *COMPARATOR_DELAY_RISE)
    delay_fall = crossing_lag(time, difference, preamp, False, *COMPARATOR_DELAY_FALL)
    edges = crossings(time, wave["strobe"], vdd / 2, True, *COMPARATOR_STROBES)
    shift = worst_shift(time, wave["inm"], wave["inm_ref"], edges, KICK_BEFORE, KICK_AFTER)

    figure("offset_mv", offset * 1e3)
    figure("decision_rise_ns", decision_rise * 1e9)
    figure("decision_fall_ns", decision_fall * 1e9)
    figure("decision_ns", max(decision_rise, decision_fall) * 1e9)
    figure("preamp_delay_rise_ns", delay_rise * 1e9)
    figure("preamp_delay_fall_ns", delay_fall * 1e9)
    # the mean of both directions, so that the preamplifier's own offset cancels
    figure("preamp_delay_ns", (delay_rise + delay_fall) / 2 * 1e9)
    figure("mean_shift_mv", shift * 1e3)
    figure("idd_on_ua", mean_between(time, wave["idd"], *COMPARATOR_ON) * 1e6)
    figure("idd_off_ua", mean_between(time, wave["idd"], *COMPARATOR_OFF) * 1e6)


# schedule of benches/dac.sp (s): code 0, 64, 127, 32, then done at code 32
DAC_CODE0 = (2.5e-6, 3e-6)
DAC_CODE64 = (5.5e-6, 6e-6)
DAC_CODE127 = (8.5e-6, 9e-6)
DAC_CODE32 = (11.5e-6, 12e-6)
DAC_FINAL = (25.5e-6, 26e-6)
DAC_END = 50e-6
DAC_STEP64 = 3e-6
DAC_STEP64_END = 5.9e-6
DAC_SETTLE_BAND = 0.005
DAC_PREF_WINDOW = 5e-6
# the spread of iref and of the state capacitor at the range ends
IREF_NOMINAL = 5e-6
IREF_SPREAD = 0.1
CAP_NOMINAL = 2e-12
CAP_SPREAD = 0.1
BETA_CURRENTS = (2e-6, 8e-6)


def unit_beta(v_low, v_high, currents=BETA_CURRENTS):
    """beta of a square-law diode from its gate voltage at two currents."""
    difference = np.asarray(v_high) - np.asarray(v_low)
    if np.any(difference <= 0):
        raise MeasureError("the diode's gate voltage does not rise with its current")
    return ((math.sqrt(currents[1]) - math.sqrt(currents[0])) / difference) ** 2


def dac(folder):
    signals = ["ia", "ib", "idac", "ibias", "iref", "vx", "done", "pref"]
    time, waves = read_wave(os.path.join(folder, "dac_wave.txt"), len(signals))
    wave = dict(zip(signals, waves))
    ia = {name: mean_between(time, wave["ia"], *window) for name, window in
          (("0", DAC_CODE0), ("64", DAC_CODE64), ("127", DAC_CODE127), ("32", DAC_CODE32), ("final", DAC_FINAL))}
    ib = {name: mean_between(time, wave["ib"], *window) for name, window in (("64", DAC_CODE64), ("127", DAC_CODE127))}
    lsb = (ia["127"] - ia["0"]) / 127
    if lsb <= 0:
        raise MeasureError("I0 does not rise with the code")
    vdd = float(np.max(wave["done"]))
    t_done = crossing_time(time, wave["done"], vdd / 2, rising=True)

    settle = last_outside(time, wave["ia"], ia["64"], lsb / 2, DAC_STEP64, DAC_STEP64_END) - DAC_STEP64
    i0_settle = last_outside(time, wave["ia"], ia["final"], DAC_SETTLE_BAND * ia["final"], t_done, DAC_FINAL[0]) - t_done
    pref_before = mean_between(time, wave["pref"], t_done - 1e-6, t_done - 20e-9)
    after = (time >= t_done) & (time <= t_done + DAC_PREF_WINDOW)
    pref_step = float(np.max(np.abs(wave["pref"][after] - pref_before)))

    # done falls again at the end: the lines that were off rejoin pref, and I0 at code 32 must recover
    t_undone = crossing_time(time, wave["done"], vdd / 2, rising=False, after=t_done)
    recover = last_outside(time, wave["ia"], ia["32"], DAC_SETTLE_BAND * ia["32"], t_undone, DAC_END) - t_undone

    figure("i0_code0_ua", ia["0"] * 1e6)
    figure("i0_code64_ua", ia["64"] * 1e6)
    figure("i0_code127_ua", ia["127"] * 1e6)
    figure("i0_code32_ua", ia["32"] * 1e6)
    figure("i0_done_ua", ia["final"] * 1e6)
    figure("ilsb_ua", lsb * 1e6)
    figure("done_step_lsb", (ia["final"] - ia["32"]) / lsb)
    figure("done_change_pct", 100 * (ia["final"] / ia["32"] - 1))
    figure("mismatch_ab_pct", 100 * (ia["127"] - ib["127"]) / ib["127"])
    figure("mismatch_ab64_pct", 100 * (ia["64"] - ib["64"]) / ib["64"])
    figure("settle_ns", settle * 1e9)
    figure("pref_step_mv", pref_step * 1e3)
    figure("i0_settle_ns", i0_settle * 1e9)
    figure("i0_recover_us", recover * 1e6)
    figure("dac_supply_search_ua", mean_between(time, wave["idac"], *DAC_CODE32) * 1e6)
    figure("dac_supply_ua", mean_between(time, wave["idac"], *DAC_FINAL) * 1e6)
    figure("bias_supply_ua", mean_between(time, wave["ibias"], *DAC_FINAL) * 1e6)
    figure("vx_code127_v", mean_between(time, wave["vx"], *DAC_CODE127))

    # f0 at the range ends, with iref and the capacitor at their far ends
    temperature, (g_low, g_high) = read_wave(os.path.join(folder, "dac_beta.txt"), 2)
    beta = unit_beta(g_low, g_high)
    iref = mean_between(time, wave["iref"], 25e-6, 26e-6)
    i0_low = ia["0"] * IREF_NOMINAL * (1 + IREF_SPREAD) / iref
    i0_high = ia["127"] * IREF_NOMINAL * (1 - IREF_SPREAD) / iref
    figure("beta_max_ua", float(np.max(beta)) * 1e6)
    figure("beta_min_ua", float(np.min(beta)) * 1e6)
    figure("f0_code0_max_mhz", math.sqrt(np.max(beta) * i0_low) / (2 * math.pi * CAP_NOMINAL * (1 - CAP_SPREAD)) / 1e6)
    figure("f0_code127_min_mhz", math.sqrt(np.min(beta) * i0_high) / (2 * math.pi * CAP_NOMINAL * (1 + CAP_SPREAD)) / 1e6)


# schedule of benches/averager.sp (s): settle falls at 2 us, square-wave edges every 0.5 us from 2.25 us
AVERAGER_SETTLE_END = 1.99e-6
AVERAGER_VOTE_EDGES = (6.25e-6, 6.75e-6, 7.25e-6, 7.75e-6)
AVERAGER_PP = (7.25e-6, 8.25e-6)
STROBE_SPAN = 5e-9


def period_mean(time, value, start, period, points=2000):
    if not (time[0] <= start and start + period <= time[-1]):
        raise MeasureError(f"period from {start:.4g} s is outside the record")
    return float(np.mean(np.interp(np.linspace(start, start + period, points, endpoint=False), time, value)))


def averager(folder):
    time, (vin, vout) = read_wave(os.path.join(folder, "avg_wave.txt"), 2)
    figure("settle_end_error_mv", (value_at(time, vout, AVERAGER_SETTLE_END) - value_at(time, vin, AVERAGER_SETTLE_END)) * 1e3)

    # The strobe sits where the input crosses its own mean. The comparator's gate load feeds a little
    # of the input through to out in phase with it, so out is read as the average either side.
    worst_ripple = 0.0
    worst_settle = 0.0
    for edge in AVERAGER_VOTE_EDGES:
        in_mean = period_mean(time, vin, edge - 0.5e-6, 1e-6)
        out_mean = period_mean(time, vout, edge - 0.5e-6, 1e-6)
        rising = value_at(time, vin, edge + 0.25e-6) > in_mean
        found = crossings(time, vin, in_mean, rising, edge, edge + 0.25e-6)
        if not found:
            raise MeasureError(f"the input does not cross its mean after the edge at {edge:.4g} s")
        at = (value_at(time, vout, found[0] - STROBE_SPAN) + value_at(time, vout, found[0] + STROBE_SPAN)) / 2
        worst_ripple = max(worst_ripple, abs(at - out_mean))
        worst_settle = max(worst_settle, abs(out_mean - in_mean))
    figure("ripple_strobe_mv", worst_ripple * 1e3)
    figure("settle_error_mv", worst_settle * 1e3)
    inside = (time >= AVERAGER_PP[0]) & (time <= AVERAGER_PP[1])
    if not inside.any():
        raise MeasureError("the record ends before the ripple window")
    figure("ripple_pp_mv", float(np.ptp(vout[inside])) * 1e3)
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
                             "comparator": comparator, "dac": dac, "averager": averager,
                             "headroom": headroom, "geomean": geomean, "biquad": biquad,
                             "input": input_stage, "stability_input": stability_input, "cosim": cosim}))
