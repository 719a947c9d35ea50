import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model
import model_fit
from measure import MeasureError
from model import fit
from model.fit import FitError
from model.response import Rational, fit_rational

CASES = os.path.join(ROOT, "tests", "cases", "model")
ROUGH = os.path.join(CASES, "params_rough.json")


# block fits

def read_cell_case():
    rows = np.loadtxt(os.path.join(CASES, "cell_ac.txt"), comments="*")
    return rows[:, 0], [rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]]


def test_cell_fit_recovers_gm_and_lags_of_the_synthetic_case():
    freq, gm_rows = read_cell_case()
    low, high = fit.cell_responses(freq, gm_rows)
    assert low.gain == pytest.approx(12e-6, rel=1e-6)
    assert low.zero == pytest.approx(10e-9, rel=1e-4)
    assert low.lag == pytest.approx(20e-9, rel=1e-4)
    assert low.lag2 == pytest.approx(300e-18, rel=1e-4)
    assert high.gain == pytest.approx(24e-6, rel=1e-6)
    assert high.lag == pytest.approx(15e-9, rel=1e-4)


def test_rational_fit_tells_a_lead_from_a_lag():
    freq = np.geomspace(1e3, 1e7, 21)
    s = 2j * math.pi * freq
    for zero in (30e-9, -30e-9):
        fitted = fit_rational(freq, Rational(0.98, zero, 10e-9, 100e-18)(s))
        assert fitted.zero == pytest.approx(zero, rel=1e-4)
        assert fitted.gain == pytest.approx(0.98, rel=1e-6)


def test_cell_fit_refuses_a_negative_gm_and_a_short_row():
    freq, gm_rows = read_cell_case()
    with pytest.raises(FitError, match="not positive"):
        fit.cell_responses(freq, [-gm_rows[0]])
    with pytest.raises(FitError, match="does not match"):
        fit.cell_responses(freq, [gm_rows[0][:-1]])


def test_dac_tables_recover_unit_correction_and_rounding():
    unit = 0.0625
    codes = [0, 32, 64, 127]
    low = [(15 + 2 * code) * unit for code in codes]
    high = [(14 + 2 * code) * unit for code in codes]
    tables = fit.dac_tables(codes, low, high)
    assert tables["unit_ua"] == pytest.approx(unit)
    assert tables["correction_units"] == pytest.approx(2.0)
    assert tables["done_step_lsb"] == pytest.approx(-0.5)
    assert tables["i0_ua"][64] == pytest.approx(142 * unit)
    assert tables["i0_cal_ua"][0] == pytest.approx(15 * unit)
    # low and high swapped turns the step at done round
    swapped = fit.dac_tables(codes, high, low)
    assert swapped["done_step_lsb"] == pytest.approx(0.5)


def test_dac_tables_refuse_garbled_points():
    with pytest.raises(FitError, match="not finite"):
        fit.dac_tables([0, 32, 64], [1.0, float("nan"), 9.0], [1.0, 5.0, 9.0])
    with pytest.raises(FitError, match="expected 3"):
        fit.dac_tables([0, 32, 64], [1.0, 5.0], [1.0, 5.0, 9.0])
    with pytest.raises(FitError, match="not a number"):
        fit.dac_tables([0, 32, 64], ["a", 5.0, 9.0], [1.0, 5.0, 9.0])
    with pytest.raises(FitError, match="does not rise"):
        fit.dac_tables([0, 32, 64], [9.0, 5.0, 1.0], [9.0, 5.0, 1.0])


def test_square_law_shape_recovers_its_terms_and_refuses_a_falling_curve():
    dv = np.linspace(-0.3, 0.3, 121)
    current = 14e-6 * dv * (1 + 0.4 * dv - 0.8 * dv * dv)
    k2, k3, gm = fit.square_law_shape(dv, current, 0.2)
    assert (k2, k3, gm) == pytest.approx((0.4, -0.8, 14e-6), rel=1e-6)
    with pytest.raises(FitError, match="does not rise"):
        fit.square_law_shape(dv, -current, 0.2)
    with pytest.raises(FitError, match="does not cover"):
        fit.square_law_shape(dv[:50], current[:50], 0.2)


def test_branch_and_node_fits():
    freq = np.array([1e5, 1e6, 3e6])
    s = 2j * math.pi * freq
    admittance = s * 2e-12 / (1 + s * 8400 * 2e-12)
    assert fit.branch(freq, admittance) == pytest.approx((2e-12, 8400), rel=1e-9)
    assert fit.node(freq, 0.2e-6 + s * 48e-15) == pytest.approx((0.2e-6, 48e-15), rel=1e-9)
    with pytest.raises(FitError, match="not capacitive"):
        fit.branch(freq, -admittance)


def test_spread_needs_its_draws():
    mean, sigma = fit.spread([1.0, 2.0, 3.0, 4.0], "draws")
    assert (mean, sigma) == pytest.approx((2.5, math.sqrt(5 / 3)))
    with pytest.raises(FitError, match="needs 4"):
        fit.spread([1.0, 2.0], "draws")


# the bench's readers

def test_mismatch_header_selects_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=1 method=gear\n")
    text = open(model_fit.mismatch_header(str(header), str(tmp_path))).read()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text
    assert "dio_ss\n" in text and "seed=7" in text
    header.write_text("* nothing\n.temp 27\n")
    with pytest.raises(MeasureError, match="no MOS corner section"):
        model_fit.mismatch_header(str(header), str(tmp_path))


def test_preamp_offsets_read_known_crossings_with_their_sign(tmp_path, monkeypatch):
    monkeypatch.setattr(model_fit, "MISMATCH_COPIES", 2)
    inp = np.linspace(0.595, 0.605, 21)
    # copy 0 crosses 1 mV above inm, copy 1 crosses 2 mV below
    columns = [inp]
    for offset in (1e-3, -2e-3):
        ap = 0.8 - 3 * (inp - 0.6 - offset)
        am = 0.8 + 3 * (inp - 0.6 - offset)
        columns += [ap, am]
    with open(tmp_path / "model_mm_pre.txt", "w") as handle:
        for row in range(len(inp)):
            handle.write(" ".join(f"{inp[row]:.10e} {column[row]:.10e}" for column in columns) + "\n")
    assert model_fit.preamp_offsets(str(tmp_path)) == pytest.approx([1e-3, -2e-3], abs=1e-9)


def test_a_missing_or_garbled_block_run_fails_plainly(tmp_path):
    with pytest.raises(MeasureError, match="model_i0.txt: no such file"):
        model_fit.fit(str(tmp_path), "typ")
    (tmp_path / "model_i0.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(MeasureError, match="expected 14 finite numbers"):
        model_fit.rest_level(str(tmp_path))


# the model

def ideal_channel():
    channel = model.load(ROUGH)
    biquad = channel.biquad
    cells = tuple(Rational(response.gain) for response in channel.geomean.responses)
    import dataclasses
    return dataclasses.replace(
        channel,
        cell_offset_v=(0.0, 0.0),
        geomean=dataclasses.replace(channel.geomean, responses=cells, shape=(0.0, 0.0)),
        biquad=dataclasses.replace(biquad, r_lead_ohm=0.0, c_node_f=0.0, g_node_s=0.0, load1_f=0.0, load2_f=0.0,
                                   input_stage=Rational(1.0), output_stage=Rational(1.0)))


def test_ideal_biquad_has_f0_of_gm_over_c_and_q_of_one():
    channel = ideal_channel()
    gm = channel.geomean.gm(channel.dac.i0(64))
    assert channel.f0_hz(64) == pytest.approx(gm / (2 * math.pi * channel.biquad.c_f), rel=1e-4)
    assert channel.q(64) == pytest.approx(1.0, rel=1e-3)


def test_transient_settles_to_the_input_step_with_unity_gain():
    channel = ideal_channel()
    mid = channel.vdd / 2
    time = np.linspace(0, 20e-6, 2001)
    vin = np.where(time > 1e-6, mid + 0.05, mid)
    vout = channel.transient(64, time, vin)
    assert vout[0] == pytest.approx(mid, abs=1e-6)
    assert vout[-1] == pytest.approx(mid + 0.05, abs=1e-4)
    # a Q = 1 step overshoots by exp(-pi / sqrt(3)), 16 %
    assert (vout.max() - mid) / 0.05 == pytest.approx(1.163, abs=0.01)
    with pytest.raises(ValueError):
        channel.transient(64, time[::-1], vin)


def test_search_lands_where_a_scan_of_the_votes_turns():
    channel = ideal_channel()
    code, f0 = model.loop.calibrate(channel)
    # the votes clear every code above the one found and keep it
    assert model.loop.votes(channel, code) < 3
    assert model.loop.votes(channel, code + 1) >= 3
    assert f0 == pytest.approx(channel.f0_hz(code))


def test_comparator_offset_moves_the_code_by_its_sign():
    import dataclasses
    channel = ideal_channel()
    code, _ = model.loop.calibrate(channel)
    # a positive offset raises the comparator's output, so more clear votes after rising edges
    # and fewer after falling ones: a tie, which keeps bits and raises the code
    high = dataclasses.replace(channel, comparator=dataclasses.replace(channel.comparator, offset_mv=200.0))
    assert model.loop.calibrate(high)[0] == 127
    assert code < 127


def test_mismatch_draws_are_fixed_by_the_seed_and_move_the_code():
    channel = model.load(ROUGH)
    first = [model.loop.calibrate(model.mismatch.draw(channel, np.random.default_rng(5)))[0] for _ in range(3)]
    assert len(set(first)) == 1
    codes = {model.loop.calibrate(model.mismatch.draw(channel, np.random.default_rng(seed)))[0] for seed in range(20)}
    assert len(codes) > 1


def test_load_refuses_missing_and_garbled_params(tmp_path):
    with pytest.raises(model.ParamsError, match="no such file"):
        model.load(str(tmp_path / "params.json"))
    (tmp_path / "params.json").write_text("{not json")
    with pytest.raises(model.ParamsError, match="not JSON"):
        model.load(str(tmp_path / "params.json"))
    params = json.load(open(ROUGH))
    del params["comparator"]["offset_mv"]
    (tmp_path / "params.json").write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="no comparator.offset_mv"):
        model.load(str(tmp_path / "params.json"))
    params = json.load(open(ROUGH))
    params["dac"]["i0_ua"] = params["dac"]["i0_ua"][:100]
    (tmp_path / "params.json").write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="has 100 values, expected 128"):
        model.load(str(tmp_path / "params.json"))
    params = json.load(open(ROUGH))
    params["tone"]["half_step_v"] = 0
    (tmp_path / "params.json").write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="must be positive"):
        model.load(str(tmp_path / "params.json"))


def test_budget_of_an_ideal_biquad_matches_the_known_terms():
    import dataclasses
    from model.budget import budget
    channel = ideal_channel()
    channel = dataclasses.replace(
        channel, comparator=dataclasses.replace(channel.comparator, delay_ns=1.0, offset_mv=0.0),
        averager=dataclasses.replace(channel.averager, offset_mv=0.0))
    terms = budget(channel)
    # square-wave harmonics at the strobe, -S / (2 Q^2) with S = 0.031, and 1 ns of lag is 0.32 %
    assert terms.harmonics_pct == pytest.approx(-1.5, abs=0.05)
    assert terms.delay_pct == pytest.approx(0.32, abs=0.03)
    assert abs(terms.large_signal_pct) < 0.01
    assert terms.random_p95_pct > terms.random_mean_pct > 0
    assert terms.slope_mv_per_pct > 0


def test_dac_draws_have_the_spread_of_their_units():
    import dataclasses
    from model.dac import draw_errors
    dac = dataclasses.replace(model.load(ROUGH).dac, sigma_unit=0.01, unit_ua=0.0625, correction_units=2)
    rng = np.random.default_rng(11)
    draws = np.array([draw_errors(dac, rng)[0] for _ in range(4000)])
    # done high at code 127: 13 base, 254 bit and 1 rounding units; done low at code 0: 13 base and 2 correction
    assert np.std(draws[:, 1, 127]) == pytest.approx(0.01 * 0.0625 * math.sqrt(268), rel=0.05)
    assert np.std(draws[:, 0, 0]) == pytest.approx(0.01 * 0.0625 * math.sqrt(15), rel=0.05)


def test_a_negative_correction_is_drawn_after_done():
    import dataclasses
    from model.dac import draw_errors
    rough = model.load(ROUGH).dac
    taken = dataclasses.replace(rough, sigma_unit=0.01, unit_ua=0.0625, correction_units=2)
    added = dataclasses.replace(taken, correction_units=-2)
    low_taken, high_taken = draw_errors(taken, np.random.default_rng(5))[0]
    low_added, high_added = draw_errors(added, np.random.default_rng(5))[0]
    # the same two correction units, before done in one case and after it in the other
    correction = low_taken - low_added
    assert correction == pytest.approx(np.full_like(correction, correction[0])) and abs(correction[0]) > 1e-6
    assert high_added - high_taken == pytest.approx(correction)


# terms carried from the transistors

def write_rows(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def tone_wave(offset, lag, step):
    time = np.arange(0.0, 3.25e-6, 1e-9)
    phase = ((time - model_fit.TONE_FIRST_EDGE) % 1e-6) / 1e-6
    return time, 0.6 + offset + 0.1 * np.sin(2 * np.pi * (phase - lag)) + step * (phase > 0.5)


def test_tone_levels_read_both_strobes_against_the_period_mean(tmp_path):
    # sines that lag the tone by a little under and a little over 90 degrees, on an offset, with a step
    # that makes the two strobes unequal
    rows = []
    for offset, lag, step in ((3e-3, 0.22, 1e-3), (-2e-3, 0.27, 0.0), (0.0, 0.25, 0.0)):
        time, vout = tone_wave(offset, lag, step)
        rows.append(np.stack([time, vout, time, vout], axis=1))
    write_rows(tmp_path / "model_tone.txt", np.concatenate(rows).T)
    (rising, falling), (late_rising, late_falling), centre = model_fit.tone_levels(str(tmp_path))
    assert centre == pytest.approx([0.0, 0.0], abs=2e-5)
    assert rising == pytest.approx(0.1 * math.sin(2 * math.pi * 0.03) - 0.5e-3, abs=2e-5)
    assert falling == pytest.approx(-0.1 * math.sin(2 * math.pi * 0.03) + 0.5e-3, abs=2e-5)
    assert late_rising == pytest.approx(-0.1 * math.sin(2 * math.pi * 0.02), abs=2e-5)
    assert late_falling == pytest.approx(0.1 * math.sin(2 * math.pi * 0.02), abs=2e-5)


def test_tone_levels_refuse_a_short_or_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_fit.tone_levels(str(tmp_path))
    time, vout = tone_wave(0.0, 0.25, 0.0)
    write_rows(tmp_path / "model_tone.txt", [time, vout, time, vout])
    with pytest.raises(MeasureError, match="expected 3 transients, got 1"):
        model_fit.tone_levels(str(tmp_path))
    short = time < 3e-6
    columns = [np.concatenate([time, time, time[short]]), np.concatenate([vout, vout, vout[short]])]
    write_rows(tmp_path / "model_tone.txt", columns + columns)
    with pytest.raises(MeasureError, match="ends before"):
        model_fit.tone_levels(str(tmp_path))


def test_tone_residue_is_the_transistors_less_the_model():
    params = json.load(open(ROUGH))
    channel = model.load(ROUGH)
    tone = channel.tone
    levels = []
    for code, residue in zip(model_fit.TONE_CODES, ([-5e-3, 2e-3], [-4e-3, 2e-3], [-1e-3, 3e-3])):
        gains = channel.response(code, tone.frequencies(), done=False)
        levels.append(model.tone.steady_state(tone, gains, [tone.period_s / 4, 3 * tone.period_s / 4]) + residue)
    model_fit.tone_residue(params, np.array(levels))
    assert params["tone"]["residue_rising_mv"] == pytest.approx([-5.0, -4.0, -1.0], abs=1e-6)
    assert params["tone"]["residue_falling_mv"] == pytest.approx([2.0, 2.0, 3.0], abs=1e-6)
    scaled = model.params.channel_from(params)
    assert scaled.tone.residue(36) == pytest.approx((-2.5e-3, 2.5e-3))
    assert scaled.tone.residue(0) == pytest.approx((-5e-3, 2e-3))


def test_a_negative_residue_raises_the_code():
    import dataclasses
    channel = ideal_channel()
    code, _ = model.loop.calibrate(channel)
    def moved(rising, falling):
        tone = dataclasses.replace(channel.tone, residue_codes=(0.0, 127.0), residue_rising_v=(rising, rising),
                                   residue_falling_v=(falling, falling))
        return dataclasses.replace(channel, tone=tone)

    lower, higher = moved(-6e-3, 6e-3), moved(6e-3, -6e-3)
    assert model.loop.calibrate(lower)[0] > code > model.loop.calibrate(higher)[0]


def test_output_current_and_stage_shapes_recover_their_terms():
    level = np.linspace(0.3, 0.75, 46)
    dv = level - 0.52
    current = -2e-9 + dv * (-1e-7 + dv * (-1e-6 + dv * -5e-6))
    assert model_fit.output_current_shape(level, current, 0.52, 0.15) == pytest.approx([-1e-7, -1e-6, -5e-6],
                                                                                      rel=1e-6)
    vin = np.linspace(0.3, 0.9, 61)
    x = vin - 0.6
    u = 0.515 + 1.01 * x * (1 - 0.035 * x + 2 * x * x)
    assert model_fit.stage_shape(vin, u, 0.6, 0.1) == pytest.approx([-0.035, 2.0], rel=1e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        model_fit.stage_shape(vin, -u, 0.6, 0.1)
    with pytest.raises(MeasureError, match="too few points"):
        model_fit.output_current_shape(level, current, 1.2, 0.15)


def test_extraction_f0_splits_the_sweeps_and_refuses_a_short_file(tmp_path):
    freq = np.geomspace(1e5, 5e6, 69)
    s = 2j * np.pi * freq
    rows = []
    for f0 in (0.4e6, 1.0e6, 1.6e6):
        w = 2 * np.pi * f0
        response = w * w / (s * s + w * s + w * w)
        rows.append(np.stack([freq, response.real, response.imag], axis=1))
    data = np.concatenate(rows)
    write_rows(tmp_path / "model_ac_codes.txt", data.T)
    assert model_fit.extraction_f0(str(tmp_path)) == pytest.approx([0.4e6, 1.0e6, 1.6e6], rel=2e-3)
    write_rows(tmp_path / "model_ac_codes.txt", data[:-1].T)
    with pytest.raises(MeasureError, match="do not split"):
        model_fit.extraction_f0(str(tmp_path))


def test_extraction_scale_brings_the_model_to_the_transistors():
    params = json.load(open(ROUGH))
    channel = model.load(ROUGH)
    target = np.array([channel.f0_hz(code) for code in model_fit.EXTRACTION_CODES]) * np.array([1.02, 0.98, 1.01])
    model_fit.extraction_scale(params, target)
    scaled = model.params.channel_from(params)
    assert [scaled.f0_hz(code) for code in model_fit.EXTRACTION_CODES] == pytest.approx(target, rel=2e-4)
    assert params["geomean"]["extraction_scale"][0] > 1 > params["geomean"]["extraction_scale"][1]


def test_output_current_moves_the_transient_dc_by_its_sign():
    import dataclasses
    channel = ideal_channel()
    mid = channel.vdd / 2
    time = np.linspace(0, 20e-6, 401)
    vin = np.full_like(time, mid + 0.05)
    plain = channel.transient(64, time, vin)[-1]
    # a current out of the cell that grows with the level holds v1 and v2 above the input
    bent = dataclasses.replace(channel, geomean=dataclasses.replace(channel.geomean, output_current=(0.0, 4e-6, 0.0)))
    moved = bent.transient(64, time, vin)[-1]
    gm = channel.geomean.gm(channel.dac.i0(64))
    # at rest cell 1 balances gm (u - v2) + E(v1) = 0, so v2 = u + E / gm
    assert moved - plain == pytest.approx(4e-6 * 0.05 ** 2 / gm, rel=0.05)


def test_new_keys_load_and_refuse_garbled_values(tmp_path):
    params = json.load(open(ROUGH))
    params["geomean"].update(extraction_i0_ua=[1.0, 5.0, 17.0], extraction_scale=[1.0, 1.02, 0.99],
                             output_current_ua=[-0.1, -1.0, -5.0])
    params["biquad"].update(input_shape=[-0.03, 2.0], output_shape=[0.01, -1.0])
    params["tone"].update(residue_codes=[24, 40], residue_rising_mv=[-4.9, -3.0], residue_falling_mv=[4.8, 3.0])
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    channel = model.load(str(path))
    assert channel.geomean.scale(5.0) == pytest.approx(1.02)
    assert channel.tone.residue(24) == pytest.approx((-4.9e-3, 4.8e-3))
    assert channel.biquad.input_shape == pytest.approx((-0.03, 2.0))
    params["geomean"]["extraction_scale"] = [1.0, 1.02]
    path.write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="extraction_scale has 2 values"):
        model.load(str(path))
    params["geomean"]["extraction_scale"] = [1.0, -1.0, 1.0]
    path.write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="positive"):
        model.load(str(path))
    params["geomean"]["extraction_scale"] = [1.0, 1.0, 1.0]
    params["tone"]["residue_codes"] = [40, 24]
    path.write_text(json.dumps(params))
    with pytest.raises(model.ParamsError, match="residue_codes must rise"):
        model.load(str(path))


def test_thd_reads_a_known_second_and_third_harmonic():
    from model.distortion import thd_pct
    phase = 2 * np.pi * np.arange(1000) / 100
    wave = np.sin(phase) + 0.02 * np.sin(2 * phase + 0.3) + 0.01 * np.cos(3 * phase)
    assert thd_pct(wave, 10) == pytest.approx(100 * math.hypot(0.02, 0.01), rel=1e-6)
    assert thd_pct(np.sin(phase), 10) < 1e-9
    with pytest.raises(ValueError):
        thd_pct(wave[:20], 10)
    with pytest.raises(ValueError):
        thd_pct(np.full(1000, np.nan), 10)


def test_channel_thd_rises_with_the_output_current_bend():
    import dataclasses
    from model.distortion import channel_thd_pct
    channel = ideal_channel()
    straight = channel_thd_pct(channel, 64)
    bent = dataclasses.replace(channel, geomean=dataclasses.replace(channel.geomean, output_current=(0.0, -1e-6, 0.0)))
    assert straight < 0.01
    assert channel_thd_pct(bent, 64) > 10 * straight
