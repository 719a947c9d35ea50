import numpy as np

HARMONICS = 7
SETTLE_PERIODS = 10
READ_PERIODS = 10
STEP_S = 20e-9


def thd_pct(wave, periods):
    """THD of a record of whole periods of one tone, harmonics 2 to 7, in % of the fundamental."""
    wave = np.asarray(wave, float)
    if periods < 1 or len(wave) < 2 * HARMONICS * periods + 1 or not np.all(np.isfinite(wave)):
        raise ValueError("THD needs a finite record of whole periods with enough points for the 7th harmonic")
    spectrum = np.abs(np.fft.rfft(wave - wave.mean()))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("the record has no fundamental")
    harmonics = spectrum[periods * np.arange(2, HARMONICS + 1)]
    return float(100 * np.sqrt(np.sum(harmonics ** 2)) / fundamental)


def channel_thd_pct(channel, code, amplitude_v=0.05, freq_hz=1e5, offset_v=0.0):
    """THD of vout from the large-signal transient with a sine of the given amplitude at vin, done high."""
    period = 1.0 / freq_hz
    count = int(round(period / STEP_S))
    time = np.arange((SETTLE_PERIODS + READ_PERIODS) * count) * (period / count)
    vin = channel.vdd / 2 + offset_v + amplitude_v * np.sin(2 * np.pi * freq_hz * time)
    vout = channel.transient(code, time, vin, step_s=5e-9)
    return thd_pct(vout[SETTLE_PERIODS * count:], READ_PERIODS)
