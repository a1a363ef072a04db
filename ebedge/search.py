"""Bisection on a monotonic yes/no test."""


def threshold(test, low, high, steps):
    """Narrow [low, high] in which test turns from False to True, by steps bisections.

    test(low) must be False and test(high) True; both are checked first.
    """
    if test(low):
        raise ValueError(f"the test already holds at the lower bound {low}")
    if not test(high):
        raise ValueError(f"the test does not hold at the upper bound {high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if test(middle):
            high = middle
        else:
            low = middle
    return low, high
