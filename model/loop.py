import numpy as np

from .comparator import clear_vote, decides_high
from .dac import BITS
from .tone import steady_state

# votes come from both strobes of the last two of the four tone periods of a bit
VOTE_PERIODS = 2


def strobe_levels(channel, code):
    """vout against the mean at the strobes after a rising and after a falling tone edge, in V, with the
    loop's I0 (done low). Each strobe is a quarter tone period after its edge, and the comparator sees vout
    its own delay earlier. The transistors' residue under the tone is added to the linear levels."""
    tone = channel.tone
    freqs = tone.frequencies()
    gains = channel.response(code, freqs, done=False)
    strobe = tone.period_s / 4
    seen = strobe - channel.comparator.delay_ns * 1e-9
    signal = steady_state(tone, gains, [seen, seen + tone.period_s / 2])
    ripple = steady_state(tone, gains * channel.averager.response(2j * np.pi * freqs),
                          [strobe, strobe + tone.period_s / 2])
    offset = 1e-3 * channel.averager.offset_mv
    return signal + np.array(tone.residue_v) - ripple - offset


def votes(channel, code, rng=None):
    """Clear votes of one trial code: rising and falling strobes of the last two tone periods."""
    rising, falling = strobe_levels(channel, code)
    sigma = 1e-6 * channel.noise.uvrms if rng is not None else 0.0
    count = 0
    for _ in range(VOTE_PERIODS):
        for level, edge in ((rising, True), (falling, False)):
            noisy = level + (rng.normal(0.0, sigma) if sigma else 0.0)
            high = decides_high(noisy, 0.0, channel.comparator.offset_mv)
            count += clear_vote(high, edge)
    return count


def calibrate(channel, rng=None):
    """The search of lift_control: seven bits from the MSB, three or four clear votes clear the trial bit
    and a 2:2 tie keeps it. With rng, each strobe gets the output noise as a random sample. Returns the
    code and the channel's f0 at that code with done high."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if votes(channel, trial, rng) < 3:
            code = trial
    return code, channel.f0_hz(code, done=True)
