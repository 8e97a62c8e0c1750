from measure.bench import BenchError

WIDENINGS = 3


def bisect_transition(decide, low, high, resolution, steps=40):
    """Brackets the input at which decide(level, index) turns from 0 to 1, to within resolution.

    The bracket widens fourfold at most WIDENINGS times when its ends decide alike, and the
    search stops after a fixed number of simulations.
    """
    if not high > low or not resolution > 0:
        raise ValueError("bisect_transition needs low < high and a positive resolution")
    count = 0

    def ask(level):
        nonlocal count
        if count >= steps:
            raise BenchError(f"no bracket after {steps} simulations")
        decision = decide(level, count)
        count += 1
        if decision not in (0, 1):
            raise BenchError(f"decision {decision!r} at {level:g}")
        return decision

    for _ in range(WIDENINGS + 1):
        if ask(low) == 0 and ask(high) == 1:
            break
        centre, half = (low + high) / 2, 2 * (high - low)
        low, high = centre - half, centre + half
    else:
        raise BenchError("the transition lies outside the widest bracket")
    while high - low > resolution:
        middle = (low + high) / 2
        if ask(middle):
            high = middle
        else:
            low = middle
    return low, high
