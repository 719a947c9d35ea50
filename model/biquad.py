import dataclasses

import numpy as np

from .response import Rational


@dataclasses.dataclass(frozen=True)
class Biquad:
    """The state capacitors with their lead resistors, the cells' own output admittance, the inputs that load
    each state node (cell 2's P input on node 1, both N inputs and lift_output on node 2), and the stages at
    either end of the core."""
    c_f: float
    r_lead_ohm: float
    c_node_f: float
    g_node_s: float
    load1_s: float
    load1_f: float
    load2_s: float
    load2_f: float
    input_stage: Rational
    output_stage: Rational
    # second- and third-order terms of each stage's DC curve, over its linear term (1/V, 1/V^2)
    input_shape: tuple = (0.0, 0.0)
    output_shape: tuple = (0.0, 0.0)

    def branch(self, s, node):
        """Admittance of state node 1 or 2: C behind its lead resistor, the cell's output admittance and the
        inputs on the node."""
        load_s, load_f = (self.load1_s, self.load1_f) if node == 1 else (self.load2_s, self.load2_f)
        return (s * self.c_f / (1.0 + s * self.r_lead_ohm * self.c_f) + s * (self.c_node_f + load_f)
                + self.g_node_s + load_s)

    @property
    def total_f(self):
        return self.c_f + self.c_node_f + 0.5 * (self.load1_f + self.load2_f)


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
