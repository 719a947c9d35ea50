import json
import math
import os

import numpy as np

from .averager import Averager
from .biquad import Biquad
from .channel import Channel
from .comparator import Comparator
from .dac import CODES, Dac
from .geomean import Geomean
from .noise import Noise
from .response import Rational
from .tone import Tone


class ParamsError(Exception):
    pass


def _get(params, key):
    node = params
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ParamsError(f"params has no {key}")
        node = node[part]
    return node


def number(params, key):
    value = _get(params, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{key} is not a finite number: {value!r}")
    return float(value)


def numbers(params, key, count=None):
    value = _get(params, key)
    if not isinstance(value, list) or not value:
        raise ParamsError(f"{key} is not a list of numbers")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{key} holds something that is not a number")
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ParamsError(f"{key} is not a flat list of finite numbers")
    if count is not None and len(array) != count:
        raise ParamsError(f"{key} has {len(array)} values, expected {count}")
    return array


def positive(params, key):
    value = number(params, key)
    if value <= 0:
        raise ParamsError(f"{key} must be positive, got {value}")
    return value


def rational(params, key):
    """A fitted response stored as gain, zero_ns, lag_ns and lag2_ns2."""
    return Rational(gain=number(params, f"{key}.gain"), zero=1e-9 * number(params, f"{key}.zero_ns"),
                    lag=1e-9 * number(params, f"{key}.lag_ns"), lag2=1e-18 * number(params, f"{key}.lag2_ns2"))


def rational_entry(response):
    return {"gain": response.gain, "zero_ns": 1e9 * response.zero, "lag_ns": 1e9 * response.lag,
            "lag2_ns2": 1e18 * response.lag2}


def extraction(params):
    """The extracted core's gm scale, optional: a table without it is the schematic cells alone."""
    if "extraction_i0_ua" not in params.get("geomean", {}):
        return {}
    i0_points = numbers(params, "geomean.extraction_i0_ua")
    scale = numbers(params, "geomean.extraction_scale", len(i0_points))
    if np.any(np.diff(i0_points) <= 0) or np.any(i0_points <= 0) or np.any(scale <= 0):
        raise ParamsError("geomean.extraction_i0_ua must rise and be positive, with positive geomean.extraction_scale")
    return {"extraction_i0_ua": i0_points, "extraction_scale": scale}


def output_current(params):
    if "output_current_ua" not in params.get("geomean", {}):
        return {}
    return {"output_current": tuple(1e-6 * float(value) for value in numbers(params, "geomean.output_current_ua", 3))}


def stage_shapes(params):
    shapes = {}
    for name in ("input_shape", "output_shape"):
        if name in params.get("biquad", {}):
            shapes[name] = tuple(float(value) for value in numbers(params, f"biquad.{name}", 2))
    return shapes


def residue(params):
    if "residue_rising_mv" not in params.get("tone", {}):
        return {}
    return {"residue_v": (1e-3 * number(params, "tone.residue_rising_mv"),
                          1e-3 * number(params, "tone.residue_falling_mv"))}


def channel_from(params):
    dac = Dac(i0_ua=numbers(params, "dac.i0_ua", CODES), i0_cal_ua=numbers(params, "dac.i0_cal_ua", CODES),
              sigma_unit=number(params, "dac.sigma_unit"), unit_ua=positive(params, "dac.unit_ua"),
              correction_units=int(round(number(params, "dac.correction_units"))))
    if np.any(dac.i0_ua <= 0) or np.any(dac.i0_cal_ua <= 0):
        raise ParamsError("dac currents must be positive")

    i0_points = numbers(params, "geomean.i0_ua")
    count = len(i0_points)
    gm_points = numbers(params, "geomean.gm_us", count)
    if count < 2 or np.any(np.diff(i0_points) <= 0) or np.any(gm_points <= 0):
        raise ParamsError("geomean.i0_ua must rise over two points at least, with positive geomean.gm_us")
    zeros = numbers(params, "geomean.zero_ns", count)
    lags = numbers(params, "geomean.lag_ns", count)
    lags2 = numbers(params, "geomean.lag2_ns2", count)
    responses = tuple(Rational(1e-6 * gm, 1e-9 * zero, 1e-9 * lag, 1e-18 * lag2)
                      for gm, zero, lag, lag2 in zip(gm_points, zeros, lags, lags2))
    shape = numbers(params, "geomean.shape", 2)
    geomean = Geomean(i0_ua=i0_points, responses=responses, n_over_p=rational(params, "geomean.n_over_p"),
                      shape=(float(shape[0]), float(shape[1])),
                      state_v=positive(params, "geomean.state_v"), offset_mv=number(params, "geomean.offset_mv"),
                      sigma_mv=number(params, "geomean.sigma_mv"), **extraction(params), **output_current(params))

    biquad = Biquad(c_f=positive(params, "biquad.c_f"), r_lead_ohm=number(params, "biquad.r_lead_ohm"),
                    c_node_f=number(params, "biquad.c_node_f"), g_node_s=1e-6 * number(params, "biquad.g_node_us"),
                    load1_s=1e-6 * number(params, "biquad.load1_us"), load1_f=number(params, "biquad.load1_f"),
                    load2_s=1e-6 * number(params, "biquad.load2_us"),
                    load2_f=number(params, "biquad.load2_f"),
                    input_stage=rational(params, "biquad.input"), output_stage=rational(params, "biquad.output"),
                    **stage_shapes(params))
    tone = Tone(half_step_v=positive(params, "tone.half_step_v"), period_s=positive(params, "tone.period_s"),
                **residue(params))
    comparator = Comparator(offset_mv=number(params, "comparator.offset_mv"),
                            sigma_mv=number(params, "comparator.sigma_mv"),
                            delay_ns=number(params, "comparator.delay_ns"))
    averager = Averager(response=rational(params, "averager.response"), offset_mv=number(params, "averager.offset_mv"),
                        sigma_mv=number(params, "averager.sigma_mv"), ripple_mv=number(params, "averager.ripple_mv"))
    noise = Noise(uvrms=number(params, "noise.uvrms"))
    corner = _get(params, "corner")
    if not isinstance(corner, str):
        raise ParamsError("corner is not a name")
    offset = 1e-3 * geomean.offset_mv
    return Channel(corner=corner, vdd=positive(params, "vdd"), temp=number(params, "temp"), dac=dac,
                   geomean=geomean, biquad=biquad, tone=tone, comparator=comparator, averager=averager,
                   noise=noise, cell_offset_v=(offset, offset))


def load(path):
    if not os.path.isfile(path):
        raise ParamsError(f"{path}: no such file")
    try:
        with open(path) as handle:
            params = json.load(handle)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error})")
    if not isinstance(params, dict):
        raise ParamsError(f"{path}: not a table of parameters")
    try:
        return channel_from(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}")
