import dataclasses


@dataclasses.dataclass(frozen=True)
class Noise:
    """Output noise to 1 MHz from .noise at the calibrated code. ngspice has no periodic noise analysis, so
    for the clocked comparator path this is an estimate."""
    uvrms: float
