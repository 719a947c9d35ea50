"""Figures from ngspice wrdata files: AC response, THD, edge times and averages."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
            if len(values) != columns or not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, got {len(values)}")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    return np.array(rows)


def read_ac(path):
    data = read_columns(path, 3)
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return freq, data[:, 1] + 1j * data[:, 2]


def read_wave(path, signals=1):
    # wrdata repeats the time column before every vector
    data = read_columns(path, 2 * signals)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(signals)]


def read_op(path, signals):
    """One operating point written by wrdata: the plot's scale, then each value, in pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in open(path) if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * signals:
        raise MeasureError(f"{path}: expected one row of {2 * signals} numbers")
    try:
        values = [float(field) for field in rows[0]]
    except ValueError:
        raise MeasureError(f"{path}: not a number row: {' '.join(rows[0])[:60]}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: values are not finite")
    return values[1::2]


def log_interpolate(freq, values, level, index):
    # crossing between points index and index + 1, linear in log frequency
    x0, x1 = math.log10(freq[index]), math.log10(freq[index + 1])
    y0, y1 = values[index], values[index + 1]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def first_fall_through(freq, values, level):
    below = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if len(below) == 0:
        raise MeasureError(f"response never falls through {level:.3g}")
    return log_interpolate(freq, values, level, below[0])


def ac_figures(freq, response):
    """f0 is the first 90 degree lag; f3db is the first point 3 dB under the lowest frequency's gain."""
    if abs(response[0]) == 0:
        raise MeasureError("no response at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360.0 * round(phase[0] / 360.0)
    gain_db = 20 * np.log10(np.abs(response))
    dc_gain_db = gain_db[0]
    f0 = first_fall_through(freq, phase, -90.0)
    f3db = first_fall_through(freq, gain_db, dc_gain_db - 3.0)
    return {
        "f0": f0,
        "f3db": f3db,
        "f3db_ratio": f3db / f0,
        "dc_gain_db": dc_gain_db,
        "peaking_db": float(np.max(gain_db) - dc_gain_db),
    }


def unity_crossing(freq, loop):
    """First fall of |T| through unity: the point before it, the frequency, and its share of that step in
    log frequency."""
    gain_db = 20 * np.log10(np.abs(loop))
    if gain_db[0] <= 0:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    crossing = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(crossing) == 0:
        raise MeasureError("loop gain never falls through unity")
    index = crossing[0]
    unity = log_interpolate(freq, gain_db, 0.0, index)
    share = (math.log10(unity) - math.log10(freq[index])) / (math.log10(freq[index + 1]) - math.log10(freq[index]))
    return index, unity, share


def loop_margin(freq, loop):
    """Phase margin of a negative-feedback loop gain T at its first fall through unity."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * round(phase[0] / 360.0)
    index, unity, share = unity_crossing(freq, loop)
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")
    phase_at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + phase_at_unity, unity


def peaking_margin(freq, response):
    """Phase margin of a loop seen only from its closed-loop peaking, by the second-order relation.
    With no peaking the loop is at least as damped as zeta = 0.707, and 65.5 degrees is returned as a floor."""
    peak = float(np.max(np.abs(response)) / abs(response[0]))
    zeta_squared = (1 - math.sqrt(1 - 1 / peak ** 2)) / 2 if peak > 1.0001 else 0.5
    zeta = math.sqrt(zeta_squared)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta_squared ** 2) - 2 * zeta_squared)))


def thd_percent(time, value, frequency, periods, harmonics=10):
    """THD of the last whole periods, resampled evenly; harmonics 2 to 10 against the fundamental."""
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    points = 64 * harmonics * periods
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples - samples.mean())
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    rest = [abs(spectrum[periods * order]) for order in range(2, harmonics + 1)]
    return 100.0 * math.sqrt(sum(part ** 2 for part in rest)) / fundamental


def tone_response(time, vin, vout, tones, start, stop):
    """Complex gain of vout over vin at each tone, from an even grid over a window of whole periods."""
    span = stop - start
    for tone in tones:
        cycles = tone * span
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasureError(f"{tone:.6g} Hz does not fit a whole number of periods in {span:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s is outside the record")
    points = 8192
    grid = start + np.arange(points) * (span / points)
    spectrum_in = np.fft.rfft(np.interp(grid, time, vin))
    spectrum_out = np.fft.rfft(np.interp(grid, time, vout))
    gains = []
    for tone in tones:
        index = int(round(tone * span))
        if abs(spectrum_in[index]) < 1e-9 * points:
            raise MeasureError(f"no input at {tone:.6g} Hz")
        gains.append(spectrum_out[index] / spectrum_in[index])
    return np.array(gains)


def crossing_time(time, value, level, rising=True, after=0.0):
    if rising:
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level) & (time[1:] > after))[0]
    else:
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level) & (time[1:] > after))[0]
    if len(hits) == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} through {level:.3g} after {after:.3g} s")
    index = hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_outside(time, value, centre, tolerance, start, stop):
    """Last instant in the window at which value is more than tolerance away from centre, or start if never."""
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(value - centre) > tolerance))[0]
    if len(outside) == 0:
        return start
    index = outside[-1]
    if index + 1 >= len(time) or time[index + 1] > stop:
        raise MeasureError(f"still outside the band at {time[index]:.4g} s, the end of the window")
    # interpolate to the band's edge on the side that the signal is on
    edge = centre + np.sign(value[index] - centre) * tolerance
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0)


def extreme_between(time, value, start, stop, highest):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s is outside the record")
    inside = value[(time >= start) & (time <= stop)]
    return float(inside.max() if highest else inside.min())


def settling_time(time, value, tolerance, after):
    """First instant after which value stays within a relative tolerance of its last microsecond's mean.
    The value must then stay there for 2 us at least, or it is still drifting."""
    final = mean_between(time, value, time[-1] - 1e-6, time[-1])
    if final == 0:
        raise MeasureError("the final value is zero")
    outside = np.nonzero((np.abs(value - final) > tolerance * abs(final)) & (time >= after))[0]
    if len(outside) == 0:
        return after
    index = outside[-1]
    if index + 1 >= len(time) or time[-1] - time[index] < 2e-6:
        raise MeasureError("the value does not settle within the record")
    return float(time[index + 1])


def crossing_delays(time, tone, signal, reference, level, start, stop, limit=400e-9):
    """Delay from each tone edge in the window to the first crossing of signal through reference in the same
    direction, which must come within limit: (delays after rising edges, delays after falling edges)."""
    difference = signal - reference
    delays = ([], [])
    for rising in (True, False):
        if rising:
            edges = np.nonzero((tone[:-1] < level) & (tone[1:] >= level))[0]
        else:
            edges = np.nonzero((tone[:-1] > level) & (tone[1:] <= level))[0]
        for index in edges:
            edge = time[index + 1]
            if not start <= edge <= stop:
                continue
            cross = crossing_time(time, difference, 0.0, rising=rising, after=edge)
            if cross - edge > limit:
                raise MeasureError(f"no crossing within {limit * 1e9:.0f} ns of the tone edge at {edge:.4g} s")
            delays[0 if rising else 1].append(cross - edge)
    if not delays[0] or not delays[1]:
        raise MeasureError(f"no rising and falling tone edges between {start:.3g} and {stop:.3g} s")
    return delays


def mean_between(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s is outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(argv, handlers):
    if len(argv) != 2 or argv[1] not in handlers:
        print(f"usage: {argv[0]} {'|'.join(sorted(handlers))}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        handlers[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0
