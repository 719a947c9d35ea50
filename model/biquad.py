import dataclasses

import numpy as np

from .response import Rational


@dataclasses.dataclass(frozen=True)
class Biquad:
    """The state capacitors with their lead resistors, the cells' own output admittance, the output stage's
    input on node 2, and the stages at either end of the core."""
    c_f: float
    r_lead_ohm: float
    c_node_f: float
    g_node_s: float
    load2_s: float
    load2_f: float
    input_stage: Rational
    output_stage: Rational

    def branch(self, s, node):
        """Admittance of state node 1 or 2: C behind its lead resistor and the cell's output admittance.
        Node 2 also carries the output stage's input."""
        admittance = (s * self.c_f / (1.0 + s * self.r_lead_ohm * self.c_f) + s * self.c_node_f + self.g_node_s)
        if node == 2:
            admittance = admittance + self.load2_s + s * self.load2_f
        return admittance

    @property
    def total_f(self):
        return self.c_f + self.c_node_f + 0.5 * self.load2_f


def core_response(branch1, branch2, p1, n1, p2, n2):
    """v2 over u from the state equations Y1 v1 = p1 u - n1 v2 and Y2 v2 = p2 v1 - n2 v2, where p and n are
    each cell's transconductance from its P and N inputs."""
    return p1 * p2 / (branch1 * branch2 + branch1 * n2 + n1 * p2)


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
