import dataclasses


@dataclasses.dataclass(frozen=True)
class Comparator:
    offset_mv: float
    sigma_mv: float
    delay_ns: float


def decides_high(vout_v, mean_v, offset_mv):
    return vout_v - mean_v + 1e-3 * offset_mv > 0.0


def clear_vote(high, rising):
    """After a rising tone edge a high decision votes to clear the trial bit, after a falling one a low."""
    return high if rising else not high
