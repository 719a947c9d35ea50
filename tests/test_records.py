import json
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings
import records

CASES = os.path.join(ROOT, "tests", "cases", "records")


def tone(periods, per_period, harmonics, phase=0.0, offset=0.0):
    time = np.arange(periods * per_period) / per_period
    wave = offset + np.sin(2 * np.pi * time + phase)
    for order, amplitude in harmonics.items():
        wave += amplitude * np.sin(2 * np.pi * order * time + 0.3 * order)
    return wave


# thd

def test_thd_of_a_known_third_harmonic():
    assert records.thd_percent(tone(8, 64, {3: 0.01}), 8) == pytest.approx(1.0, abs=1e-9)
    assert records.thd_percent(tone(8, 64, {3: 0.02}), 8) == pytest.approx(2.0, abs=1e-9)


def test_thd_sums_harmonics_in_power_and_ignores_dc_and_phase():
    wave = tone(16, 64, {2: 0.01, 5: 0.01}, phase=1.1, offset=0.6)
    assert records.thd_percent(wave, 16) == pytest.approx(100 * np.sqrt(2) * 0.01, abs=1e-9)


def test_thd_reads_the_bin_of_each_harmonic_not_of_its_order():
    # with 8 periods in the record the 3rd harmonic sits in bin 24, and bin 3 is empty
    assert records.thd_percent(tone(8, 64, {3: 0.05}), 8) == pytest.approx(5.0, abs=1e-9)
    # the 11th harmonic is past the 10th, so it is not counted
    assert records.thd_percent(tone(8, 64, {11: 0.05}), 8) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("samples, periods", [(tone(8, 64, {})[:-3], 8), (tone(2, 16, {}), 2), (np.zeros(512), 8)])
def test_thd_refuses_a_record_it_cannot_read(samples, periods):
    with pytest.raises(records.RecordError):
        records.thd_percent(samples, periods)


def test_thd_refuses_a_value_that_is_not_a_number():
    wave = tone(8, 64, {})
    wave[100] = np.nan
    with pytest.raises(records.RecordError):
        records.thd_percent(wave, 8)


class SquareLaw:
    """A channel whose output is vin plus k (vin - mid)^2: THD of an amplitude A is k A / 2."""
    vdd = 1.2

    def __init__(self, k):
        self.k = k

    def transient(self, code, time, vin):
        deviation = vin - self.vdd / 2
        return vin + self.k * deviation ** 2


def test_model_thd_through_the_record_window():
    # 100 mVpp is A = 0.05 V, so k = 0.4 gives 1 %
    assert records.model_thd(SquareLaw(0.4), 31, 100, 100e3, periods=4) == pytest.approx(1.0, rel=1e-6)
    assert records.model_thd(SquareLaw(0.4), 31, 200, 100e3, periods=4) == pytest.approx(2.0, rel=1e-6)


def test_thd_agreement_within_a_factor_of_two_either_way():
    assert records.thd_agreement(0.6, 0.3) == (pytest.approx(2.0), True)
    assert records.thd_agreement(0.3, 0.6) == (pytest.approx(0.5), True)
    assert not records.thd_agreement(0.61, 0.3)[1] and not records.thd_agreement(0.3, 0.61)[1]
    with pytest.raises(records.RecordError):
        records.thd_agreement(0.3, 0.0)


# yield

def errors_to_f0(errors_pct):
    return 1e6 * (1 + np.asarray(errors_pct, float) / 100)


def test_yield_fractions_and_percentile_of_a_known_set():
    errors = np.arange(1000) / 100 + 0.005
    errors[1::2] *= -1
    figures = records.yield_figures(errors_to_f0(errors))
    assert figures["draws"] == 1000 and figures["no_f0"] == 0
    assert figures["within_5"] == pytest.approx(0.5)
    assert figures["within_2"] == pytest.approx(0.2)
    # the draw at or above the 99.7th rank of 1000 is the 998th, 9.975 %
    assert figures["percentile_pct"] == pytest.approx(9.975, abs=1e-6)


def test_yield_is_the_same_in_either_order_and_sign():
    errors = np.array([0.5, -6.0, 1.5, 4.0, -2.5, 3.0])
    forward = records.yield_figures(errors_to_f0(errors))
    backward = records.yield_figures(errors_to_f0(-errors[::-1]))
    for name in ("within_5", "within_2", "percentile_pct"):
        assert forward[name] == pytest.approx(backward[name])
    assert forward["within_5"] == pytest.approx(5 / 6) and forward["within_2"] == pytest.approx(2 / 6)
    assert forward["percentile_pct"] == pytest.approx(6.0)
    assert forward["mean_pct"] == pytest.approx(errors.mean()) and backward["mean_pct"] == pytest.approx(-errors.mean())


def test_yield_counts_a_draw_without_f0_as_outside():
    figures = records.yield_figures(errors_to_f0([0.0, 1.0, np.nan, 3.0]))
    assert figures["no_f0"] == 1
    assert figures["within_5"] == pytest.approx(0.5 + 0.25) and figures["within_2"] == pytest.approx(0.5)
    assert figures["percentile_pct"] == np.inf


def test_yield_refuses_an_empty_set():
    with pytest.raises(records.RecordError):
        records.yield_figures([])


# inputs

def test_a_missing_params_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.load_channel(str(tmp_path))


@pytest.mark.parametrize("case", ["garbled.json", "missing_key.json", "not_a_number.json"])
def test_a_garbled_params_file_fails(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "params.json")
    with pytest.raises(records.RecordError):
        records.load_channel(str(tmp_path))


def test_a_whole_params_file_loads(tmp_path):
    shutil.copy(os.path.join(ROOT, "tests", "cases", "model", "params_rough.json"), tmp_path / "params.json")
    channel = records.load_channel(str(tmp_path))
    assert 0.5e6 < channel.f0_hz(31) < 2e6


def test_thd_record_writes_its_failures(tmp_path):
    runs = tmp_path / "runs"
    (runs / "typ").mkdir(parents=True)
    (runs / "typ" / "params.json").write_text("{ not json")
    log = tmp_path / "thd.log"
    log.write_text("thd typ: code_ac=31, f0_code_mhz=0.999, thd_pct=0.35\n")
    doc = tmp_path / "thd.md"
    status = records.main(["records.py", "thd", "--runs", str(runs), "--log", str(log), "--doc", str(doc),
                           "--png", str(tmp_path / "thd.png"), "--command", "make thd-records"])
    text = doc.read_text()
    assert status == 1
    assert text.startswith("This file is generated by `make thd-records`")
    for corner in ("typ", "slow", "fast"):
        assert f"- {corner}: no model" in text
    row = [line for line in text.splitlines() if line.startswith("| typ |") and "not compared" in line]
    assert len(row) == 1 and "0.350" in row[0]


def test_read_crossings_table():
    found = records.read_crossings_table(os.path.join(CASES, "crossings.md"))
    assert found == {("ss_85C_1v08_wcs_4u5", "f0_code127_mhz"): 1.056, ("ss_85C_1v08_wcs_4u5", "f0_cal_mhz"): 1.035,
                     ("ff_85C_1v32_bcs_5u5", "f0_code0_mhz"): 0.52}


def test_read_crossings_table_refuses_a_garbled_figure(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text("| Crossing | Row | Figure | Limit | Status |\n|---|---|---|---|---|\n"
                    "| ss_85C_1v08_wcs_4u5 | f0_cal_mhz | 1,035 | 0.95 to 1.05 | met |\n")
    with pytest.raises(records.RecordError):
        records.read_crossings_table(str(path))
    with pytest.raises(records.RecordError):
        records.read_crossings_table(str(tmp_path / "none.md"))


def test_model_runs_at_every_crossing_or_at_the_short_set():
    assert len(crossings.corners("model").split(",")) == 32
    names = crossings.corners("model_short").split(",")
    assert set(crossings.CALIBRATION) <= set(names)
    hot = [name for name, process, temp, vdd, passives, iref in crossings.crossings()
           if temp == 85 and abs(iref - crossings.IREF_LOW) < 1e-9]
    assert len(hot) == 8 and set(hot) <= set(names)
    assert len(names) == len(set(names)) == 10


def write_sample(folder, number, text):
    os.makedirs(folder / f"typ_sample_{number}")
    (folder / f"typ_sample_{number}" / "command.log").write_text(text)


def test_transistor_samples_read_each_f0_by_number(tmp_path):
    write_sample(tmp_path, 2, "code_loop = 31\nf0_cal_mhz = 1.107\n")
    write_sample(tmp_path, 10, "f0_cal_mhz = 0.986\nf3db_ratio = 1.25\n")
    samples = records.transistor_samples(str(tmp_path))
    assert samples == {2: pytest.approx(1.107e6), 10: pytest.approx(0.986e6)}
    figures = records.yield_figures(list(samples.values()))
    assert figures["within_5"] == 0.5


def test_a_transistor_sample_without_f0_counts_as_outside(tmp_path):
    write_sample(tmp_path, 1, "code_loop = 31\n")
    write_sample(tmp_path, 2, "f0_cal_mhz = 1.0\n")
    samples = records.transistor_samples(str(tmp_path))
    assert samples[1] is None
    f0 = [float("nan") if value is None else value for value in samples.values()]
    assert records.yield_figures(f0)["within_5"] == 0.5


@pytest.mark.parametrize("text", ["f0_cal_mhz = fast\n", "f0_cal_mhz = 1.0\nf0_cal_mhz = 1.1\n"])
def test_a_garbled_transistor_sample_fails(tmp_path, text):
    write_sample(tmp_path, 1, text)
    with pytest.raises(records.RecordError):
        records.transistor_samples(str(tmp_path))


def test_transistor_samples_need_their_folders(tmp_path):
    with pytest.raises(records.RecordError):
        records.transistor_samples(str(tmp_path / "missing"))
    with pytest.raises(records.RecordError):
        records.transistor_samples(str(tmp_path))
    os.makedirs(tmp_path / "typ_sample_3")
    with pytest.raises(records.RecordError):
        records.transistor_samples(str(tmp_path))
