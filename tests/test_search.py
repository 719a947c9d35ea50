import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from search import nearest_code


def square_root_tuning(scale=1.0):
    # f0 of the filter follows sqrt(I0), with I0 = 6.5 + code LSB
    return lambda code: scale * 0.42e6 * math.sqrt((6.5 + code) / 6.5)


def test_nearest_code_of_a_known_curve():
    f0_at = square_root_tuning()
    code, f0 = nearest_code(f0_at)
    best = min(range(128), key=lambda trial: abs(f0_at(trial) - 1e6))
    assert code == best
    assert f0 == pytest.approx(f0_at(best))


def test_nearest_code_picks_the_upper_neighbour_when_it_is_nearer():
    # f0 below 1 MHz at code 40 by 0.9 %, above at code 41 by 0.1 %
    curve = {40: 0.991e6, 41: 1.001e6}
    code, f0 = nearest_code(lambda trial: curve.get(trial, 0.5e6 if trial < 40 else 1.5e6))
    assert (code, f0) == (41, 1.001e6)
    curve = {40: 0.999e6, 41: 1.009e6}
    assert nearest_code(lambda trial: curve.get(trial, 0.5e6 if trial < 40 else 1.5e6))[0] == 40


def test_nearest_code_treats_a_missing_f0_as_too_high():
    f0_at = square_root_tuning()
    broken = lambda code: None if code >= 64 else f0_at(code)
    assert nearest_code(broken)[0] == nearest_code(f0_at)[0]


def test_nearest_code_at_the_range_ends():
    assert nearest_code(square_root_tuning(0.1))[0] == 127
    assert nearest_code(square_root_tuning(10.0))[0] == 0


def test_nearest_code_follows_the_target():
    f0_at = square_root_tuning()
    low = nearest_code(f0_at, target=0.8e6)[0]
    high = nearest_code(f0_at, target=1.2e6)[0]
    assert low < nearest_code(f0_at)[0] < high
