import dataclasses

import numpy as np

CODES = 128
BITS = 7

# units of 62.5 nA at 5 uA of iref: bit k is 2^(k+1) units, the base 13, the rounding cell 1 and the
# correction cell N, which leaves at done
BASE_UNITS = 13
ROUNDING_UNITS = 1


@dataclasses.dataclass(frozen=True)
class Dac:
    i0_ua: np.ndarray
    i0_cal_ua: np.ndarray
    sigma_unit: float
    unit_ua: float
    correction_units: int
    # relative error of each output's I0 at each code, from a mismatch draw (zero when nominal)
    error_a: np.ndarray = None
    error_b: np.ndarray = None

    def i0(self, code, done=True, output="a"):
        table = self.i0_ua if done else self.i0_cal_ua
        value = table[code]
        error = self.error_a if output == "a" else self.error_b
        if error is not None:
            value = value * (1.0 + error[code])
        return value

    @property
    def lsb_ua(self):
        return 2.0 * self.unit_ua


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def units(code, done):
    """Unit cells that feed one output at a code."""
    count = BASE_UNITS + 2 * code
    return count + ROUNDING_UNITS if done else count


def fit_unit(codes, currents_ua):
    """Slope and intercept of I0 against code (least squares), in uA per code and uA."""
    codes = np.asarray(codes, float)
    currents_ua = np.asarray(currents_ua, float)
    if codes.shape != currents_ua.shape or len(codes) < 2:
        raise ValueError("DAC fit needs at least two codes with one current each")
    slope, intercept = np.polyfit(codes, currents_ua, 1)
    return slope, intercept


def superpose(zero_ua, bit_ua):
    """I0 at every code from code 0 and the step of each bit alone."""
    if len(bit_ua) != BITS:
        raise ValueError(f"expected {BITS} bit steps, got {len(bit_ua)}")
    table = np.empty(CODES)
    for code in range(CODES):
        table[code] = zero_ua + sum(step for step, bit in zip(bit_ua, code_bits(code)) if bit)
    return table


def draw_errors(dac, rng):
    """Relative I0 error of each output at each code: every unit cell of the kit's units drawn alone."""
    errors = []
    for _ in range(2):
        base = rng.normal(0.0, dac.sigma_unit * np.sqrt(BASE_UNITS))
        rounding = rng.normal(0.0, dac.sigma_unit)
        correction = rng.normal(0.0, dac.sigma_unit * np.sqrt(max(dac.correction_units, 1)))
        bits = [rng.normal(0.0, dac.sigma_unit * np.sqrt(2 ** (bit + 1))) for bit in range(BITS)]
        table = np.empty(CODES)
        for code in range(CODES):
            extra = base + rounding + sum(step for step, bit in zip(bits, code_bits(code)) if bit)
            table[code] = extra * dac.unit_ua / dac.i0_ua[code]
        errors.append(table)
    return errors
