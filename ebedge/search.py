"""Bisection on a monotonic yes/no test."""


class Unbracketed(ValueError):
    """The test gave the same answer at both bounds; side is "low" or "high", the bound at fault."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def bracket(test, grid, start):
    """(low, high), neighbours on the rising grid with test(low) False and test(high) True,
    found by walking from grid[start] towards the change."""
    index = start
    if test(grid[index]):
        while index > 0:
            index -= 1
            if not test(grid[index]):
                return grid[index], grid[index + 1]
        raise Unbracketed(f"the test already holds at the lowest grid point {grid[0]}", "low")
    while index < len(grid) - 1:
        index += 1
        if test(grid[index]):
            return grid[index - 1], grid[index]
    raise Unbracketed(f"the test does not hold at the highest grid point {grid[-1]}", "high")


def threshold(test, low, high, steps):
    """Narrow [low, high] in which test turns from False to True, by steps bisections.

    test(low) must be False and test(high) True; both are checked first.
    """
    if test(low):
        raise Unbracketed(f"the test already holds at the lower bound {low}", "low")
    if not test(high):
        raise Unbracketed(f"the test does not hold at the upper bound {high}", "high")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if test(middle):
            high = middle
        else:
            low = middle
    return low, high
