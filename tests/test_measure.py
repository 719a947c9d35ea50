import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure
import post
from measure import MeasureError


def lowpass(freq, f0, q, sign=1.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return sign * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def write_ac(path, freq, response):
    with open(path, "w") as handle:
        for f, h in zip(freq, response):
            handle.write(f" {f:.8e}  {h.real:.8e} {h.imag:.8e} \n")


def write_wave(path, time, signals):
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.8e}  {signal[index]:.8e} " for signal in signals) + "\n")


FREQ = np.logspace(3, 8, 401)


def test_ac_figures_of_a_q1_biquad():
    result = measure.ac_figures(FREQ, lowpass(FREQ, 1e6, 1.0))
    assert result["f0"] == pytest.approx(1e6, rel=2e-3)
    assert result["f3db_ratio"] == pytest.approx(1.272, rel=3e-3)
    assert result["peaking_db"] == pytest.approx(1.249, abs=0.02)
    assert result["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)


def test_ac_figures_follow_f0_and_q():
    assert measure.ac_figures(FREQ, lowpass(FREQ, 2e6, 1.0))["f0"] == pytest.approx(2e6, rel=2e-3)
    low_q = measure.ac_figures(FREQ, lowpass(FREQ, 1e6, 0.5))
    assert low_q["peaking_db"] == pytest.approx(0.0, abs=1e-3)
    assert low_q["f3db_ratio"] == pytest.approx(0.644, rel=5e-3)


def test_ac_figures_refuse_an_inverted_output():
    with pytest.raises(MeasureError):
        measure.ac_figures(FREQ, lowpass(FREQ, 1e6, 1.0, sign=-1.0))


def test_ac_figures_refuse_a_response_that_never_lags_90_degrees():
    first_order = 1 / (1 + 1j * FREQ / 1e6)
    with pytest.raises(MeasureError):
        measure.ac_figures(FREQ, first_order)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 40e-6, 40001)
    base = 0.05 * np.sin(2 * math.pi * 100e3 * time)
    for share in (0.01, 0.02):
        wave = 0.6 + base + share * 0.05 * np.sin(2 * math.pi * 300e3 * time + 0.3)
        assert measure.thd_percent(time, wave, 100e3, periods=2) == pytest.approx(100 * share, rel=1e-2)


def test_thd_of_two_harmonics_adds_in_power():
    time = np.linspace(0, 20e-6, 20001)
    wave = (np.sin(2 * math.pi * 100e3 * time) + 0.03 * np.sin(2 * math.pi * 200e3 * time)
            + 0.04 * np.sin(2 * math.pi * 500e3 * time))
    assert measure.thd_percent(time, wave, 100e3, periods=2) == pytest.approx(5.0, rel=1e-2)


def test_thd_refuses_a_short_record():
    time = np.linspace(0, 15e-6, 1001)
    with pytest.raises(MeasureError):
        measure.thd_percent(time, np.sin(2 * math.pi * 100e3 * time), 100e3, periods=2)


def test_crossing_time_tells_the_edges_apart():
    time = np.linspace(0, 4e-6, 4001)
    square = np.where((time > 1e-6) & (time < 3e-6), 1.2, 0.0)
    assert measure.crossing_time(time, square, 0.6, rising=True) == pytest.approx(1e-6, abs=2e-9)
    assert measure.crossing_time(time, square, 0.6, rising=False) == pytest.approx(3e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.crossing_time(time, square, 0.6, rising=True, after=2e-6)


def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(str(tmp_path / "absent.txt"), 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e3 1 0\n 2e3 1 0\n Error: no such vector\n 3e3 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(str(garbled), 3)
    short = tmp_path / "short.txt"
    short.write_text(" 1e3 1\n 2e3 1\n 3e3 1\n")
    with pytest.raises(MeasureError):
        measure.read_columns(str(short), 3)
    nan = tmp_path / "nan.txt"
    nan.write_text(" 1e3 1 0\n 2e3 nan 0\n 3e3 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(str(nan), 3)


def test_code_from_levels():
    assert post.code_from_levels([1.2, 0, 0, 0, 0, 0, 1.2], 1.2) == 65
    assert post.code_from_levels([0, 0, 0, 0, 0, 0, 1.2], 1.2) == 1
    with pytest.raises(MeasureError):
        post.code_from_levels([1.2, 0.6, 0, 0, 0, 0, 0], 1.2)


def comparator_record(offset, time=None, kick=0.0, glitch_at=None):
    """A rising ramp on inp against a fixed inm, strobed every 250 ns; the latch holds its decision."""
    if time is None:
        time = np.arange(0, 12e-6, 1e-9)
    inm = np.full_like(time, 0.6)
    inp = 0.6 - 0.012 + 0.002 * time / 1e-6
    strobe = np.where((time % 250e-9) >= 125e-9, 1.2, 0.0)
    edges = np.nonzero((strobe[:-1] < 0.6) & (strobe[1:] >= 0.6))[0] + 1
    outp = np.zeros_like(time)
    for number, index in enumerate(edges):
        stop = edges[number + 1] if number + 1 < len(edges) else len(time)
        decided = inp[index - 2] - inm[index - 2] > offset
        outp[index + 2:stop + 2] = 1.2 if decided else 0.0
        # kickback: the latch pulls inp for 5 ns after each strobe
        inp[index:index + 5] += kick
    if glitch_at is not None:
        outp[(time > glitch_at) & (time < glitch_at + 1e-9)] = 1.2
    return time, inp, inm, strobe, outp


def test_ramp_offset_recovers_a_known_offset_of_either_sign():
    for offset in (0.003, -0.0042, 0.0):
        time, inp, inm, strobe, outp = comparator_record(offset)
        # the ramp moves 0.5 mV a strobe, so the midpoint is within 0.25 mV
        assert post.ramp_offset(time, inp, inm, strobe, outp, 1.2) == pytest.approx(offset, abs=2.6e-4)


def test_ramp_offset_ignores_kickback_at_the_strobe():
    time, inp, inm, strobe, outp = comparator_record(0.003, kick=-0.004)
    assert post.ramp_offset(time, inp, inm, strobe, outp, 1.2) == pytest.approx(0.003, abs=2.6e-4)


def test_ramp_offset_ignores_a_glitch_before_the_decision():
    time, inp, inm, strobe, outp = comparator_record(0.003, glitch_at=2.3e-6)
    assert post.ramp_offset(time, inp, inm, strobe, outp, 1.2) == pytest.approx(0.003, abs=2.6e-4)


def test_ramp_offset_ignores_an_early_flip_that_does_not_last():
    time, inp, inm, strobe, outp = comparator_record(0.003)
    # one held high decision at an early strobe, then low again, as noise or a kick could give
    early = (time > 2.26e-6) & (time < 2.5e-6)
    outp[early] = 1.2
    assert post.ramp_offset(time, inp, inm, strobe, outp, 1.2) == pytest.approx(0.003, abs=2.6e-4)


def test_ramp_offset_refuses_an_offset_outside_the_ramp():
    for offset in (0.02, -0.02):
        time, inp, inm, strobe, outp = comparator_record(offset)
        with pytest.raises(MeasureError):
            post.ramp_offset(time, inp, inm, strobe, outp, 1.2)


def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "post.py"), bench],
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def tone_record(time, f0, q, delay=0.0):
    vin = np.full_like(time, 0.6)
    vout = np.full_like(time, 0.6)
    for index, tone in enumerate(post.TONES):
        gain = lowpass(np.array([tone]), f0, q)[0]
        phase = 0.7 * index
        vin += 0.006 * np.sin(2 * math.pi * tone * time + phase)
        vout += 0.006 * abs(gain) * np.sin(2 * math.pi * tone * (time - delay) + phase + np.angle(gain))
    return vin, vout


def test_tone_response_recovers_a_known_biquad():
    time = np.linspace(38e-6, 58e-6, 20001)
    for f0 in (1.0e6, 1.1e6):
        vin, vout = tone_record(time, f0, 1.0)
        gains = measure.tone_response(time, vin, vout, post.TONES, 38e-6, 58e-6)
        result = measure.ac_figures(np.array(post.TONES), gains)
        assert result["f0"] == pytest.approx(f0, rel=5e-3)
        assert result["f3db_ratio"] == pytest.approx(1.272, rel=1e-2)


def test_tone_response_refuses_swapped_signals_and_broken_windows():
    time = np.linspace(38e-6, 58e-6, 20001)
    vin, vout = tone_record(time, 1.0e6, 1.0)
    with pytest.raises(MeasureError):
        measure.ac_figures(np.array(post.TONES),
                           measure.tone_response(time, vout, vin, post.TONES, 38e-6, 58e-6))
    with pytest.raises(MeasureError):
        measure.tone_response(time, vin, vout, post.TONES, 38e-6, 57.7e-6)
    with pytest.raises(MeasureError):
        measure.tone_response(time, vin, vout, post.TONES, 30e-6, 50e-6)


def i0_record(time, t_done, final=3.8e-6, step=-0.02, tau=0.4e-6):
    # I0 steps by 2 % at done and settles exponentially
    i0 = np.full_like(time, final * (1 - step))
    after = time >= t_done
    i0[after] = final - final * step * np.exp(-(time[after] - t_done) / tau)
    return i0


def lagging_record(time, after_rise, after_fall, period=1e-6):
    """A tone and a vout whose difference from its mean crosses zero after_rise past each rising tone edge
    and after_fall past each falling one."""
    phase = time % period
    tone = np.where(phase < period / 2, 1.2, 0.0)
    rising_half = phase < period / 2
    difference = np.where(rising_half, phase - after_rise, -(phase - period / 2 - after_fall))
    mean = np.full_like(time, 0.6)
    return tone, mean + 1e3 * difference, mean


def test_crossing_delays_tell_rising_from_falling_edges():
    time = np.arange(0, 10e-6, 1e-10)
    tone, vout, mean = lagging_record(time, 250e-9, 240e-9)
    after_rise, after_fall = measure.crossing_delays(time, tone, vout, mean, 0.6, 5e-6, 9.5e-6)
    assert len(after_rise) == len(after_fall) == 5
    assert np.mean(after_rise) == pytest.approx(250e-9, abs=1e-10)
    assert np.mean(after_fall) == pytest.approx(240e-9, abs=1e-10)
    # the other way round gives the other sign
    tone, vout, mean = lagging_record(time, 240e-9, 250e-9)
    after_rise, after_fall = measure.crossing_delays(time, tone, vout, mean, 0.6, 5e-6, 9.5e-6)
    assert np.mean(after_rise) - np.mean(after_fall) == pytest.approx(-10e-9, abs=2e-10)


def test_crossing_delays_need_both_edges_in_the_window():
    time = np.arange(0, 10e-6, 1e-10)
    tone, vout, mean = lagging_record(time, 250e-9, 240e-9)
    with pytest.raises(MeasureError):
        measure.crossing_delays(time, tone, vout, mean, 0.6, 5.1e-6, 5.3e-6)


def calibration_folder(folder, time, t_done=34.5e-6, code=37, f0=1.02e6, i0=None):
    vdd = np.full_like(time, 1.2)
    en = np.where(time > 2e-6, 1.2, 0.0)
    done = np.where(time > t_done, 1.2, 0.0)
    isupply = np.where(time > t_done, 200e-6, 400e-6)
    bits = [1.2 if bit == "1" else 0.0 for bit in format(code, "07b")]
    codes = [np.full_like(time, level) for level in bits]
    vmid = np.full_like(time, 0.603)
    if i0 is None:
        i0 = i0_record(time, t_done)
    write_wave(folder / "cal_wave.txt", time, [en, done, vdd, isupply, vmid] + codes)
    # pmos drain currents are negative; the base cell carries a fifth of I0 and the bit cells the rest
    switches = [-0.2 * i0] + [-0.8 * i0 / 9] * 9
    write_wave(folder / "cal_i0.txt", time, switches)
    tone, vout, mean = lagging_record(time, 252e-9, 249e-9)
    write_wave(folder / "cal_plot.txt", time, [vout, mean, tone, tone, tone, done])
    vin, vout = tone_record(time, f0, 1.0)
    write_wave(folder / "cal_tones.txt", time, [vin, vout])


def test_calibration_post_on_a_known_folder(tmp_path):
    time = np.linspace(0, 58e-6, 58001)
    calibration_folder(tmp_path, time)
    result = run_post("calibration", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f0_cal_mhz"] == pytest.approx(1.02, rel=5e-3)
    assert values["f3db_ratio"] == pytest.approx(1.272, rel=1e-2)
    # 2 % settling to 0.5 % with a 0.4 us time constant takes 0.4 ln 4 = 0.555 us
    assert values["cal_time_us"] == pytest.approx(32.5 + 0.555, abs=0.01)
    assert values["done_time_us"] == pytest.approx(32.5, abs=0.01)
    assert values["power_mw"] == pytest.approx(0.24, rel=1e-3)
    assert values["code_loop"] == 37
    assert values["vmid_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert values["crossing_asymmetry_ns"] == pytest.approx(3.0, abs=0.1)


def test_calibration_time_follows_i0_not_done(tmp_path):
    time = np.linspace(0, 58e-6, 58001)
    slow = i0_record(time, 34.5e-6, step=0.05, tau=1.0e-6)
    calibration_folder(tmp_path, time, i0=slow)
    values = figures(run_post("calibration", tmp_path).stdout)
    # 5 % to 0.5 % with 1 us: ln 10 = 2.30 us after done, whichever way I0 steps
    assert values["cal_time_us"] == pytest.approx(32.5 + 2.303, abs=0.01)
    calibration_folder(tmp_path, time, i0=i0_record(time, 34.5e-6, step=-0.05, tau=1.0e-6))
    assert figures(run_post("calibration", tmp_path).stdout)["cal_time_us"] == pytest.approx(34.803, abs=0.01)


def test_calibration_post_gives_no_f0_when_i0_settles_inside_the_tone_window(tmp_path):
    time = np.linspace(0, 58e-6, 58001)
    late = i0_record(time, 34.5e-6, step=0.3, tau=4e-6)
    calibration_folder(tmp_path, time, i0=late)
    result = run_post("calibration", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "f0_cal_mhz" not in values and "f3db_ratio" not in values
    # the band is taken about the record's last microsecond, still 0.8 % short of the true final value
    assert values["cal_time_us"] == pytest.approx(32.5 + 4 * math.log(60), abs=1.0)
    assert "after the tone window opened" in result.stderr


def test_calibration_post_refuses_switch_currents_on_another_time_base(tmp_path):
    time = np.linspace(0, 58e-6, 58001)
    calibration_folder(tmp_path, time)
    shorter = np.linspace(0, 58e-6, 29001)
    write_wave(tmp_path / "cal_i0.txt", shorter, [np.full_like(shorter, -1e-6)] * 10)
    assert run_post("calibration", tmp_path).returncode != 0


def test_calibration_post_gives_no_f0_for_a_filter_that_never_lags_90_degrees(tmp_path):
    time = np.linspace(0, 58e-6, 58001)
    calibration_folder(tmp_path, time, code=127, f0=20e6)
    result = run_post("calibration", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "f0_cal_mhz" not in values and "f3db_ratio" not in values
    assert values["code_loop"] == 127
    assert "no f0 after calibration" in result.stderr


def test_calibration_post_fails_when_done_comes_too_late(tmp_path):
    time = np.linspace(0, 48e-6, 4801)
    calibration_folder(tmp_path, time, t_done=46e-6, code=0)
    assert run_post("calibration", tmp_path).returncode != 0


def test_calibration_post_fails_without_its_tone_record(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    flat = np.zeros_like(time)
    write_wave(tmp_path / "cal_wave.txt", time, [flat] * 12)
    write_wave(tmp_path / "cal_i0.txt", time, [flat] * 10)
    result = run_post("calibration", tmp_path)
    assert result.returncode != 0


def test_settling_time_of_a_known_step():
    time = np.linspace(0, 20e-6, 20001)
    value = 1.0 + 0.1 * np.exp(-np.maximum(time - 5e-6, 0) / 1e-6)
    # 10 % to 0.5 %: ln 20 = 2.996 us after the step
    assert measure.settling_time(time, value, 0.005, after=5e-6) == pytest.approx(7.996e-6, abs=2e-9)
    assert measure.settling_time(time, 2 - value, 0.005, after=5e-6) == pytest.approx(7.996e-6, abs=2e-9)
    # a looser band settles sooner
    assert measure.settling_time(time, value, 0.01, after=5e-6) == pytest.approx(7.3e-6, abs=2e-8)


def test_settling_time_refuses_a_value_that_never_settles():
    time = np.linspace(0, 20e-6, 20001)
    ramp = 1.0 + 0.01 * time / 1e-6
    with pytest.raises(MeasureError):
        measure.settling_time(time, ramp, 0.005, after=5e-6)


def test_read_op_takes_every_second_column(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 1.2e+00  1.2e+00  1.2e+00  0.0e+00  1.2e+00  0.6e+00 \n")
    assert measure.read_op(str(path), 3) == [1.2, 0.0, 0.6]
    with pytest.raises(MeasureError):
        measure.read_op(str(path), 2)
    path.write_text(" 1.2  nan  1.2  0.0 \n")
    with pytest.raises(MeasureError):
        measure.read_op(str(path), 2)
    with pytest.raises(MeasureError):
        measure.read_op(str(tmp_path / "missing.txt"), 2)


def code_ac_folder(folder, code, done=1.2, f0=1.0e6):
    bits = [1.2 if bit == "1" else 0.0 for bit in format(code, "07b")]
    values = [1.2, done] + bits
    (folder / "code_op.txt").write_text("".join(f" 1.2 {value}" for value in values) + "\n")
    write_ac(folder / "code_ac.txt", FREQ, lowpass(FREQ, f0, 1.0))


def test_code_ac_reads_f0_at_the_code_it_was_given(tmp_path):
    code_ac_folder(tmp_path, 37, f0=1.03e6)
    assert post.code_ac(str(tmp_path), 37) == pytest.approx(1.03e6, rel=2e-3)


def test_code_ac_refuses_another_code_or_done_low(tmp_path):
    code_ac_folder(tmp_path, 37)
    with pytest.raises(MeasureError):
        post.code_ac(str(tmp_path), 38)
    code_ac_folder(tmp_path, 37, done=0.0)
    with pytest.raises(MeasureError):
        post.code_ac(str(tmp_path), 37)


def test_mismatch_post_judges_each_limit(tmp_path):
    write_ac(tmp_path / "code_ac.txt", FREQ, lowpass(FREQ, 1e6, 1.0))
    for vout_dc, offset, expected in ((0.62, 0.002, 1), (0.67, 0.002, 0), (0.62, 0.007, 0), (0.53, -0.002, 0),
                                      (0.62, -0.0065, 0)):
        time, inp, inm, strobe, outp = comparator_record(offset)
        (tmp_path / "mm_op.txt").write_text(f" 1.2 1.2 1.2 0.6 1.2 {vout_dc}\n")
        write_wave(tmp_path / "mm_wave.txt", time, [inp, inm, strobe, outp, np.full_like(time, 1.2)])
        result = run_post("mismatch", tmp_path)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["pass"] == expected
        assert values["dc_error_mv"] == pytest.approx(1e3 * (vout_dc - 0.6), abs=1e-3)
        assert values["offset_mv"] == pytest.approx(1e3 * offset, abs=0.26)


def test_thd_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "thd_wave.txt").write_text(" 0 0.6\n 1e-6 0.61\n warning: timestep too small\n")
    assert run_post("thd", tmp_path).returncode != 0


def test_post_refuses_an_unknown_bench(tmp_path):
    assert run_post("nobench", tmp_path).returncode == 2


def brute_margin(loop_of_s, low=1e2, high=1e11):
    # unity crossing by bisection on |T|, independent of the code under test
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_of_s(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(np.angle(loop_of_s(2j * math.pi * low)))


def two_pole_loop(s):
    return 1000 / ((1 + s / (2 * math.pi * 10e3)) * (1 + s / (2 * math.pi * 15e6)))


def test_loop_margin_of_a_two_pole_loop():
    freq = np.logspace(2, 10, 1601)
    loop = two_pole_loop(2j * math.pi * freq)
    margin, unity = measure.loop_margin(freq, loop)
    assert margin == pytest.approx(brute_margin(two_pole_loop), abs=0.3)
    assert 8.3e6 < unity < 9.0e6
    third = loop / (1 + 2j * math.pi * freq / (2 * math.pi * 20e6))
    assert measure.loop_margin(freq, third)[0] < margin - 20


def test_loop_margin_refuses_positive_feedback_and_a_weak_loop():
    freq = np.logspace(2, 10, 801)
    loop = two_pole_loop(2j * math.pi * freq)
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, -loop)
    with pytest.raises(MeasureError):
        measure.loop_margin(freq, loop / 2000)


def test_peaking_margin_matches_the_loop_it_closes():
    freq = np.logspace(4, 9, 2001)
    for zeta in (0.25, 0.4, 0.6):
        w0 = 2 * math.pi * 5e6

        def loop_of_s(s):
            return w0 ** 2 / (s * (s + 2 * zeta * w0))

        s = 2j * math.pi * freq
        closed = loop_of_s(s) / (1 + loop_of_s(s))
        assert measure.peaking_margin(freq, closed) == pytest.approx(brute_margin(loop_of_s), abs=0.5)


def test_peaking_margin_without_peaking_is_the_floor():
    freq = np.logspace(4, 9, 501)
    single_pole = 1 / (1 + 1j * freq / 1e7)
    assert measure.peaking_margin(freq, single_pole) == pytest.approx(65.5, abs=0.1)


def taps_record(time, hi=0.7, mid=0.6, lo=0.5, vmid=0.6004, tau=0.1e-6, dip=0.003):
    on = time >= 2e-6
    rise = np.where(on, 1 - np.exp(-np.maximum(time - 2e-6, 0) / tau), 0.0)
    tap_hi = vmid + (hi - vmid) * rise
    tap_mid = vmid + (mid - vmid) * rise
    tap_lo = vmid + (lo - vmid) * rise
    tap_hi = tap_hi - np.where((time > 7.2e-6) & (time < 7.3e-6), dip, 0.0)
    tap_lo = tap_lo + np.where((time > 7.7e-6) & (time < 7.8e-6), dip / 2, 0.0)
    # vmid moves 2 mV while cal is high and carries a 1 mV step at one tone edge
    vmid_wave = vmid + np.where(on, 0.002, 0.0) + np.where((time > 7e-6) & (time < 7.2e-6), 0.001, 0.0)
    isupply = np.full_like(time, -1.8e-6)
    # the foot switch turns on through a kit buffer, a few ns after cal's source
    ifoot = np.where(time >= 2.01e-6, 2.5e-6, 1e-10)
    return [tap_hi, tap_mid, tap_lo, vmid_wave, isupply, ifoot]


def test_taps_post_of_a_known_record(tmp_path):
    time = np.arange(0, 10e-6, 2e-9)
    write_wave(tmp_path / "taps_wave.txt", time, taps_record(time))
    result = run_post("taps", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tone_mv"] == pytest.approx(200.0, abs=0.01)
    assert values["tap_spacing_mv"] == pytest.approx(100.0, abs=0.01)
    assert values["tap_mid_error_mv"] == pytest.approx(-2.4, abs=0.01)
    # the highest tap takes longest to come within 1 mV: 0.1 us ln(99.6)
    assert values["settle_us"] == pytest.approx(0.1 * math.log(99.6), abs=0.005)
    assert values["tone_current_ua"] == pytest.approx(2.5, rel=1e-3)
    assert values["tap_chain_off_na"] == pytest.approx(0.1, rel=1e-3)
    assert values["vmid_divider_ua"] == pytest.approx(1.8, rel=1e-3)
    assert values["vmid_cal_shift_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["vmid_ripple_mv"] == pytest.approx(1.0, abs=0.01)
    assert values["tap_hi_dip_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["tap_lo_kick_mv"] == pytest.approx(1.5, abs=0.01)
    assert values["strobe_error_hi_mv"] == pytest.approx(-3.0, abs=0.05)
    assert values["strobe_error_lo_mv"] == pytest.approx(1.5, abs=0.05)


def test_taps_post_reads_a_low_tone_with_its_sign(tmp_path):
    time = np.arange(0, 10e-6, 2e-9)
    write_wave(tmp_path / "taps_wave.txt", time, taps_record(time, hi=0.5, lo=0.7))
    values = figures(run_post("taps", tmp_path).stdout)
    assert values["tone_mv"] == pytest.approx(-200.0, abs=0.01)


def test_taps_post_refuses_a_short_record(tmp_path):
    time = np.arange(0, 5e-6, 2e-9)
    write_wave(tmp_path / "taps_wave.txt", time, taps_record(time))
    assert run_post("taps", tmp_path).returncode != 0


def test_last_outside_and_extremes():
    time = np.linspace(0, 10e-6, 10001)
    value = np.exp(-time / 1e-6)
    assert measure.last_outside(time, value, 0.0, 0.01, 0.0, 9e-6) == pytest.approx(math.log(100) * 1e-6, abs=2e-9)
    assert measure.last_outside(time, -value, 0.0, 0.01, 0.0, 9e-6) == pytest.approx(math.log(100) * 1e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        measure.last_outside(time, value, 0.0, 0.01, 0.0, 3e-6)
    assert measure.extreme_between(time, value, 1e-6, 2e-6, highest=True) == pytest.approx(math.exp(-1), rel=1e-3)
    assert measure.extreme_between(time, value, 1e-6, 2e-6, highest=False) == pytest.approx(math.exp(-2), rel=3e-3)
