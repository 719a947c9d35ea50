import numpy as np

from .dac import BASE_UNITS, CODES, ROUNDING_UNITS
from .response import fit_rational


class FitError(Exception):
    pass


def _array(values, name, count=None, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds something that is not a number")
    if array.ndim != 1 or len(array) < minimum:
        raise FitError(f"{name} needs {minimum} values at least, got {array.size}")
    if count is not None and len(array) != count:
        raise FitError(f"{name} has {len(array)} values, expected {count}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def dac_tables(codes, low_ua, high_ua):
    """I0 at every code with done low and high, from straight lines through the measured codes. The slope is
    two units a code; with done high the base is 13 units and the rounding unit, with done low the base and
    the correction cell, whose size follows from the intercept."""
    codes = _array(codes, "DAC codes", minimum=3)
    low_ua = _array(low_ua, "I0 with done low", len(codes))
    high_ua = _array(high_ua, "I0 with done high", len(codes))
    if np.any(low_ua <= 0) or np.any(high_ua <= 0):
        raise FitError("I0 must be positive at every measured code")
    slope_low, base_low = np.polyfit(codes, low_ua, 1)
    slope_high, base_high = np.polyfit(codes, high_ua, 1)
    if slope_low <= 0 or slope_high <= 0:
        raise FitError("I0 does not rise with the code")
    unit = (slope_low + slope_high) / 4.0
    table = np.arange(CODES)
    residual = max(np.max(np.abs(np.polyval([slope_low, base_low], codes) / low_ua - 1)),
                   np.max(np.abs(np.polyval([slope_high, base_high], codes) / high_ua - 1)))
    return {
        "i0_ua": list(base_high + slope_high * table),
        "i0_cal_ua": list(base_low + slope_low * table),
        "unit_ua": float(unit),
        "lsb_ua": float(2 * unit),
        "correction_units": float(base_low / unit - BASE_UNITS),
        "base_units": float(base_high / unit - ROUNDING_UNITS),
        "done_step_lsb": float((base_high - base_low) / (2 * unit)),
        "linearity_pct": float(100 * residual),
    }


def cell_responses(freq_hz, gm_rows):
    """One rational fit of the cell's transconductance at each I0 (rows of complex gm against freq_hz)."""
    freq_hz = _array(freq_hz, "cell AC frequencies", minimum=3)
    fits = []
    for index, row in enumerate(gm_rows):
        row = np.asarray(row, complex)
        if row.shape != freq_hz.shape or not np.all(np.isfinite(row)):
            raise FitError(f"cell AC row {index} does not match its frequencies")
        if np.real(row[0]) <= 0:
            raise FitError(f"cell AC row {index}: gm is not positive at the lowest frequency")
        fits.append(fit_rational(freq_hz, row))
    return fits


def square_law_shape(dv, current, span):
    """k2 and k3 of current = gm dv (1 + k2 dv + k3 dv^2) + c0 over |dv| <= span, and the curve's own gm."""
    dv = _array(dv, "cell sweep voltages", minimum=7)
    current = _array(current, "cell sweep currents", len(dv))
    inside = np.abs(dv) <= span
    if np.count_nonzero(inside) < 7 or dv[inside].min() > -0.5 * span or dv[inside].max() < 0.5 * span:
        raise FitError(f"the cell sweep does not cover +-{span} V about the state level")
    cubic, square, linear, _ = np.polyfit(dv[inside], current[inside], 3)
    if linear <= 0:
        raise FitError("the cell's current does not rise with its P input")
    return square / linear, cubic / linear, linear


def branch(freq_hz, admittance):
    """C and the series R of a capacitor branch from its admittance."""
    freq_hz = _array(freq_hz, "branch frequencies", minimum=2)
    admittance = np.asarray(admittance, complex)
    if admittance.shape != freq_hz.shape or np.any(admittance == 0):
        raise FitError("branch admittance does not match its frequencies")
    impedance = 1.0 / admittance
    capacitance = -1.0 / (2 * np.pi * freq_hz * impedance.imag)
    if np.any(capacitance <= 0):
        raise FitError("branch admittance is not capacitive")
    return float(np.mean(capacitance)), float(np.mean(impedance.real))


def node(freq_hz, admittance):
    """Conductance and capacitance of an admittance g + s C."""
    freq_hz = _array(freq_hz, "node frequencies", minimum=2)
    admittance = np.asarray(admittance, complex)
    if admittance.shape != freq_hz.shape:
        raise FitError("node admittance does not match its frequencies")
    return float(np.mean(admittance.real)), float(np.mean(admittance.imag / (2 * np.pi * freq_hz)))


def spread(samples, name, minimum=4):
    """Mean and sample sigma of a fixed set of draws."""
    samples = _array(samples, name, minimum=minimum)
    return float(np.mean(samples)), float(np.std(samples, ddof=1))
