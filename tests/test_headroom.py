import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import post
from measure import MeasureError

NMOS = "@n.xcore.xcell1.{}.nsg13_lv_nmos[{}]"
PMOS = "@n.xcore.xout.{}.nsg13_lv_pmos[{}]"


def write_probes(path, time, columns):
    names = ["time"] + [name for name, _ in columns]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for index, t in enumerate(time):
            handle.write(f" {t:.8e} " + " ".join(f"{values[index]:.8e}" for _, values in columns) + "\n")


def tone(time, mean, swing):
    return mean + swing * np.sign(np.sin(2 * np.pi * 1e6 * time + 0.1))


TIME = np.linspace(0, 8e-6, 1601)


def probe_columns(first_margin, second_margin, weak_low):
    # a saturated nmos whose vds dips with the tone, a pmos reported with negative signs,
    # and two weak-inversion devices with vds alone
    return [
        (NMOS.format("xmsinkc", "vds"), tone(TIME, 0.15 + first_margin + 0.04, 0.04)),
        (NMOS.format("xmsinkc", "vdss"), np.full_like(TIME, 0.15)),
        (PMOS.format("xml1", "vds"), -np.full_like(TIME, 0.20 + second_margin)),
        (PMOS.format("xml1", "vdss"), -np.full_like(TIME, 0.20)),
        (NMOS.format("xma1_pm", "vds"), tone(TIME, weak_low + 0.05, 0.05)),
        (NMOS.format("xma3_pm", "vds"), np.full_like(TIME, 0.4)),
    ]


def test_worst_margin_over_the_tone(tmp_path):
    write_probes(tmp_path / "hr.txt", TIME, probe_columns(0.060, 0.120, 0.180))
    time, devices = post.read_probes(str(tmp_path / "hr.txt"))
    (sat, sat_device), (weak, weak_device) = post.worst_margins(devices)
    assert sat == pytest.approx(0.060, abs=1e-6)
    assert sat_device == "xcore.xcell1.xmsinkc"
    assert weak == pytest.approx(0.180, abs=1e-6)
    assert weak_device == "xcore.xcell1.xma1_pm"


def test_worst_margin_picks_the_lower_in_both_orders(tmp_path):
    for first, second, device in ((0.030, 0.090, "xcore.xcell1.xmsinkc"), (0.090, 0.030, "xcore.xout.xml1")):
        write_probes(tmp_path / "hr.txt", TIME, probe_columns(first, second, 0.2))
        _, devices = post.read_probes(str(tmp_path / "hr.txt"))
        (sat, sat_device), _ = post.worst_margins(devices)
        assert sat == pytest.approx(0.030, abs=1e-6)
        assert sat_device == device


def test_a_device_out_of_saturation_gives_a_negative_margin(tmp_path):
    write_probes(tmp_path / "hr.txt", TIME, probe_columns(-0.045, 0.1, 0.2))
    _, devices = post.read_probes(str(tmp_path / "hr.txt"))
    (sat, _), _ = post.worst_margins(devices)
    assert sat == pytest.approx(-0.045, abs=1e-6)


def run_headroom(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "post.py"), "headroom"],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_headroom_skips_the_first_periods(tmp_path):
    # a dip before the tone has settled must not count, one after it must
    early = probe_columns(0.08, 0.1, 0.2)
    early[0] = (early[0][0], np.where(TIME < 2e-6, 0.05, early[0][1]))
    write_probes(tmp_path / "hr_code.txt", TIME, early)
    late = probe_columns(0.08, 0.1, 0.2)
    late[4] = (late[4][0], np.where(TIME > 6e-6, 0.07, late[4][1]))
    write_probes(tmp_path / "hr_top.txt", TIME, late)
    result = run_headroom(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["sat_margin_mv"]) == pytest.approx(80.0, abs=1e-3)
    assert float(figures["wi_vds_mv"]) == pytest.approx(200.0, abs=1e-3)
    assert float(figures["wi_vds_top_mv"]) == pytest.approx(70.0, abs=1e-3)


def test_headroom_fails_without_its_records(tmp_path):
    write_probes(tmp_path / "hr_code.txt", TIME, probe_columns(0.08, 0.1, 0.2))
    assert run_headroom(tmp_path).returncode != 0


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "hr.txt"
    write_probes(path, TIME, probe_columns(0.08, 0.1, 0.2))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.read_probes(str(path))
    write_probes(path, TIME, [("v(vout)", np.ones_like(TIME))])
    with pytest.raises(MeasureError):
        post.read_probes(str(path))


def test_probes_without_weak_devices_fail(tmp_path):
    write_probes(tmp_path / "hr.txt", TIME, probe_columns(0.08, 0.1, 0.2)[:4])
    _, devices = post.read_probes(str(tmp_path / "hr.txt"))
    with pytest.raises(MeasureError):
        post.worst_margins(devices)
