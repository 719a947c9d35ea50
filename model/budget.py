import dataclasses

import numpy as np

from .loop import calibrate
from .tone import steady_state

TARGET_HZ = 1e6
SETTLE_PERIODS = 12
STEP_S = 2e-9
RANDOM_DRAWS = 4000
RANDOM_SEED = 1
SMALL = 0.05


@dataclasses.dataclass(frozen=True)
class Budget:
    """Terms of calibrated f0's error in %, each against the one before it, as in the error table of the
    architecture; random_mean_pct and random_p95_pct are the random offset's share under the tie rule."""
    harmonics_pct: float
    large_signal_pct: float
    delay_pct: float
    tie_pct: float
    offsets_ripple_pct: float
    quantization_pct: float
    correction_pct: float
    random_mean_pct: float
    random_p95_pct: float
    slope_mv_per_pct: float
    code: int
    f0_loop_hz: float

    @property
    def systematic_pct(self):
        return (self.harmonics_pct + self.large_signal_pct + self.delay_pct + self.tie_pct
                + self.offsets_ripple_pct + self.quantization_pct + self.correction_pct)


def strobe_level(channel, i0_ua, delay=True):
    """vout against its mean at the strobe after a rising tone edge, linear, with the comparator's delay."""
    tone = channel.tone
    gains = channel.response_at((i0_ua, i0_ua), tone.frequencies())
    seen = tone.period_s / 4 - (channel.comparator.delay_ns * 1e-9 if delay else 0.0)
    return float(steady_state(tone, gains, [seen])[0])


def ripple(channel, i0_ua):
    tone = channel.tone
    freqs = tone.frequencies()
    gains = channel.response_at((i0_ua, i0_ua), freqs) * channel.averager.response(2j * np.pi * freqs)
    return float(steady_state(tone, gains, [tone.period_s / 4])[0])


def solve(function, low, high, iterations=60):
    """I0 at which a function that rises with I0 crosses zero, by bisection in log I0."""
    if function(low) > 0 or function(high) < 0:
        raise ValueError("the strobe level does not cross zero over the DAC's range")
    for _ in range(iterations):
        middle = np.sqrt(low * high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return np.sqrt(low * high)


def large_signal_levels(channel, i0_ua, scale=1.0):
    """Strobe levels after rising and after falling edges (the latter negated) from the large-signal
    transient of the tone scaled by scale, which starts in the middle of a low half period as the logic's
    does. The levels are divided by scale."""
    tone = channel.tone
    period = tone.period_s
    mid = channel.vdd / 2
    time = np.arange(0.0, SETTLE_PERIODS * period + STEP_S / 2, STEP_S)
    # rising edges at a quarter period past each whole period, falling edges half a period later
    phase = ((time + period / 4) % period) / period
    step = scale * tone.half_step_v
    vin = np.where(phase < 0.5, mid - step, mid + step)
    vout = channel.transient_at((i0_ua, i0_ua), time, vin, step_s=STEP_S)
    start = (SETTLE_PERIODS - 1) * period
    last = (time >= start) & (time < start + period)
    mean = float(np.mean(vout[last]))
    seen = period / 4 - channel.comparator.delay_ns * 1e-9
    rising = np.interp(start + period / 4 + seen, time, vout) - mean
    falling = np.interp(start + 3 * period / 4 + seen, time, vout) - mean
    return float(rising) / scale, float(-falling) / scale


def budget(channel):
    """The error terms of calibrated f0, from the model's own transfer function, transient and search."""
    low = 0.5 * min(channel.dac.i0_cal_ua)
    high = 2.0 * max(channel.dac.i0_cal_ua)

    # sine: f0 at the tone; square wave: the strobe's zero with and without the comparator's delay
    sine = solve(lambda i0: channel.f0_at((i0, i0)) - TARGET_HZ, low, high)
    square = solve(lambda i0: strobe_level(channel, i0, delay=False), low, high)
    delayed = solve(lambda i0: strobe_level(channel, i0), low, high)
    f0_sine = channel.f0_at((sine, sine))
    f0_square = channel.f0_at((square, square))
    f0_delayed = channel.f0_at((delayed, delayed))

    # the strobe level's slope against f0, mV per %
    up, down = delayed * 1.01, delayed / 1.01
    slope = (1e3 * (strobe_level(channel, up) - strobe_level(channel, down))
             / (100 * np.log(channel.f0_at((up, up)) / channel.f0_at((down, down)))))

    # offsets and ripple: under the tie rule a bit clears only when both edges' votes agree, so the
    # search ends where the level reaches the ripple plus the offsets' size. The transistors' residue under
    # the tone, where the table has one, is part of the search's level, and the later edge decides.
    offset = 1e-3 * (channel.comparator.offset_mv - channel.averager.offset_mv)
    residue_rising, residue_falling = channel.tone.residue_v
    later = min(residue_rising, -residue_falling)
    moved = solve(lambda i0: strobe_level(channel, i0) + later, low, high)
    settled = solve(lambda i0: strobe_level(channel, i0) + later - ripple(channel, i0) - abs(offset), low, high)
    f0_moved = channel.f0_at((moved, moved))
    f0_settled = channel.f0_at((settled, settled))

    if residue_rising or residue_falling:
        rising, falling = residue_rising, -residue_falling
        linear = 0.0
    else:
        # the large-signal levels at the settled I0 against those of a tone a twentieth of the size, because
        # the transient leaves out the stages' lags that the linear level has
        rising, falling = large_signal_levels(channel, settled)
        linear = np.mean(large_signal_levels(channel, settled, SMALL))
    mean = 0.5 * (rising + falling)
    large_signal = -1e3 * (mean - linear) / slope
    tie = 1e3 * (mean - min(rising, falling)) / slope

    # the search itself, its quantization and the correction at done
    code, f0_loop = calibrate(channel)
    f0_code = channel.f0_hz(code, done=False)

    # random offsets, one-sided under the tie rule
    sigma = np.hypot(channel.comparator.sigma_mv, channel.averager.sigma_mv)
    draws = np.random.default_rng(RANDOM_SEED).normal(1e3 * offset, sigma, RANDOM_DRAWS)
    shift = (np.abs(draws) - abs(1e3 * offset)) / slope

    return Budget(
        harmonics_pct=100 * (f0_square / f0_sine - 1),
        large_signal_pct=float(large_signal),
        delay_pct=100 * (f0_delayed / f0_square - 1),
        tie_pct=float(tie),
        offsets_ripple_pct=100 * (f0_settled / f0_moved - 1),
        quantization_pct=100 * (f0_code / f0_settled - 1),
        correction_pct=100 * (f0_loop / f0_code - 1),
        random_mean_pct=float(np.mean(shift)),
        random_p95_pct=float(np.percentile(shift, 95)),
        slope_mv_per_pct=float(slope),
        code=int(code),
        f0_loop_hz=float(f0_loop),
    )
