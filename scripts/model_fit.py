"""The model bench's fit: block runs read from the run folder, fitted into params.json, and the figures."""

import dataclasses
import json
import math
import os
import re

import numpy as np

from measure import MeasureError, ac_figures, figure, read_ac, read_columns, read_op, read_wave
import model
import post
from model import fit as fitting
from model.budget import budget
from model.distortion import channel_thd_pct
from model.dac import CODES
from model.params import channel_from, rational_entry
from model.response import fit_rational
from model.tone import steady_state

# codes of the channel run's operating points, done low then high, and of the blocks run's cell fits
CHANNEL_CODES = [0, 64, 127]
EXTRACTION_CODES = [0, 32, 127]
EXTRACTION_PASSES = 4
CELL_CODES = [0, 16, 32, 64, 96, 127]
CELL_FREQUENCIES = 21
REST_CODE = 64
MISMATCH_COPIES = 8
COMPARE_CODE = 64

# the cell's square-law departure is fitted over the states' swing under the tone, about 1.7 half steps
SHAPE_SPAN = 0.2
OUTPUT_SPAN = 0.15
# the stages' curves are fitted over vin's swing about vmid with a DC offset of 50 mV either way
STAGE_SPAN = 0.1

# windows of benches/model_comparator.sp (s)
COMPARATOR_RAMP = (2.5e-6, 14.5e-6)
COMPARATOR_DELAY_RISE = (15.9e-6, 16.6e-6)
COMPARATOR_DELAY_FALL = (16.65e-6, 17.4e-6)

TONE_PERIOD = 1e-6

# benches/model_tone.sp: its codes, the first rising tone edge, and the tone periods read after the filter
# has settled
TONE_CODES = [24, 32, 40]
TONE_FIRST_EDGE = 0.25e-6
TONE_READ_PERIODS = [2]

MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)\s*$", re.I | re.M)
MISMATCH_SEED = 7


def rows(path, values):
    """Rows written by wrdata with appendwrite: a scale column before every value."""
    return read_columns(path, 2 * values)[:, 1::2]


def complex_rows(path, vectors):
    """AC rows: frequency, then real and imaginary part, for every vector."""
    data = read_columns(path, 3 * vectors)
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def channel_points(folder):
    data = rows(os.path.join(folder, "model_i0.txt"), 7)
    if len(data) != 2 * len(CHANNEL_CODES):
        raise MeasureError(f"model_i0.txt: expected {2 * len(CHANNEL_CODES)} operating points, got {len(data)}")
    return data


def rest_level(folder):
    """v2 at rest at the code nearest the middle of the loop's range, done high."""
    data = channel_points(folder)
    return float(data[len(CHANNEL_CODES) + CHANNEL_CODES.index(REST_CODE), 4])


def extraction_f0(folder):
    """f0 of the channel on the extracted core at EXTRACTION_CODES, done high."""
    data = read_columns(os.path.join(folder, "model_ac_codes.txt"), 3)
    if len(data) % len(EXTRACTION_CODES):
        raise MeasureError(f"model_ac_codes.txt: {len(data)} rows do not split into {len(EXTRACTION_CODES)} sweeps")
    result = []
    for block in np.split(data, len(EXTRACTION_CODES)):
        f0 = ac_figures(block[:, 0], block[:, 1] + 1j * block[:, 2])["f0"]
        if f0 is None or not math.isfinite(f0):
            raise MeasureError("model_ac_codes.txt: a sweep has no 90 degree lag")
        result.append(f0)
    return np.array(result)


def output_current_shape(level, current, state, span):
    """Cubic of the output current against the level, less its value at the state level, within span."""
    dv = level - state
    inside = np.abs(dv) <= span
    if np.count_nonzero(inside) < 6:
        raise MeasureError("the output current's sweep has too few points about the state level")
    rest = np.interp(state, level, current)
    basis = np.stack([dv[inside], dv[inside] ** 2, dv[inside] ** 3], axis=1)
    solution, *_ = np.linalg.lstsq(basis, current[inside] - rest, rcond=None)
    return [float(value) for value in solution]


def tone_levels(folder):
    """vout against its own mean over the period at the strobes a quarter period after the rising and the
    falling edges of the tone, averaged over the periods read: one row for each of TONE_CODES."""
    data = read_columns(os.path.join(folder, "model_tone.txt"), 4)
    runs = np.split(data, np.nonzero(np.diff(data[:, 0]) < 0)[0] + 1)
    if len(runs) != len(TONE_CODES):
        raise MeasureError(f"model_tone.txt: expected {len(TONE_CODES)} transients, got {len(runs)}")
    result = []
    for run in runs:
        time, vout = run[:, 0], run[:, 1]
        levels = []
        for period in TONE_READ_PERIODS:
            start = TONE_FIRST_EDGE + period * TONE_PERIOD
            if time[-1] < start + 0.999 * TONE_PERIOD:
                raise MeasureError("model_tone.txt ends before the periods read")
            grid = np.linspace(start, start + TONE_PERIOD, 2001)[:-1]
            mean = np.mean(np.interp(grid, time, vout))
            strobes = start + np.array([0.25, 0.75]) * TONE_PERIOD
            levels.append(np.interp(strobes, time, vout) - mean)
        result.append(np.mean(levels, axis=0))
    return np.array(result)


def tone_residue(params, levels):
    """The transistors' strobe levels less the model's linear ones at TONE_CODES, done low, in mV."""
    channel = channel_from(params)
    tone = channel.tone
    residues = []
    for code, level in zip(TONE_CODES, levels):
        gains = channel.response(code, tone.frequencies(), done=False)
        linear = steady_state(tone, gains, [tone.period_s / 4, 3 * tone.period_s / 4])
        residues.append(1e3 * (level - linear))
    residues = np.array(residues)
    params["tone"].update(residue_codes=list(TONE_CODES), residue_rising_mv=[float(value) for value in residues[:, 0]],
                          residue_falling_mv=[float(value) for value in residues[:, 1]])


def stage_shape(x, y, centre, span):
    """Second- and third-order terms of a stage's DC curve about centre, each over the linear term."""
    inside = np.abs(x - centre) <= span
    if np.count_nonzero(inside) < 6:
        raise MeasureError("a stage's DC sweep has too few points about its centre")
    cubic, square, linear, _ = np.polyfit(x[inside] - centre, y[inside], 3)
    if linear <= 0:
        raise MeasureError("a stage's DC curve does not rise")
    return [float(square / linear), float(cubic / linear)]


def extraction_scale(params, f0_ac):
    """gm scale at each code of EXTRACTION_CODES that brings the schematic cells' f0 to the extracted core's."""
    channel = channel_from(params)
    i0_points = [float(channel.dac.i0(code)) for code in EXTRACTION_CODES]
    scale = np.ones(len(EXTRACTION_CODES))
    params["geomean"]["extraction_i0_ua"] = i0_points
    for _ in range(EXTRACTION_PASSES):
        params["geomean"]["extraction_scale"] = [float(value) for value in scale]
        channel = channel_from(params)
        f0 = np.array([channel.f0_hz(code) for code in EXTRACTION_CODES])
        if not np.all(np.isfinite(f0)):
            raise MeasureError("the model has no f0 at a code of the extraction's fit")
        scale = scale * f0_ac / f0
    params["geomean"]["extraction_scale"] = [float(value) for value in scale]


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch sections in place of the nominal ones and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    text, count = MISMATCH_SECTIONS.subn(lambda match: match.group(1) + match.group(2) + "_mismatch", text)
    if count == 0 or "mos_" not in text:
        raise MeasureError(f"{header}: no MOS corner section to turn into its mismatch section")
    text, seeds = re.subn(r"seed=\d+", f"seed={MISMATCH_SEED}", text)
    if seeds == 0:
        text += f".option seed={MISMATCH_SEED}\n"
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def comparator_figures(folder):
    signals = ["vdd", "inp", "inm", "strobe", "outp", "ap", "am"]
    time, waves = read_wave(os.path.join(folder, "model_cmp.txt"), len(signals))
    wave = dict(zip(signals, waves))
    vdd = float(np.median(wave["vdd"]))
    ramp = (time >= COMPARATOR_RAMP[0]) & (time <= COMPARATOR_RAMP[1])
    threshold = post.ramp_offset(time[ramp], wave["inp"][ramp], wave["inm"][ramp], wave["strobe"][ramp],
                                 wave["outp"][ramp], vdd)
    difference = wave["inp"] - wave["inm"]
    preamp = wave["am"] - wave["ap"]
    rise = post.crossing_lag(time, difference, preamp, True, *COMPARATOR_DELAY_RISE)
    fall = post.crossing_lag(time, difference, preamp, False, *COMPARATOR_DELAY_FALL)
    return threshold, (rise + fall) / 2


def preamp_offsets(folder):
    """Input-referred offset of each preamplifier copy: inp at which its outputs cross, against inm."""
    data = read_columns(os.path.join(folder, "model_mm_pre.txt"), 2 * (1 + 2 * MISMATCH_COPIES))[:, 1::2]
    inp = data[:, 0]
    inm = 0.5 * (inp[0] + inp[-1])
    offsets = []
    for index in range(MISMATCH_COPIES):
        difference = data[:, 2 + 2 * index] - data[:, 1 + 2 * index]
        crossing = np.nonzero((difference[:-1] < 0) != (difference[1:] < 0))[0]
        if len(crossing) != 1:
            raise MeasureError(f"model_mm_pre.txt: preamplifier {index} does not cross once in the sweep")
        at = crossing[0]
        x0, x1 = inp[at], inp[at + 1]
        y0, y1 = difference[at], difference[at + 1]
        offsets.append(x0 - y0 * (x1 - x0) / (y1 - y0) - inm)
    return np.array(offsets)


def fit(folder, corner_name):
    """Every parameter of the model from the block runs in the folder."""
    # DAC: I0 into the core at four codes, done low and high
    data = channel_points(folder)
    count = len(CHANNEL_CODES)
    i0_low = 1e6 * 0.5 * (data[:count, 0] + data[:count, 1])
    i0_high = 1e6 * 0.5 * (data[count:, 0] + data[count:, 1])
    dac = fitting.dac_tables(CHANNEL_CODES, i0_low, i0_high)
    taps = read_op(os.path.join(folder, "model_taps.txt"), 5)
    tap_hi, tap_mid, tap_lo, vmid, vdd = taps
    half_step = (tap_hi - tap_lo) / 2

    # cell: operating points and AC at six codes
    cell_op = rows(os.path.join(folder, "model_gm_op.txt"), 9)
    if len(cell_op) != len(CELL_CODES):
        raise MeasureError(f"model_gm_op.txt: expected {len(CELL_CODES)} operating points, got {len(cell_op)}")
    freq, (iout, u, vin, vout, v2, mean, ibranch, iv2, ip) = complex_rows(os.path.join(folder, "model_gm_ac.txt"), 9)
    if len(freq) != len(CELL_CODES) * CELL_FREQUENCIES:
        raise MeasureError(f"model_gm_ac.txt: expected {len(CELL_CODES) * CELL_FREQUENCIES} rows, got {len(freq)}")
    shape = (len(CELL_CODES), CELL_FREQUENCIES)
    freq = freq.reshape(shape)[0]
    gm_rows = (-iout / u).reshape(shape)
    cells = fitting.cell_responses(freq, gm_rows)
    i0_cells = 1e6 * cell_op[:, 0]
    order = np.argsort(i0_cells)
    rest = CELL_CODES.index(REST_CODE)
    input_stage = fit_rational(freq, (u / vin).reshape(shape)[rest])
    output_stage = fit_rational(freq, (vout / v2).reshape(shape)[rest])
    averager = fit_rational(freq, (mean / vout).reshape(shape)[rest])
    c_f, r_lead = fitting.branch(freq, -ibranch.reshape(shape)[rest])
    low_band = freq <= 2e6
    g_load, c_load = fitting.node(freq[low_band], (-iv2 / v2).reshape(shape)[rest][low_band])
    g_p, c_p = fitting.node(freq[low_band], (ip / u).reshape(shape)[rest][low_band])

    # the cell's N input against its P input, its output admittance, and the state level
    n_freq, (i_n, v_n, i_nsrc) = complex_rows(os.path.join(folder, "model_cell_n.txt"), 3)
    if len(n_freq) != CELL_FREQUENCIES or np.any(n_freq != freq):
        raise MeasureError("model_cell_n.txt: frequencies differ from the cell's own AC")
    n_over_p = fit_rational(freq, (i_n / v_n) / gm_rows[rest])
    g_n, c_n = fitting.node(freq[low_band], (-i_nsrc / v_n)[low_band])
    y_freq, (y_out,) = complex_rows(os.path.join(folder, "model_cell_y.txt"), 1)
    g_node, c_node = fitting.node(y_freq[y_freq <= 2e6], y_out[y_freq <= 2e6])
    u_rest, vn_rest = cell_op[rest, 3], cell_op[rest, 4]
    gm_rest = cells[rest].gain
    cell_offset = u_rest - vn_rest + cell_op[rest, 1] / gm_rest
    mean_offset = float(np.mean(cell_op[:, 6] - cell_op[:, 5]))

    # the cell over the state's swing
    sweep = read_columns(os.path.join(folder, "model_gm_dc.txt"), 6)
    current, u_sweep, vn_sweep = -sweep[:, 1], sweep[:, 3], sweep[:, 5]
    k2, k3, _ = fitting.square_law_shape(u_sweep - vn_sweep, current - np.interp(0.0, u_sweep - vn_sweep, current),
                                         SHAPE_SPAN)

    # the stages' DC curves
    vin_sweep = sweep[:, 0]
    input_shape = stage_shape(vin_sweep, u_sweep, vmid, STAGE_SPAN)
    stage = read_columns(os.path.join(folder, "model_out_dc.txt"), 2)
    output_stage_shape = stage_shape(stage[:, 0], stage[:, 1], vn_rest, STAGE_SPAN)

    # cell 2's output current with all its pins at one level
    sweep = read_columns(os.path.join(folder, "model_cell_e.txt"), 2)
    output_current = output_current_shape(sweep[:, 0], -sweep[:, 1], vn_rest, OUTPUT_SPAN)

    # comparator
    threshold, delay = comparator_figures(folder)

    # random draws
    draws = read_op(os.path.join(folder, "model_mm_op.txt"), 1 + 5 * MISMATCH_COPIES)
    average_in = draws[0]
    copies = np.array(draws[1:]).reshape(MISMATCH_COPIES, 5)
    ratio = copies[:, 0] / copies[:, 1] - 1
    units = dac["base_units"] + dac["correction_units"] + 2 * REST_CODE
    _, ratio_sigma = fitting.spread(ratio, "DAC output ratio")
    cell_draws = np.concatenate([copies[:, 2], copies[:, 3]]) / gm_rest
    _, cell_sigma = fitting.spread(cell_draws, "cell offsets")
    _, mean_sigma = fitting.spread(copies[:, 4] - average_in, "averager offsets")
    _, comparator_sigma = fitting.spread(preamp_offsets(folder), "preamplifier offsets")

    params = {
        "corner": corner_name,
        "vdd": float(vdd),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "dac": dict(dac, sigma_unit=float(ratio_sigma * math.sqrt(units / 2))),
        "geomean": {
            "i0_ua": [float(i0_cells[index]) for index in order],
            "gm_us": [1e6 * cells[index].gain for index in order],
            "zero_ns": [1e9 * cells[index].zero for index in order],
            "lag_ns": [1e9 * cells[index].lag for index in order],
            "lag2_ns2": [1e18 * cells[index].lag2 for index in order],
            "n_over_p": rational_entry(n_over_p),
            "shape": [float(k2), float(k3)],
            "output_current_ua": [1e6 * value for value in output_current],
            "state_v": float(vn_rest),
            "offset_mv": 1e3 * float(cell_offset),
            "sigma_mv": 1e3 * cell_sigma,
        },
        "biquad": {
            "c_f": c_f, "r_lead_ohm": r_lead, "c_node_f": c_node, "g_node_us": 1e6 * g_node,
            "load1_us": 1e6 * g_p, "load1_f": c_p,
            "load2_us": 1e6 * (g_load + 2 * g_n), "load2_f": c_load + 2 * c_n,
            "input": rational_entry(input_stage), "output": rational_entry(output_stage),
            "input_shape": input_shape, "output_shape": output_stage_shape,
        },
        "tone": {"half_step_v": float(half_step), "period_s": TONE_PERIOD, "vmid_v": float(vmid),
                 "tap_mid_v": float(tap_mid)},
        "comparator": {"offset_mv": -1e3 * threshold, "sigma_mv": 1e3 * comparator_sigma, "delay_ns": 1e9 * delay},
        "averager": {"response": rational_entry(averager), "offset_mv": 1e3 * mean_offset, "sigma_mv": 1e3 * mean_sigma,
                     "ripple_mv": 0.0},
        "noise": {"uvrms": 0.0},
    }

    # the extraction's move of f0, then the model's own tables, its calibrated code, and the mean's ripple at
    # that code's strobe
    extraction_scale(params, extraction_f0(folder))
    tone_residue(params, tone_levels(folder))
    channel = channel_from(params)
    params["biquad"]["f0_hz"] = [channel.f0_hz(code) for code in range(CODES)]
    params["biquad"]["q"] = [channel.q(code) for code in range(CODES)]
    code, f0_cal = model.loop.calibrate(channel)
    tone = channel.tone
    freqs = tone.frequencies()
    gains = channel.response(code, freqs, done=False) * channel.averager.response(2j * np.pi * freqs)
    params["averager"]["ripple_mv"] = 1e3 * float(steady_state(tone, gains, [tone.period_s / 4])[0])
    params["loop"] = {"code": int(code), "f0_hz": float(f0_cal)}
    return params


def report(folder, params):
    """params.json with the model's error budget of calibrated f0, then the model against the transistors
    at code 64 and the model's own figures."""
    path = os.path.join(folder, "params.json")
    terms = budget(channel_from(params))
    params["budget"] = dict(dataclasses.asdict(terms), systematic_pct=terms.systematic_pct)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
    channel = model.load(path)
    f0_ac = ac_figures(*read_ac(os.path.join(folder, "model_ac_64.txt")))["f0"]
    f0_model = channel.f0_hz(COMPARE_CODE)
    error = 100.0 * (f0_model - f0_ac) / f0_ac
    figure("f0_model_mhz", f0_model / 1e6)
    figure("f0_ac_mhz", f0_ac / 1e6)
    figure("f0_error_signed_pct", error)
    # the row holds a lone max, so it is given the size of the error, which holds it to +-3 %
    figure("f0_error_pct", abs(error))
    figure("q_model", channel.q(COMPARE_CODE))
    figure("code_model", params["loop"]["code"])
    figure("f0_cal_model_mhz", params["loop"]["f0_hz"] / 1e6)
    # THD at the code nearest 1 MHz, as the thd bench picks it
    nearest = int(np.argmin(np.abs(np.array(params["biquad"]["f0_hz"]) - 1e6)))
    figure("thd_code_model", nearest)
    figure("thd_model_pct", channel_thd_pct(channel, nearest))
    figure("gm_us_code64", channel.geomean.gm(channel.dac.i0(COMPARE_CODE)) * 1e6)
    figure("c_pf", channel.biquad.c_f * 1e12)
    figure("ilsb_ua", params["dac"]["lsb_ua"])
    figure("half_step_mv", 1e3 * channel.tone.half_step_v)
    figure("comparator_offset_mv", channel.comparator.offset_mv)
    figure("comparator_sigma_mv", channel.comparator.sigma_mv)
    figure("comparator_delay_ns", channel.comparator.delay_ns)
    figure("cell_sigma_mv", channel.geomean.sigma_mv)
    figure("ripple_mv", channel.averager.ripple_mv)
    figure("noise_model_uvrms", channel.noise.uvrms)
    for name, value in params["budget"].items():
        if name.endswith("_pct"):
            figure(f"budget_{name}", value)
