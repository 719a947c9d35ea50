"""Code nearest a target f0, searched bit by bit from the MSB as the calibration loop does, then the nearer
of the code found and the one above it."""

CODE_BITS = 7


def nearest_code(f0_at, target=1e6, bits=CODE_BITS):
    """f0_at(code) gives f0 in Hz, or None where the response has no 90 degree point in its sweep, which
    counts as f0 too high. Returns the code and its f0."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        f0 = f0_at(trial)
        if f0 is not None and f0 <= target:
            code = trial
    low = f0_at(code)
    if code == (1 << bits) - 1:
        return code, low
    high = f0_at(code + 1)
    if high is not None and (low is None or abs(high - target) < abs(low - target)):
        return code + 1, high
    return code, low
