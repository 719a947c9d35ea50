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
