import dataclasses

import numpy as np

CODES = 128
BITS = 7

# units of 62.5 nA at 5 uA of iref: bit k is 2^(k+1) units, the base 13, the rounding cell 1 and the
# correction cell N, which leaves at done (N > 0) or joins at done (N < 0)
BASE_UNITS = 13
ROUNDING_UNITS = 1


@dataclasses.dataclass(frozen=True)
class Dac:
    i0_ua: np.ndarray
    i0_cal_ua: np.ndarray
    sigma_unit: float
    unit_ua: float
    correction_units: int
    # error of each output's I0 in uA, done low and done high at each code, from a mismatch draw
    error_a: np.ndarray = None
    error_b: np.ndarray = None

    def i0(self, code, done=True, output="a"):
        table = self.i0_ua if done else self.i0_cal_ua
        value = table[code]
        error = self.error_a if output == "a" else self.error_b
        if error is not None:
            value = value + error[int(bool(done))][code]
        return value

    @property
    def lsb_ua(self):
        return 2.0 * self.unit_ua


def draw_errors(dac, rng):
    """I0 error of each output in uA, done low and done high at each code, with every unit cell drawn
    on its own: the base, each bit, the rounding cell (done high) and the correction cell (done low, or
    done high where the correction is negative)."""
    codes = np.arange(CODES)
    errors = []
    for _ in range(2):
        sigma = dac.sigma_unit * dac.unit_ua
        base = rng.normal(0.0, sigma * np.sqrt(BASE_UNITS))
        rounding = rng.normal(0.0, sigma * np.sqrt(ROUNDING_UNITS))
        correction = rng.normal(0.0, sigma * np.sqrt(abs(dac.correction_units)))
        bits = sum(((codes >> bit) & 1) * rng.normal(0.0, sigma * np.sqrt(2 ** (bit + 1))) for bit in range(BITS))
        # a negative correction feeds the output after done instead of before it
        low, high = (correction, 0.0) if dac.correction_units >= 0 else (0.0, correction)
        errors.append(np.stack([base + low + bits, base + rounding + high + bits]))
    return errors
