import dataclasses

import numpy as np

from .response import Rational


@dataclasses.dataclass(frozen=True)
class Geomean:
    """sqrt(I0 IP) - sqrt(I0 IN) of one cell. Its transconductance from the P input is fitted at several I0 as
    a rational response, the N input's as a ratio to it, and the departure from square law over the state's
    swing as a polynomial in (v - state level)."""
    i0_ua: np.ndarray
    responses: tuple
    n_over_p: Rational
    shape: tuple
    state_v: float
    offset_mv: float
    sigma_mv: float
    # the extracted core's f0 over the schematic cells' at a few I0, carried as a scale of gm
    extraction_i0_ua: np.ndarray = None
    extraction_scale: np.ndarray = None
    # output current against the level of all three pins together, less its value at the state level, as
    # coefficients of dv, dv^2 and dv^3 in A
    output_current: tuple = (0.0, 0.0, 0.0)

    def scale(self, i0_ua):
        if self.extraction_scale is None:
            return 1.0
        return float(np.interp(np.log(i0_ua), np.log(self.extraction_i0_ua), self.extraction_scale))

    def _at(self, i0_ua):
        response = self._schematic(i0_ua)
        return Rational(response.gain * self.scale(i0_ua), response.zero, response.lag, response.lag2)

    def _schematic(self, i0_ua):
        point = float(np.log(i0_ua))
        x = np.log(self.i0_ua)
        gains = np.log([response.gain for response in self.responses])
        if point <= x[0] or point >= x[-1]:
            # past the ends the gain follows the end slope and the lags hold
            end = 0 if point <= x[0] else -1
            other = 1 if end == 0 else -2
            slope = (gains[end] - gains[other]) / (x[end] - x[other])
            gain = np.exp(gains[end] + slope * (point - x[end]))
            response = self.responses[end]
            return Rational(gain, response.zero, response.lag, response.lag2)
        return Rational(float(np.exp(np.interp(point, x, gains))),
                        float(np.interp(point, x, [response.zero for response in self.responses])),
                        float(np.interp(point, x, [response.lag for response in self.responses])),
                        float(np.interp(point, x, [response.lag2 for response in self.responses])))

    def gm(self, i0_ua):
        """Low-frequency gm in siemens."""
        return self._at(i0_ua).gain

    def admittance(self, s, i0_ua):
        """Transconductance from the P input."""
        return self._at(i0_ua)(s)

    def admittance_n(self, s, i0_ua):
        """Transconductance from the N input, whose path differs from the P input's at high frequency."""
        return self._at(i0_ua)(s) * self.n_over_p(s)

    def root(self, v, i0_ua):
        """sqrt(I0 I(v)) less its value at the state level, with the fitted departure from square law."""
        dv = np.asarray(v, float) - self.state_v
        k2, k3 = self.shape
        return self.gm(i0_ua) * dv * (1.0 + k2 * dv + k3 * dv * dv)

    def output(self, v):
        """Output current in A with the P, N and output pins all at v, less its value at the state level."""
        dv = np.asarray(v, float) - self.state_v
        e1, e2, e3 = self.output_current
        return dv * (e1 + dv * (e2 + dv * e3))

    def slope(self, v, i0_ua):
        dv = np.asarray(v, float) - self.state_v
        k2, k3 = self.shape
        return self.gm(i0_ua) * (1.0 + 2.0 * k2 * dv + 3.0 * k3 * dv * dv)
