import dataclasses

import numpy as np

ITERATIONS = 8


@dataclasses.dataclass(frozen=True)
class Rational:
    """gain (1 + zero s) / (1 + lag s + lag2 s^2), with zero and lag in s and lag2 in s^2: the form that every
    block's small-signal response is fitted to."""
    gain: float
    zero: float = 0.0
    lag: float = 0.0
    lag2: float = 0.0

    def __call__(self, s):
        return self.gain * (1.0 + self.zero * s) / (1.0 + self.lag * s + self.lag2 * s * s)


def fit_rational(freq_hz, response):
    """Least-squares fit of the rational form to complex response points, linear in
    (gain, gain zero, lag, lag2) once both sides are multiplied by the denominator."""
    freq_hz = np.asarray(freq_hz, float)
    response = np.asarray(response, complex)
    if freq_hz.shape != response.shape or len(freq_hz) < 2:
        raise ValueError("a response fit needs two frequencies at least, with one complex value each")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("response points must be finite and non-zero")
    s = 2j * np.pi * freq_hz
    columns = np.stack([np.ones_like(s), s, -response * s, -response * s * s], axis=1)
    # scale each unknown so that the columns are of like size
    scale = np.abs(columns).max(axis=0)
    weight = np.ones(len(s))
    # Sanathanan-Koerner iterations: each row is divided by the last denominator, so that points above
    # the poles are not outweighed by their factor of s
    for _ in range(ITERATIONS):
        rows = columns * weight[:, None] / scale
        matrix = np.concatenate([rows.real, rows.imag])
        target = np.concatenate([(response * weight).real, (response * weight).imag])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        solution = solution / scale
        denominator = np.abs(1.0 + solution[2] * s + solution[3] * s * s)
        if np.any(denominator == 0):
            raise ValueError("fitted denominator vanishes at a measured frequency")
        weight = 1.0 / denominator
    gain = solution[0]
    if gain == 0:
        raise ValueError("fitted gain is zero")
    return Rational(gain=float(gain), zero=float(solution[1] / gain), lag=float(solution[2]), lag2=float(solution[3]))
