import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Geomean:
    """sqrt(I0 IP) - sqrt(I0 IN) of one cell: small-signal gm against I0, its lag, and the departure
    from square law over the state's swing as a polynomial in (v - state level)."""
    i0_ua: np.ndarray
    gm_us: np.ndarray
    tau_ns: float
    shape: tuple
    state_v: float
    offset_mv: float
    sigma_mv: float

    def gm(self, i0_ua):
        """gm in siemens, interpolated in log-log between the fitted points and extended by the end slopes."""
        x = np.log(self.i0_ua)
        y = np.log(self.gm_us)
        point = np.log(np.asarray(i0_ua, float))
        low = (y[1] - y[0]) / (x[1] - x[0])
        high = (y[-1] - y[-2]) / (x[-1] - x[-2])
        inside = np.interp(point, x, y)
        value = np.where(point < x[0], y[0] + low * (point - x[0]),
                         np.where(point > x[-1], y[-1] + high * (point - x[-1]), inside))
        return 1e-6 * np.exp(value)

    def root(self, v, i0_ua):
        """sqrt(I0 I(v)) less its value at the state level, with the fitted departure from square law."""
        dv = np.asarray(v, float) - self.state_v
        k2, k3 = self.shape
        return self.gm(i0_ua) * dv * (1.0 + k2 * dv + k3 * dv * dv)

    def slope(self, v, i0_ua):
        dv = np.asarray(v, float) - self.state_v
        k2, k3 = self.shape
        return self.gm(i0_ua) * (1.0 + 2.0 * k2 * dv + 3.0 * k3 * dv * dv)

    def admittance(self, s, i0_ua):
        return self.gm(i0_ua) / (1.0 + s * self.tau_ns * 1e-9)
