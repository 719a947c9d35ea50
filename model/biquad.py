import dataclasses

import numpy as np

from .response import Rational


@dataclasses.dataclass(frozen=True)
class Biquad:
    """The state capacitors with their lead resistors and the cells' own output admittance, and the stages
    at either end of the core."""
    c_f: float
    r_lead_ohm: float
    c_node_f: float
    g_node_s: float
    input_stage: Rational
    output_stage: Rational

    def branch(self, s):
        """Admittance of one state node: C behind its lead resistor, and the cell's output admittance."""
        return s * self.c_f / (1.0 + s * self.r_lead_ohm * self.c_f) + s * self.c_node_f + self.g_node_s


def core_response(branch, cell1, cell2):
    """v2 over u from the state equations: Y v1 = y1 (u - v2) and Y v2 = y2 (v1 - v2)."""
    return cell1 * cell2 / (branch * branch + branch * cell2 + cell1 * cell2)


def phase_crossing(freq, response, level_deg=-90.0):
    """First fall of the unwrapped phase through a level, linear in log frequency, or None."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    below = np.nonzero((phase[:-1] > level_deg) & (phase[1:] <= level_deg))[0]
    if len(below) == 0:
        return None
    index = below[0]
    x0, x1 = np.log(freq[index]), np.log(freq[index + 1])
    y0, y1 = phase[index], phase[index + 1]
    return float(np.exp(x0 + (level_deg - y0) * (x1 - x0) / (y1 - y0)))
