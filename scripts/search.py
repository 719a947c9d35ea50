"""Code nearest a target f0: the range bit decided as the calibration loop decides it, then the last code at or
below the target within that range, then the nearer of that code and the one above it."""

CODE_BITS = 7


def predicted_code(points, target):
    # f0 squared is close to linear in code, because f0 follows sqrt(I0) and I0 follows the code
    (code_a, f0_a), (code_b, f0_b) = points
    if f0_a == f0_b:
        return None
    return code_a + (target ** 2 - f0_a ** 2) * (code_b - code_a) / (f0_b ** 2 - f0_a ** 2)


def nearest_code(f0_at, target=1e6, bits=CODE_BITS):
    """f0_at(code) gives f0 in Hz, or None where the response has no 90 degree point in its sweep, which
    counts as f0 too high. Returns the code and its f0.

    Within the range that the MSB selects, f0 must rise with the code, as the loop's own binary search
    assumes. The result is then that of a bit-by-bit search, with fewer trials."""
    half = 1 << (bits - 1)
    f0 = f0_at(half)
    low_end = half if f0 is not None and f0 <= target else 0
    high_end = low_end + half - 1

    # bracket within the range: below is at or under the target, above is over it or has no f0
    below, above = low_end - 1, high_end + 1
    known = {half: f0} if low_end == half else {}
    if low_end == half:
        below = half
    while above - below > 1:
        valued = sorted((code, value) for code, value in known.items() if value is not None)
        guess = None
        if len(valued) >= 2:
            nearest = sorted(valued, key=lambda point: min(abs(point[0] - below), abs(point[0] - above)))[:2]
            guess = predicted_code(nearest, target)
        if guess is None:
            trial = (below + above) // 2
        else:
            trial = min(max(int(guess // 1), below + 1), above - 1)
        value = f0_at(trial)
        known[trial] = value
        if value is not None and value <= target:
            below = trial
        else:
            above = trial

    code = max(below, low_end)
    low = f0_at(code)
    if code == (1 << bits) - 1:
        return code, low
    high = f0_at(code + 1)
    if high is not None and (low is None or abs(high - target) < abs(low - target)):
        return code + 1, high
    return code, low
