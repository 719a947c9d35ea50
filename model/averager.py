import dataclasses

from .response import Rational


@dataclasses.dataclass(frozen=True)
class Averager:
    """The mean of vout for the comparator: two rhigh and cap_cmim sections, fitted as one rational response.
    offset_mv is the mean's DC error against vout and ripple_mv the residue of the mean at the strobe at the
    calibrated code."""
    response: Rational
    offset_mv: float
    sigma_mv: float
    ripple_mv: float
