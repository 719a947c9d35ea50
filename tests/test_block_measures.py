import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

from measure import MeasureError
from post import loop_gains, read_ac_vectors


def write_vectors(path, freq, vectors):
    rows = []
    for index, value in enumerate(freq):
        fields = []
        for vector in vectors:
            fields += [value, vector[index].real, vector[index].imag]
        rows.append(" ".join(f"{field:.12e}" for field in fields) + "\n")
    path.write_text("".join(rows))


FREQ = np.logspace(3, 9, 61)


def test_vectors_are_read_in_their_order(tmp_path):
    first, second = 2 + 1j * FREQ / 1e6, -3 + 0j * FREQ
    write_vectors(tmp_path / "ac.txt", FREQ, [first, second])
    freq, (read_first, read_second) = read_ac_vectors(str(tmp_path / "ac.txt"), 2)
    assert np.allclose(freq, FREQ)
    assert np.allclose(read_first, first) and np.allclose(read_second, second)


def test_vectors_on_two_grids_fail(tmp_path):
    path = tmp_path / "ac.txt"
    write_vectors(path, FREQ, [FREQ * 0 + 1, FREQ * 0 + 1])
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "1.0e+99"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_ac_vectors(str(path), 2)


def test_missing_or_short_vectors_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_ac_vectors(str(tmp_path / "absent.txt"), 2)
    write_vectors(tmp_path / "ac.txt", FREQ, [FREQ * 0 + 1])
    with pytest.raises(MeasureError):
        read_ac_vectors(str(tmp_path / "ac.txt"), 2)


def test_loop_gains_from_known_nodes():
    s = 1j * FREQ / 1e6
    loop = 10 / (s * (1 + s / 3))
    vfb = np.ones_like(s)
    vout = -loop * vfb
    closed = 1 / (1 + s / 5)
    nodes = [vout, vfb, 2 * closed, 3 * closed, 4 * closed, 0.5 * closed, 1.2 + 0 * s, 0.2 + 0 * s]
    z11, z21, z22 = 1000 + 0 * s, 50 / (1 + s), 2000 + 0 * s
    z12 = -4 * z11 * z22 / z21 / (1 + s)
    gains = loop_gains(nodes, (z11, z21), (z12, z22))
    assert np.allclose(gains["output"], loop)
    # the closed-loop responses are taken against their own lowest-frequency value
    normal = closed / closed[0]
    assert np.allclose(gains["fvf"], normal) and np.allclose(gains["averager"], normal)
    assert np.allclose(gains["replica_averager"], normal)
    # the input loop is u over the probe across the two vmid nodes, so its sign follows their order
    assert np.allclose(gains["input"], 0.5 * closed)
    assert np.allclose(gains["input_replica"], 4 / (1 + s))


def test_beta_of_a_square_law_sweep():
    from post import sqrt_beta_at
    vgs = np.linspace(0.2, 1.0, 161)
    current = 0.5 * 40e-6 * np.clip(vgs - 0.35, 0, None) ** 2
    assert sqrt_beta_at(vgs, current) ** 2 == pytest.approx(20e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        sqrt_beta_at(np.linspace(0.7, 1.0, 31), current[:31])


def test_transfer_of_an_ideal_cell_and_its_faults():
    from post import transfer_figures
    vd = np.linspace(-0.2, 0.2, 81)
    sqrt_beta, i0 = np.sqrt(40e-6), 4e-6
    gm = sqrt_beta * np.sqrt(i0)
    ideal = transfer_figures(vd, gm * vd + 5e-9, vd / 2, -vd / 2, i0, sqrt_beta)
    assert ideal["gm_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert ideal["offset_na"] == pytest.approx(5.0, rel=1e-6)
    assert ideal["linearity_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # a cubic bend of 2 % at the ends and a reversed output
    bent = transfer_figures(vd, gm * (vd - 0.5 * vd ** 3), vd / 2, -vd / 2, i0, sqrt_beta)
    assert bent["linearity_error_pct"] == pytest.approx(2.0, rel=0.01)
    assert bent["gm_min_ratio"] == pytest.approx(1 - 1.5 * 0.04, rel=0.01)
    assert transfer_figures(vd, -gm * vd, vd / 2, -vd / 2, i0, sqrt_beta)["gm_ratio"] == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        transfer_figures(vd, gm * vd, vd / 2, -vd / 2, -i0, sqrt_beta)
    with pytest.raises(MeasureError):
        transfer_figures(vd[50:], gm * vd[50:], vd[50:] / 2, -vd[50:] / 2, i0, sqrt_beta)


def test_biquad_levels_in_wrdata_order():
    from post import biquad_levels
    levels = biquad_levels([-131e-6, 0.50, 0.501, 0.504, 0.61, 0.60, 0.52])
    assert levels["biquad_supply_ua"] == pytest.approx(131.0)
    assert levels["v1_mv"] == pytest.approx(1.0) and levels["v2_mv"] == pytest.approx(4.0)
    # vout - vmid - v2 + vrep
    assert levels["vout_error_mv"] == pytest.approx(1e3 * (0.61 - 0.60 - 0.504 + 0.52))


def test_biquad_response_is_taken_from_the_source():
    from post import biquad_response
    freq = np.logspace(4, 8, 161)
    s = 1j * freq / 1e6
    q1 = 1 / (1 + s + s * s)
    source_low = 0.5 + 0.1 / (1 + s)
    source_high = source_low + 1
    u = 0.95 * np.ones_like(s)
    found = biquad_response(freq, [q1, 0.9 * u, u, source_high, source_low])
    assert found["f0"] == pytest.approx(1e6, rel=2e-3)
    assert found["f3db_ratio"] == pytest.approx(1.272, rel=3e-3)
    assert found["state_gain_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-6)
    # halving the source's swing doubles the gain and leaves f0 where it is
    halved = biquad_response(freq, [q1, u, u, source_low + 0.5, source_low])
    assert halved["dc_gain_db"] == pytest.approx(found["dc_gain_db"] + 6.02, abs=0.01)
    assert halved["f0"] == pytest.approx(found["f0"], rel=1e-6)


def test_phase_margin_at_unity_of_a_two_pole_loop():
    from post import unity_phase_margin
    freq = np.logspace(4, 9, 501)
    s = 1j * freq / 1e6
    loop = 100 / ((1 + s / 0.1) * (1 + s / 100))
    margin, unity = unity_phase_margin(freq, loop)
    # unity near 10 MHz, where the second pole at 100 MHz takes about 5.7 degrees
    assert unity == pytest.approx(9.95e6, rel=0.02)
    assert margin == pytest.approx(180 - 89.4 - 5.7, abs=0.5)
    # the sign of L at low frequency does not move the reading at unity
    flipped = loop.copy()
    flipped[:100] = -flipped[:100]
    assert unity_phase_margin(freq, flipped)[0] == pytest.approx(margin, abs=1e-9)
    with pytest.raises(MeasureError):
        unity_phase_margin(freq, 0.5 * np.ones_like(s))
    with pytest.raises(MeasureError):
        unity_phase_margin(freq, 10 * np.ones_like(s))


def test_loop_from_a_follower_response():
    from post import closed_to_loop
    loop = np.array([1000.0, 10.0, 1.0 + 1.0j])
    assert np.allclose(closed_to_loop(-loop / (1 + loop)), loop)


def test_value_at_frequency_interpolates_in_log_frequency():
    from post import value_at_frequency
    freq = np.array([1e5, 1e7])
    assert value_at_frequency(freq, np.array([0.0, 2.0]), 1e6) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        value_at_frequency(freq, np.array([0.0, 2.0]), 1e8)


def write_cosim(path, tone_period=1e-6, strobe_delay=250e-9, code=95, done_at=33.5e-6):
    time = np.arange(0, 40e-6, 5e-9)
    vdd = 1.2
    en = np.where(time > 1e-6, vdd, 0.0)
    done = np.where(time > done_at, vdd, 0.0)
    phase = (time % tone_period) / tone_period
    tone = np.where(phase < 0.5, vdd, 0.0)
    edges = (time % (tone_period / 2))
    strobe = np.where((edges >= strobe_delay) & (edges < strobe_delay + 100e-9), vdd, 0.0)
    bits = [np.full_like(time, vdd if code >> bit & 1 else 0.0) for bit in range(6, -1, -1)]
    columns = []
    for wave in [en, done, tone, strobe] + bits:
        columns += [time, wave]
    np.savetxt(path, np.array(columns).T)


def test_cosim_reads_timing_and_code(tmp_path, capsys):
    from post import cosim
    write_cosim(tmp_path / "cs_wave.txt")
    cosim(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["cal_time_us"]) == pytest.approx(32.5, abs=0.01)
    assert float(printed["tone_period_ns"]) == pytest.approx(1000, abs=1)
    assert float(printed["strobe_delay_rise_ns"]) == pytest.approx(250, abs=6)
    assert float(printed["strobe_delay_fall_ns"]) == pytest.approx(250, abs=6)
    assert int(float(printed["code"])) == 95


def test_cosim_tells_a_doubled_period_and_another_code(tmp_path, capsys):
    from post import cosim
    write_cosim(tmp_path / "cs_wave.txt", tone_period=2e-6, code=42)
    cosim(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["tone_period_ns"]) == pytest.approx(2000, abs=1)
    assert int(float(printed["code"])) == 42


def test_cosim_without_en_or_file_fails(tmp_path):
    from post import cosim
    with pytest.raises(MeasureError):
        cosim(str(tmp_path))
    write_cosim(tmp_path / "cs_wave.txt")
    data = np.loadtxt(tmp_path / "cs_wave.txt")
    data[:, 1] = 0.0
    np.savetxt(tmp_path / "cs_wave.txt", data)
    with pytest.raises(MeasureError):
        cosim(str(tmp_path))


def write_input_wave(path, lo_level=-100.0, settle=100e-9):
    time = np.arange(0, 8e-6, 1e-9)
    shift = np.select([time < 3e-6, time < 6e-6, time < 6.5e-6],
                      [30.0, 0.7, 103.0], lo_level + 50 * np.exp(-(time - 6.5e-6) / (settle / 3.2)))
    vrep = np.full_like(time, 0.515)
    u = vrep + shift / 1e3
    columns = []
    for wave in (u, vrep, np.full_like(time, 0.63), np.full_like(time, 0.6), np.full_like(time, -19.4e-6)):
        columns += [time, wave]
    np.savetxt(path, np.array(columns).T)


def write_powerup(path, tau=1.5e-6, offset_mv=0.0, stop=36e-6):
    time = np.arange(0, stop, 10e-9)
    vin = np.minimum(time / 1e-6, 1.0) * 0.63
    vlp = np.where(time < 2.5e-6, 0.0, 0.63 * (1 - np.exp(-(time - 2.5e-6) / tau))) + offset_mv / 1e3
    columns = []
    for wave in (vin, vlp, np.full_like(time, 0.515), np.full_like(time, 0.515)):
        columns += [time, wave]
    np.savetxt(path, np.array(columns).T)


def write_input_stage(folder, corner_hz=3e3, tau=1.5e-6, drift=0.004):
    (folder / "in_op.txt").write_text("0 0.515 0 0.515 0 0.6 0 0.6 0 0.6002\n")
    vin = np.linspace(0.55, 0.65, 21)
    u = 0.515 - 1.01 * 0.0002 + drift * ((vin - 0.6) / 0.05) ** 2
    dc = np.array([vin, u, vin, 0.515 + 0 * vin, vin, vin, vin, 0.6 + 0 * vin, vin, vin + 0.0002]).T
    np.savetxt(folder / "in_dc.txt", dc)
    freq = np.logspace(1, 8, 141)
    high_pass = 1j * freq / corner_hz / (1 + 1j * freq / corner_hz) if corner_hz else np.ones_like(freq)
    response = 1.01 * high_pass / (1 + 1j * freq / 40e6)
    write_vectors(folder / "in_ac.txt", freq, [response, np.ones_like(response)])
    write_input_wave(folder / "in_wave.txt")
    write_powerup(folder / "in_powerup.txt", tau=tau)


def test_input_stage_reads_every_mux_state(tmp_path, capsys):
    from post import input_stage
    write_input_stage(tmp_path)
    input_stage(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["u_minus_vrep_mv"]) == pytest.approx(0.2, abs=1e-6)
    assert float(printed["vcm_error_mv"]) == pytest.approx(0.2, abs=1e-6)
    assert float(printed["u_drift_max_mv"]) == pytest.approx(4.0, abs=0.3)
    assert float(printed["gain"]) == pytest.approx(1.01, rel=1e-3)
    assert float(printed["lp_corner_khz"]) == pytest.approx(3.0, rel=0.02)
    lag = np.degrees(np.arctan(1 / 40)) - np.degrees(np.arctan(3e3 / 1e6))
    assert float(printed["lag_1mhz_deg"]) == pytest.approx(lag, rel=1e-2)
    assert float(printed["sel_hi_mv"]) == pytest.approx(103.0, abs=1.0)
    assert float(printed["sel_lo_mv"]) == pytest.approx(-100.0, abs=0.1)
    assert float(printed["u_settle_ns"]) == pytest.approx(100, abs=10)
    assert float(printed["input_supply_ua"]) == pytest.approx(19.4)
    # 630 mV from 2.5 us with tau 1.5 us is within 1 mV after 2.5 + 1.5 ln 630 us
    assert float(printed["vlp_settle_us"]) == pytest.approx(2.5 + 1.5 * np.log(630), abs=0.05)
    assert float(printed["vlp_error_cal_end_mv"]) == pytest.approx(0.0, abs=1e-3)


def test_input_stage_tells_a_corner_twice_as_high(tmp_path, capsys):
    from post import input_stage
    write_input_stage(tmp_path, corner_hz=6e3)
    input_stage(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["lp_corner_khz"]) == pytest.approx(6.0, rel=0.02)


def test_input_stage_fails_on_a_filter_that_never_settles(tmp_path):
    from post import input_stage
    write_input_stage(tmp_path, tau=20e-6)
    with pytest.raises(MeasureError):
        input_stage(str(tmp_path))


def test_input_stage_fails_without_the_power_up_run(tmp_path):
    from post import input_stage
    write_input_stage(tmp_path)
    (tmp_path / "in_powerup.txt").unlink()
    with pytest.raises(MeasureError):
        input_stage(str(tmp_path))


def test_input_stage_without_a_dc_path_prints_no_corner_but_the_drift(tmp_path, capsys):
    from post import input_stage
    write_input_stage(tmp_path, corner_hz=0, drift=0.05)
    input_stage(str(tmp_path))
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.split("\n") if line)
    assert "lp_corner_khz" not in printed
    assert "no corner of vin's dc path" in captured.err
    assert float(printed["u_drift_max_mv"]) == pytest.approx(50.0, abs=3)
