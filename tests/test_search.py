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


def bit_by_bit(f0_at, target=1e6, bits=7):
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        f0 = f0_at(trial)
        if f0 is not None and f0 <= target:
            code = trial
    low = f0_at(code)
    if code == (1 << bits) - 1:
        return code, low
    high = f0_at(code + 1)
    if high is not None and (low is None or abs(high - target) < abs(low - target)):
        return code + 1, high
    return code, low


def counted(f0_at):
    trials = set()

    def wrapped(code):
        assert 0 <= code < 128
        trials.add(code)
        return f0_at(code)
    return wrapped, trials


def range_switch_tuning(scale=1.0, overlap=0.04):
    # code[6] switches to a second range whose first code sits below the last of the first range
    def f0_at(code):
        if code < 64:
            return scale * 0.42e6 * math.sqrt((6.5 + code) / 6.5)
        return scale * 0.42e6 * math.sqrt((6.5 + 63) / 6.5) * (1 - overlap) * math.sqrt((40 + code - 64) / 40)
    return f0_at


@pytest.mark.parametrize("scale", [0.55, 0.7, 0.8, 0.9, 0.95, 1.0, 1.05, 1.2, 1.5, 2.0, 2.4])
@pytest.mark.parametrize("curve", [square_root_tuning, range_switch_tuning])
def test_nearest_code_agrees_with_the_bit_by_bit_search(curve, scale):
    f0_at = curve(scale)
    wrapped, trials = counted(f0_at)
    assert nearest_code(wrapped) == bit_by_bit(f0_at)
    assert len(trials) <= 6


def test_nearest_code_needs_fewer_trials_than_the_bit_by_bit_search():
    wrapped, trials = counted(square_root_tuning())
    nearest_code(wrapped)
    assert len(trials) <= 5
    sar, sar_trials = counted(square_root_tuning())
    bit_by_bit(sar)
    assert len(trials) < len(sar_trials)


def test_nearest_code_stays_in_the_range_that_the_msb_selects():
    # code 63 is above the target and code 64 below it, so the upper range is searched
    f0_at = range_switch_tuning(1.0, overlap=0.3)
    assert f0_at(63) > 1e6 >= f0_at(64)
    code, _ = nearest_code(f0_at)
    assert code >= 64 and code == bit_by_bit(f0_at)[0]


def test_nearest_code_follows_the_target():
    f0_at = square_root_tuning()
    low = nearest_code(f0_at, target=0.8e6)[0]
    high = nearest_code(f0_at, target=1.2e6)[0]
    assert low < nearest_code(f0_at)[0] < high
