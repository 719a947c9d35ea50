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


def channel_from(params):
    dac = Dac(i0_ua=numbers(params, "dac.i0_ua", CODES), i0_cal_ua=numbers(params, "dac.i0_cal_ua", CODES),
              sigma_unit=number(params, "dac.sigma_unit"), unit_ua=positive(params, "dac.unit_ua"),
              correction_units=int(number(params, "dac.correction_units")))
    if np.any(dac.i0_ua <= 0) or np.any(dac.i0_cal_ua <= 0):
        raise ParamsError("dac currents must be positive")
    i0_points = numbers(params, "geomean.i0_ua")
    gm_points = numbers(params, "geomean.gm_us", len(i0_points))
    if len(i0_points) < 2 or np.any(np.diff(i0_points) <= 0) or np.any(gm_points <= 0):
        raise ParamsError("geomean.i0_ua must rise over two points at least, with positive geomean.gm_us")
    shape = numbers(params, "geomean.shape", 2)
    geomean = Geomean(i0_ua=i0_points, gm_us=gm_points, tau_ns=number(params, "geomean.tau_ns"),
                      shape=(float(shape[0]), float(shape[1])), state_v=positive(params, "geomean.state_v"),
                      offset_mv=number(params, "geomean.offset_mv"), sigma_mv=number(params, "geomean.sigma_mv"))
    biquad = Biquad(c_f=positive(params, "biquad.c_f"), r_lead_ohm=number(params, "biquad.r_lead_ohm"),
                    c_node_f=number(params, "biquad.c_node_f"), input_gain=positive(params, "biquad.input_gain"),
                    input_tau_ns=number(params, "biquad.input_tau_ns"),
                    output_gain=positive(params, "biquad.output_gain"),
                    output_tau_ns=number(params, "biquad.output_tau_ns"))
    tone = Tone(half_step_v=positive(params, "tone.half_step_v"), period_s=positive(params, "tone.period_s"))
    comparator = Comparator(offset_mv=number(params, "comparator.offset_mv"),
                            sigma_mv=number(params, "comparator.sigma_mv"),
                            delay_ns=number(params, "comparator.delay_ns"))
    averager = Averager(a1_us=positive(params, "averager.a1_us"), a2_us2=number(params, "averager.a2_us2"),
                        offset_mv=number(params, "averager.offset_mv"), sigma_mv=number(params, "averager.sigma_mv"),
                        ripple_mv=number(params, "averager.ripple_mv"))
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
