import dataclasses

import numpy as np


@dataclasses.dataclass(frozen=True)
class Averager:
    """The mean of vout for the comparator: two rhigh and cap_cmim sections, 1 / (1 + a1 s + a2 s^2)."""
    a1_us: float
    a2_us2: float
    offset_mv: float
    sigma_mv: float
    ripple_mv: float

    def response(self, s):
        a1 = self.a1_us * 1e-6
        a2 = self.a2_us2 * 1e-12
        return 1.0 / (1.0 + a1 * s + a2 * s * s)
