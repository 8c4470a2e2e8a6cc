"""Crossings of sampled curves and bounded searches over codes."""

import math

import numpy


class SearchError(ValueError):
    pass


def crossing(xs, ys, target):
    """Linear interpolation of the x where a monotonic sampled curve meets target."""
    xs = numpy.asarray(xs, dtype=float)
    ys = numpy.asarray(ys, dtype=float)
    if len(xs) != len(ys) or len(xs) < 2:
        raise SearchError("a crossing needs at least two matching samples")
    steps = numpy.diff(ys)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise SearchError("curve is not strictly monotonic")
    offset = ys - target
    if offset[0] == 0:
        return float(xs[0])
    change = numpy.nonzero(offset[:-1] * offset[1:] <= 0)[0]
    if len(change) == 0:
        raise SearchError(f"curve spans {ys.min():.6g} to {ys.max():.6g} and misses {target:.6g}")
    k = change[0]
    return float(xs[k] + (target - ys[k]) * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k]))


def first_true(predicate, low, high):
    """Smallest integer code in [low, high] for which a monotonic predicate holds.

    The count of evaluations is bounded by the bits of the range, and the
    search fails when even high does not satisfy the predicate.
    """
    if high < low:
        raise SearchError("empty code range")
    limit = math.ceil(math.log2(high - low + 1)) + 1
    if not predicate(high):
        raise SearchError(f"no code in {low} to {high} satisfies the predicate")
    for _ in range(limit):
        if low == high:
            return low
        middle = (low + high) // 2
        if predicate(middle):
            high = middle
        else:
            low = middle + 1
    raise SearchError("bisection ran past its count")


def worst(values, sense):
    """The worst of named figures: the least for a lower limit, the greatest for an upper one."""
    if not values:
        raise SearchError("no figures to choose from")
    pick = {"min": min, "max": max}[sense]
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def report(name, value):
    """Print one figure for the sign-off tool."""
    if not math.isfinite(value):
        raise SearchError(f"figure {name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
