import dataclasses

import numpy as np

from .averager import Averager
from .biquad import Biquad, core_response, phase_crossing
from .comparator import Comparator
from .dac import Dac
from .geomean import Geomean
from .noise import Noise
from .tone import Tone

SWEEP_HZ = np.geomspace(30e3, 30e6, 721)


@dataclasses.dataclass(frozen=True)
class Channel:
    corner: str
    vdd: float
    temp: float
    dac: Dac
    geomean: Geomean
    biquad: Biquad
    tone: Tone
    comparator: Comparator
    averager: Averager
    noise: Noise
    # input-referred offsets of cell 1 and cell 2 in V, from a mismatch draw
    cell_offset_v: tuple = (0.0, 0.0)

    def currents(self, code, done=True):
        return self.dac.i0(code, done, "a"), self.dac.i0(code, done, "b")

    def cell_admittances(self, currents, s):
        # cell 1's offset moves both states, and both cells then work at that level of their curve
        level = self.geomean.state_v - self.cell_offset_v[0]
        cell = self.geomean
        result = []
        for i0 in currents:
            scale = cell.slope(level, i0) / cell.gm(i0)
            result += [cell.admittance(s, i0) * scale, cell.admittance_n(s, i0) * scale]
        return result

    def response_at(self, currents, freq_hz):
        """Complex gain of vout over vin with the cells at the given I0 (uA), from the state equations and
        the fitted blocks."""
        s = 2j * np.pi * np.asarray(freq_hz, float)
        core = core_response(self.biquad.branch(s, 1), self.biquad.branch(s, 2), *self.cell_admittances(currents, s))
        return self.biquad.input_stage(s) * core * self.biquad.output_stage(s)

    def response(self, code, freq_hz, done=True):
        """Complex gain of vout over vin at a code."""
        return self.response_at(self.currents(code, done), freq_hz)

    def f0_at(self, currents):
        """First 90 degree lag of the response, or nan where the sweep has none."""
        coarse = phase_crossing(SWEEP_HZ, self.response_at(currents, SWEEP_HZ))
        if coarse is None:
            return float("nan")
        fine = np.geomspace(coarse / 1.02, coarse * 1.02, 201)
        found = phase_crossing(fine, self.response_at(currents, fine))
        return coarse if found is None else found

    def f0_hz(self, code, done=True):
        return self.f0_at(self.currents(code, done))

    def q(self, code, done=True):
        """Gain at f0 over the gain at DC, which is Q for a second-order low-pass."""
        f0 = self.f0_hz(code, done)
        return float(abs(self.response(code, f0, done)) / abs(self.response(code, 1.0, done)))

    def dc_error_v(self):
        return -self.biquad.output_stage.gain * self.cell_offset_v[0]

    def transient(self, code, time_s, vin_v, done=True, step_s=5e-9):
        """vout from the large-signal state equations in the square-root domain, with the cells' fitted
        departure from square law and their output current against the level, from rest at vin's first value. The input and output stages are taken
        at their DC curves, because their poles lie far above the tone."""
        return self.transient_at(self.currents(code, done), time_s, vin_v, step_s)

    def transient_at(self, currents, time_s, vin_v, step_s=5e-9):
        time_s = np.asarray(time_s, float)
        vin_v = np.asarray(vin_v, float)
        if time_s.shape != vin_v.shape or len(time_s) < 2 or np.any(np.diff(time_s) <= 0):
            raise ValueError("transient needs rising times and one vin value for each")
        cell = self.geomean
        stages = self.biquad
        mid = self.vdd / 2
        i0a, i0b = currents
        offset1, offset2 = self.cell_offset_v
        c_total = stages.total_f
        gain = stages.input_stage.gain
        output_gain = stages.output_stage.gain

        gm_a = float(cell.gm(i0a))
        gm_b = float(cell.gm(i0b))
        k2, k3 = cell.shape
        level = cell.state_v

        def root(v):
            dv = v - level
            return dv * (1.0 + k2 * dv + k3 * dv * dv)

        a2, a3 = stages.input_shape
        b2, b3 = stages.output_shape

        def output(v2):
            dv = v2 - level
            return mid + output_gain * dv * (1.0 + dv * (b2 + dv * b3))

        def derivative(v1, v2, vin):
            dv = vin - mid
            u = level + gain * dv * (1.0 + dv * (a2 + dv * a3))
            low = root(v2)
            return ((gm_a * (root(u - offset1) - low) + cell.output(v1)) / c_total,
                    (gm_b * (root(v1 - offset2) - low) + cell.output(v2)) / c_total)

        v2 = cell.state_v + gain * (vin_v[0] - mid) - offset1
        v1 = v2 + offset2
        out = np.empty_like(time_s)
        out[0] = output(v2)
        for index in range(1, len(time_s)):
            t0, t1 = time_s[index - 1], time_s[index]
            count = max(1, int(np.ceil((t1 - t0) / step_s)))
            step = (t1 - t0) / count
            for part in range(count):
                a = vin_v[index - 1] + (vin_v[index] - vin_v[index - 1]) * part / count
                b = vin_v[index - 1] + (vin_v[index] - vin_v[index - 1]) * (part + 0.5) / count
                c = vin_v[index - 1] + (vin_v[index] - vin_v[index - 1]) * (part + 1) / count
                d1a, d2a = derivative(v1, v2, a)
                d1b, d2b = derivative(v1 + 0.5 * step * d1a, v2 + 0.5 * step * d2a, b)
                d1c, d2c = derivative(v1 + 0.5 * step * d1b, v2 + 0.5 * step * d2b, b)
                d1d, d2d = derivative(v1 + step * d1c, v2 + step * d2c, c)
                v1 += step / 6.0 * (d1a + 2 * d1b + 2 * d1c + d1d)
                v2 += step / 6.0 * (d2a + 2 * d2b + 2 * d2c + d2d)
            out[index] = output(v2)
        return out
