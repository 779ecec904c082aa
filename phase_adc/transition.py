"""The 22.5 degree transition located from conversions in 0.1 LSB phase steps."""

LSB_DEGREES = 22.5
OFFSETS_LSB = tuple(round(-0.45 + 0.1 * step, 2) for step in range(10))
BOUND_LSB = 0.5


def phases(transition_degrees=22.5, offsets=OFFSETS_LSB):
    return [transition_degrees + offset * LSB_DEGREES for offset in offsets]


def locate(codes, below=0, above=1):
    """Position of the transition in LSB from its ideal place, and its absolute error.

    The conversions sit at OFFSETS_LSB. Every conversion that gives the upper code moves the located
    transition down by one step, so a non-monotonic pattern still gives the count-weighted place.
    When no step falls inside the window, or a code is neither of the two, the error is only known
    to be at least BOUND_LSB.
    """
    if len(codes) != len(OFFSETS_LSB):
        raise ValueError(f"expected {len(OFFSETS_LSB)} codes, got {len(codes)}")
    if any(code not in (below, above) for code in codes):
        return None, BOUND_LSB
    uppers = sum(code == above for code in codes)
    if uppers in (0, len(codes)):
        return None, BOUND_LSB
    position = BOUND_LSB - 0.1 * uppers
    return round(position, 6), round(abs(position), 6)
