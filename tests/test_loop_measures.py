import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure
import post
from measure import MeasureError

VDD = 1.2


def write_wave(path, time, signals):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.10e}  {signal[index]:.10e} " for signal in signals) + "\n")


def figures_of(capsys):
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


# crossings and lags

def test_crossings_interpolate_and_keep_the_direction():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * math.pi * time / 2)
    rising = post.crossings(time, value, 0.0, True, 0.5, 4)
    falling = post.crossings(time, value, 0.0, False, 0, 4)
    assert rising == pytest.approx([2.0], abs=1e-6)
    assert falling == pytest.approx([1.0, 3.0], abs=1e-6)


def test_crossing_lag_reads_a_known_delay_and_its_sign():
    time = np.linspace(0, 200e-9, 4001)
    reference = (time - 100e-9) * 1e6
    delayed = (time - 100.4e-9) * 5e6
    assert post.crossing_lag(time, reference, delayed, True, 0, 200e-9) == pytest.approx(0.4e-9, abs=1e-12)
    assert post.crossing_lag(time, delayed, reference, True, 0, 200e-9) == pytest.approx(-0.4e-9, abs=1e-12)
    # a lag of 0.8 ns is read as twice that of 0.4 ns
    later = (time - 100.8e-9) * 5e6
    assert post.crossing_lag(time, reference, later, True, 0, 200e-9) == pytest.approx(0.8e-9, abs=1e-12)


def test_crossing_lag_refuses_the_wrong_direction():
    time = np.linspace(0, 200e-9, 401)
    reference = (time - 100e-9) * 1e6
    with pytest.raises(MeasureError):
        post.crossing_lag(time, reference, reference, False, 0, 200e-9)


# comparator offset from the strobed ramp

def ramp_record(offset, glitch_at=None, strobes=40, period=500e-9):
    time = np.arange(0, strobes * period, 1e-9)
    difference = (time / (strobes * period) - 0.5) * 8e-3
    strobe = np.where((time % period) < period / 2, VDD, 0.0)
    outp = np.zeros_like(time)
    for start in np.arange(0, strobes * period, period):
        decided = np.interp(start, time, difference) > offset
        outp[time >= start + 1e-9] = VDD if decided else 0.0
    if glitch_at is not None:
        outp[(time > glitch_at) & (time < glitch_at + 2e-9)] = VDD
    return time, difference, strobe, outp


def offset_of(time, difference, strobe, outp):
    return post.ramp_offset(time, 0.6 + difference, np.full_like(time, 0.6), strobe, outp, VDD)


@pytest.mark.parametrize("offset", [1.3e-3, -0.7e-3])
def test_ramp_offset_reads_the_flip_of_the_ramp(offset):
    time, difference, strobe, outp = ramp_record(offset)
    # the ramp steps 0.2 mV a strobe, so the reading is within half a step
    assert offset_of(time, difference, strobe, outp) == pytest.approx(offset, abs=0.11e-3)


def test_ramp_offset_ignores_a_glitch_that_does_not_hold():
    time, difference, strobe, outp = ramp_record(1.3e-3, glitch_at=5.03e-6)
    assert offset_of(time, difference, strobe, outp) == pytest.approx(1.3e-3, abs=0.11e-3)


def test_ramp_offset_refuses_a_ramp_that_never_flips():
    time, difference, strobe, outp = ramp_record(9e-3)
    with pytest.raises(MeasureError):
        offset_of(time, difference, strobe, outp)


def test_decision_time_from_the_strobe_edge():
    time = np.arange(0, 2e-6, 0.1e-9)
    strobe = np.where((time > 1.0e-6) & (time < 1.25e-6), VDD, 0.0)
    outp = np.where(time > 1.0007e-6, VDD, 0.0)
    assert post.decision_time(time, strobe, outp, VDD, 0.5e-6, rising=True) == pytest.approx(0.7e-9, abs=0.11e-9)
    with pytest.raises(MeasureError):
        post.decision_time(time, strobe, outp, VDD, 0.5e-6, rising=False)


def test_worst_shift_takes_the_largest_in_either_order():
    time = np.linspace(0, 10e-6, 10001)
    reference = np.zeros_like(time)
    moved = np.zeros_like(time)
    moved[(time > 2e-6) & (time < 2.01e-6)] = 0.3e-3
    moved[(time > 6e-6) & (time < 6.01e-6)] = -0.8e-3
    # a kick far from any strobe does not count
    moved[(time > 8e-6) & (time < 8.01e-6)] = 5e-3
    assert post.worst_shift(time, moved, reference, [2e-6, 6e-6], 2e-9, 20e-9) == pytest.approx(0.8e-3)
    assert post.worst_shift(time, moved, reference, [6e-6, 2e-6], 2e-9, 20e-9) == pytest.approx(0.8e-3)
    with pytest.raises(MeasureError):
        post.worst_shift(time, moved, reference, [], 2e-9, 20e-9)


def comparator_record(delay=0.4e-9, offset=0.5e-3):
    time = np.arange(0, 52.001e-6, 0.5e-9)
    inm = np.full_like(time, VDD / 2)
    inm_ref = inm.copy()
    period = 500e-9
    strobe = np.zeros_like(time)
    edges = 2.25e-6 + period * np.arange(85)
    for start in edges:
        strobe[(time >= start) & (time < start + period / 2)] = VDD
    difference = np.interp(time, [0, 2.5e-6, 42.5e-6, 42.6e-6, 43.5e-6, 43.501e-6, 44e-6, 44.001e-6, 46e-6],
                           [-4e-3, -4e-3, 4e-3, -1e-3, -1e-3, 1e-3, 1e-3, -1e-3, -1e-3])
    ramp_points = [46e-6, 46.5e-6, 47e-6, 47.2e-6, 48e-6, 48.2e-6, 49e-6, 52e-6]
    ramp_values = [-1e-3, -0.1, -0.1, 0.1, 0.1, -0.1, -0.1, -0.1]
    late = time >= 46e-6
    difference[late] = np.interp(time[late], ramp_points, ramp_values)
    outp = np.zeros_like(time)
    for start in edges:
        decided = np.interp(start, time, difference) > offset
        outp[time >= start + 0.6e-9] = VDD if decided else 0.0
    kick = np.zeros_like(time)
    kick[(time > edges[10]) & (time < edges[10] + 5e-9)] = 0.4e-3
    preamp = 5 * np.interp(time - delay, time, difference)
    ap = 0.9 - preamp / 2
    am = 0.9 + preamp / 2
    idd = np.where((time > 0.2e-6) & (time < 49.5e-6), 60e-6, 2e-9)
    return time, [np.full_like(time, VDD), VDD / 2 + difference, inm + kick, inm_ref, strobe, outp, ap, am, idd]


def test_comparator_figures_from_a_known_record(tmp_path, capsys):
    time, signals = comparator_record()
    write_wave(tmp_path / "cmp_wave.txt", time, signals)
    post.comparator(str(tmp_path))
    result = figures_of(capsys)
    assert result["offset_mv"] == pytest.approx(0.5, abs=0.11)
    assert result["preamp_delay_ns"] == pytest.approx(0.4, abs=0.05)
    assert result["mean_shift_mv"] == pytest.approx(0.4, abs=0.01)
    assert result["decision_ns"] == pytest.approx(0.6, abs=0.5)
    assert result["idd_on_ua"] == pytest.approx(60, rel=1e-3)
    assert result["idd_off_ua"] == pytest.approx(0.002, rel=1e-2)


def test_comparator_delay_doubles_with_the_record(tmp_path, capsys):
    time, signals = comparator_record(delay=0.8e-9)
    write_wave(tmp_path / "cmp_wave.txt", time, signals)
    post.comparator(str(tmp_path))
    assert figures_of(capsys)["preamp_delay_ns"] == pytest.approx(0.8, abs=0.05)


def test_comparator_refuses_swapped_preamp_outputs(tmp_path):
    time, signals = comparator_record()
    signals[6], signals[7] = signals[7], signals[6]
    write_wave(tmp_path / "cmp_wave.txt", time, signals)
    with pytest.raises(MeasureError):
        post.comparator(str(tmp_path))


def test_comparator_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasureError):
        post.comparator(str(tmp_path))
    (tmp_path / "cmp_wave.txt").write_text("0 1 0 x\n" * 5)
    with pytest.raises(MeasureError):
        post.comparator(str(tmp_path))


# DAC settling

def test_last_outside_reads_an_exponential_recovery():
    time = np.linspace(0, 10e-6, 100001)
    value = 1.0 - 0.03 * np.exp(-time / 1e-6)
    # 3 % decays to 0.5 % after ln(6) time constants
    assert measure.last_outside(time, value, 1.0, 0.005, 0, 10e-6) == pytest.approx(1e-6 * math.log(6), rel=1e-3)
    above = 1.0 + 0.03 * np.exp(-time / 2e-6)
    assert measure.last_outside(time, above, 1.0, 0.005, 0, 10e-6) == pytest.approx(2e-6 * math.log(6), rel=1e-3)


def test_last_outside_is_the_start_when_already_settled_and_fails_when_never():
    time = np.linspace(0, 1e-6, 101)
    assert measure.last_outside(time, np.ones_like(time), 1.0, 0.005, 0.2e-6, 1e-6) == 0.2e-6
    with pytest.raises(MeasureError):
        measure.last_outside(time, np.full_like(time, 1.1), 1.0, 0.005, 0, 1e-6)


def test_unit_beta_of_a_square_law_diode():
    beta = 40e-6
    vt = 0.4
    v_low = vt + math.sqrt(2e-6 / beta)
    v_high = vt + math.sqrt(8e-6 / beta)
    assert post.unit_beta(v_low, v_high) == pytest.approx(beta, rel=1e-9)
    with pytest.raises(MeasureError):
        post.unit_beta(v_high, v_low)


def dac_record(kick=0.0, recovery=1e-6, unit=62.5e-9, rejoin=0.3, rejoin_time=2e-6):
    time = np.arange(0, 50.001e-6, 2e-9)
    code = np.select([time < 3e-6, time < 6e-6, time < 9e-6], [0, 64, 127], 32)
    ia = unit * (13 + 2 * code + 2.0)
    done = np.where((time > 12e-6) & (time <= 26.5e-6), VDD, 0.0)
    after = (time > 12e-6) & (time <= 26.5e-6)
    # at done the rounding unit joins the output and two correction units leave it
    ia = ia + np.where(after, -unit, 0.0)
    ia = ia * (1 - np.where(after, kick * np.exp(-(time - 12e-6) / recovery), 0.0))
    # done low again: I0 starts low by rejoin and recovers with rejoin_time
    undone = time > 26.5e-6
    ia = ia * (1 - np.where(undone, rejoin * np.exp(-(time - 26.5e-6) / rejoin_time), 0.0))
    pref = 0.7 + np.where(after, kick * 0.1 * np.exp(-(time - 12e-6) / recovery), 0.0)
    # the array draws its full scale before done and only what it steers out after
    idac = np.where(after | undone, 13.5e-6, 38e-6)
    signals = [ia, ia, idac, np.full_like(time, 15e-6), np.full_like(time, 5e-6),
               np.full_like(time, 0.39), done, pref]
    return time, signals


def write_beta(path):
    temperature = np.arange(-20, 86, 5.0)
    beta = 42e-6 * ((temperature + 273.15) / 300.15) ** -2.42
    write_wave(path, temperature, [0.4 + np.sqrt(2e-6 / beta), 0.4 + np.sqrt(8e-6 / beta)])


def test_dac_figures_from_a_known_record(tmp_path, capsys):
    time, signals = dac_record()
    write_wave(tmp_path / "dac_wave.txt", time, signals)
    write_beta(tmp_path / "dac_beta.txt")
    post.dac(str(tmp_path))
    result = figures_of(capsys)
    assert result["ilsb_ua"] == pytest.approx(0.125, rel=1e-2)
    assert result["done_step_lsb"] == pytest.approx(-0.5, abs=0.01)
    assert result["pref_step_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["i0_settle_ns"] == pytest.approx(0.0, abs=1e-9)
    assert result["beta_max_ua"] > result["beta_min_ua"]
    assert result["i0_recover_us"] == pytest.approx(2 * math.log(0.3 / 0.005), rel=1e-2)
    assert result["dac_supply_search_ua"] == pytest.approx(38.0, rel=1e-6)
    assert result["dac_supply_ua"] == pytest.approx(13.5, rel=1e-6)
    assert result["bias_supply_ua"] == pytest.approx(15.0, rel=1e-6)


def test_dac_reads_a_kick_at_done(tmp_path, capsys):
    time, signals = dac_record(kick=0.03)
    write_wave(tmp_path / "dac_wave.txt", time, signals)
    write_beta(tmp_path / "dac_beta.txt")
    post.dac(str(tmp_path))
    result = figures_of(capsys)
    assert result["pref_step_mv"] == pytest.approx(3.0, rel=1e-2)
    assert result["i0_settle_ns"] == pytest.approx(1e3 * math.log(6), rel=1e-2)


def test_dac_refuses_a_reference_that_never_recovers(tmp_path):
    time, signals = dac_record(rejoin_time=40e-6)
    write_wave(tmp_path / "dac_wave.txt", time, signals)
    write_beta(tmp_path / "dac_beta.txt")
    with pytest.raises(MeasureError):
        post.dac(str(tmp_path))


def test_dac_refuses_a_missing_beta_sweep(tmp_path):
    time, signals = dac_record()
    write_wave(tmp_path / "dac_wave.txt", time, signals)
    with pytest.raises(MeasureError):
        post.dac(str(tmp_path))


# rising against falling mean crossings in the calibration run

def tone_record(rise_delay, fall_delay):
    time = np.arange(0, 8e-6, 0.5e-9)
    tone = np.where((time % 1e-6) < 0.5e-6, VDD, 0.0)
    tone[time < 0.25e-6] = 0.0
    vout = np.zeros_like(time)
    for edge in np.arange(0.5e-6, 8e-6, 0.5e-6):
        rising = round(edge / 0.5e-6) % 2 == 0
        delay = rise_delay if rising else fall_delay
        after = time >= edge
        vout[after] = (1 if rising else -1) * np.tanh((time[after] - edge - delay) / 50e-9)
    return time, vout, np.zeros_like(time), tone


def skew(time, vout, mean, tone):
    after_rise, after_fall = measure.crossing_delays(time, tone, vout, mean, VDD / 2, 1e-6, 7.9e-6)
    return np.mean(after_rise) - np.mean(after_fall)


def test_crossing_delays_read_rising_less_falling():
    time, vout, mean, tone = tone_record(245e-9, 241e-9)
    assert skew(time, vout, mean, tone) == pytest.approx(4e-9, abs=0.05e-9)
    time, vout, mean, tone = tone_record(241e-9, 249e-9)
    assert skew(time, vout, mean, tone) == pytest.approx(-8e-9, abs=0.05e-9)


def test_crossing_delays_refuse_a_missing_or_late_crossing():
    time, vout, mean, tone = tone_record(245e-9, 241e-9)
    with pytest.raises(MeasureError):
        skew(time, np.zeros_like(vout) + 0.1, mean, tone)
    time, vout, mean, tone = tone_record(600e-9, 241e-9)
    with pytest.raises(MeasureError):
        skew(time, vout, mean, tone)


# averager ripple at the strobe instants

def averager_record(ripple=0.5e-3, error=0.2e-3, lag=30e-9):
    time = np.arange(0, 8.5e-6, 1e-9)
    phase = 2 * math.pi * 1e6 * (time - 2.25e-6 - lag)
    vin = 0.6 + 0.1 * np.tanh(20 * np.sin(phase))
    # ripple in quadrature with the input's fundamental, so that it peaks at the input's mean crossing
    vout = 0.6 + error + ripple * np.cos(phase)
    return time, vin, vout


def test_averager_reads_ripple_and_settling(tmp_path, capsys):
    time, vin, vout = averager_record()
    write_wave(tmp_path / "avg_wave.txt", time, [vin, vout])
    post.averager(str(tmp_path))
    result = figures_of(capsys)
    assert result["ripple_strobe_mv"] == pytest.approx(0.5, abs=0.02)
    assert result["settle_error_mv"] == pytest.approx(0.2, abs=0.01)
    assert result["ripple_pp_mv"] == pytest.approx(1.0, abs=0.02)


def test_averager_ripple_doubles_with_the_record(tmp_path, capsys):
    time, vin, vout = averager_record(ripple=1e-3, error=-0.4e-3)
    write_wave(tmp_path / "avg_wave.txt", time, [vin, vout])
    post.averager(str(tmp_path))
    result = figures_of(capsys)
    assert result["ripple_strobe_mv"] == pytest.approx(1.0, abs=0.02)
    assert result["settle_error_mv"] == pytest.approx(0.4, abs=0.01)


def test_averager_refuses_a_missing_or_short_record(tmp_path):
    with pytest.raises(MeasureError):
        post.averager(str(tmp_path))
    time, vin, vout = averager_record()
    short = time < 5e-6
    write_wave(tmp_path / "avg_wave.txt", time[short], [vin[short], vout[short]])
    with pytest.raises(MeasureError):
        post.averager(str(tmp_path))
