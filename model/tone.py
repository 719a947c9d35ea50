import dataclasses

import numpy as np

HARMONICS = 64


@dataclasses.dataclass(frozen=True)
class Tone:
    half_step_v: float
    period_s: float = 1e-6
    # the transistors' vout at the strobes after a rising and a falling edge under the tone, less the
    # linear response's, read at one code
    residue_v: tuple = (0.0, 0.0)

    def orders(self, count=HARMONICS):
        return 2 * np.arange(count) + 1

    def frequencies(self, count=HARMONICS):
        return self.orders(count) / self.period_s


def steady_state(tone, gains, times_s):
    """Deviation of a filtered square wave of +-half_step from its mean, with gains the complex
    response at each odd harmonic and a rising edge at t = 0."""
    orders = tone.orders(len(gains))
    omega = 2 * np.pi / tone.period_s
    times = np.atleast_1d(np.asarray(times_s, float))
    terms = (4 * tone.half_step_v / (np.pi * orders))[None, :] * np.imag(
        gains[None, :] * np.exp(1j * omega * orders[None, :] * times[:, None]))
    return terms.sum(axis=1)
