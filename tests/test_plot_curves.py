import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

from measure import MeasureError
from plot_curves import f0_by_code, main


def write_q1_response(path, f0):
    lines = []
    for index in range(161):
        freq = 1e4 * 10 ** (index / 40)
        ratio = freq / f0
        response = 1 / complex(1 - ratio ** 2, ratio)
        lines.append(f"{freq:.6e} {response.real:.9e} {response.imag:.9e}\n")
    path.write_text("".join(lines))


def test_f0_of_each_code_is_read_from_its_file(tmp_path):
    write_q1_response(tmp_path / "ac_code_0.txt", 0.4e6)
    write_q1_response(tmp_path / "ac_code_127.txt", 1.6e6)
    f0 = f0_by_code(str(tmp_path))
    assert list(f0) == [0, 127]
    assert f0[0] == pytest.approx(0.4e6, rel=1e-3)
    assert f0[127] == pytest.approx(1.6e6, rel=1e-3)


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        f0_by_code(str(tmp_path))


def test_missing_corner_fails(tmp_path):
    assert main(["plot_curves", str(tmp_path), str(tmp_path / "a.png"), str(tmp_path / "b.png")]) == 1
