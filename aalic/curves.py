"""Crossings of sampled curves and bounded searches over band codes."""

import math

import numpy


class CurveError(ValueError):
    pass


def _samples(xs, ys):
    xs = numpy.asarray(xs, dtype=float)
    ys = numpy.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 2:
        raise CurveError("a curve needs at least two matching samples")
    if not (numpy.all(numpy.isfinite(xs)) and numpy.all(numpy.isfinite(ys))):
        raise CurveError("a curve has samples that are not finite")
    if numpy.any(numpy.diff(xs) <= 0):
        raise CurveError("curve abscissae do not increase")
    return xs, ys


def crossing(xs, ys, target):
    """Linear interpolation of the x where a monotonic sampled curve meets target."""
    xs, ys = _samples(xs, ys)
    steps = numpy.diff(ys)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise CurveError("curve is not strictly monotonic")
    offset = ys - target
    if offset[0] == 0:
        return float(xs[0])
    change = numpy.nonzero(offset[:-1] * offset[1:] <= 0)[0]
    if len(change) == 0:
        raise CurveError(f"curve spans {ys.min():.6g} to {ys.max():.6g} and misses {target:.6g}")
    k = change[0]
    return float(xs[k] + (target - ys[k]) * (xs[k + 1] - xs[k]) / (ys[k + 1] - ys[k]))


def monotone_slopes(xs, ys):
    """Fritsch-Carlson end and interior slopes of a monotone cubic through the samples."""
    widths = numpy.diff(xs)
    secants = numpy.diff(ys) / widths
    slopes = numpy.zeros_like(ys)
    if len(xs) == 2:
        slopes[:] = secants[0]
        return slopes

    # take a weighted harmonic mean inside, zero at an extremum
    for k in range(1, len(xs) - 1):
        if secants[k - 1] * secants[k] > 0:
            left = 2 * widths[k] + widths[k - 1]
            right = widths[k] + 2 * widths[k - 1]
            slopes[k] = (left + right) / (left / secants[k - 1] + right / secants[k])

    # clip the one-sided end slopes to keep the ends monotone
    for end, width, far_width, first, second in (
            (0, widths[0], widths[1], secants[0], secants[1]),
            (-1, widths[-1], widths[-2], secants[-1], secants[-2])):
        slope = ((2 * width + far_width) * first - width * second) / (width + far_width)
        if slope * first <= 0:
            slope = 0.0
        elif first * second <= 0 and abs(slope) > abs(3 * first):
            slope = 3 * first
        slopes[end] = slope
    return slopes


def smooth_crossing(xs, ys, target, steps=60):
    """The x where a monotone cubic through a strictly monotonic sampled curve meets target.

    The cubic passes through every sample and stays monotone between them, so
    the answer lies in the same interval as the linear one. It is solved by a
    bisection of a fixed count on that interval.
    """
    xs, ys = _samples(xs, ys)
    if not (numpy.all(numpy.diff(ys) > 0) or numpy.all(numpy.diff(ys) < 0)):
        raise CurveError("curve is not strictly monotonic")
    offset = ys - target
    change = numpy.nonzero(offset[:-1] * offset[1:] <= 0)[0]
    if len(change) == 0:
        raise CurveError(f"curve spans {ys.min():.6g} to {ys.max():.6g} and misses {target:.6g}")
    k = change[0]
    if offset[k] == 0:
        return float(xs[k])
    if offset[k + 1] == 0:
        return float(xs[k + 1])

    # evaluate the Hermite cubic of interval k
    slopes = monotone_slopes(xs, ys)
    width = xs[k + 1] - xs[k]

    def value(x):
        t = (x - xs[k]) / width
        return ((2 * t**3 - 3 * t**2 + 1) * ys[k] + (t**3 - 2 * t**2 + t) * width * slopes[k]
                + (-2 * t**3 + 3 * t**2) * ys[k + 1] + (t**3 - t**2) * width * slopes[k + 1])

    low, high = float(xs[k]), float(xs[k + 1])
    rising = ys[k + 1] > ys[k]
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (value(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def falling(xs, ys, name):
    """Check that a sampled band falls strictly as x rises, and return (lowest, highest) y."""
    xs, ys = _samples(xs, ys)
    rises = numpy.nonzero(numpy.diff(ys) >= 0)[0]
    if len(rises):
        k = rises[0]
        raise CurveError(
            f"{name} does not fall with Vtune: {ys[k] / 1e6:.2f} MHz at {xs[k]:g} V, "
            f"{ys[k + 1] / 1e6:.2f} MHz at {xs[k + 1]:g} V")
    return float(ys[-1]), float(ys[0])


def falling_branch(xs, ys):
    """Index where the strictly falling part that ends at the highest x begins.

    A varactor band can fold at low Vtune, where the tank swing drives the gate
    towards accumulation. Only the branch above the fold can hold a lock, so a
    target is placed on that branch alone.
    """
    xs, ys = _samples(xs, ys)
    start = len(ys) - 1
    while start > 0 and ys[start - 1] > ys[start]:
        start -= 1
    if start == len(ys) - 1:
        raise CurveError(f"band does not fall between its last two samples at {xs[-2]:g} and {xs[-1]:g} V")
    return start


def overlap_pct(first, second):
    """Overlap of two (lowest, highest) ranges as a share of the smaller span.

    Ranges that do not meet give a negative share, which is the gap between them.
    """
    spans = [high - low for low, high in (first, second)]
    if not all(math.isfinite(span) for span in spans) or min(spans) <= 0:
        raise CurveError(f"ranges {first} and {second} need a positive span")
    shared = min(first[1], second[1]) - max(first[0], second[0])
    return 100 * shared / min(spans)


def first_true(predicate, low, high):
    """Smallest integer code in [low, high] for which a monotonic predicate holds.

    The count of evaluations is bounded by the bits of the range, and the
    search fails when even high does not satisfy the predicate.
    """
    if high < low:
        raise CurveError("empty code range")
    limit = math.ceil(math.log2(high - low + 1)) + 1
    if not predicate(high):
        raise CurveError(f"no code in {low} to {high} satisfies the predicate")
    for _ in range(limit):
        if low == high:
            return low
        middle = (low + high) // 2
        if predicate(middle):
            high = middle
        else:
            low = middle + 1
    raise CurveError("bisection ran past its count")


def nearest_code(frequency, target, low=0, high=15):
    """Code whose frequency lies nearest target, where raising the code lowers the frequency.

    A bisection finds the lowest code at or below target (high when none is),
    and that code is then compared with the code above it in frequency, one
    code lower. Every frequency it reads must fall as the code rises.
    """
    if high < low:
        raise CurveError("empty code range")
    known = {}

    def measured(code):
        if code not in known:
            known[code] = float(frequency(code))
            if not math.isfinite(known[code]):
                raise CurveError(f"code {code:04b} gave no finite frequency")
        return known[code]

    # bisect for the lowest code at or below target
    first, last = low, high
    for _ in range(math.ceil(math.log2(high - low + 1)) + 1):
        if first == last:
            break
        middle = (first + last) // 2
        if measured(middle) <= target:
            last = middle
        else:
            first = middle + 1
    else:
        raise CurveError("bisection ran past its count")

    # compare with the neighbour above target and keep the nearer
    candidates = [first] + ([first - 1] if first > low else [])
    errors = [abs(measured(code) - target) for code in candidates]
    codes = sorted(known)
    for lower, upper in zip(codes, codes[1:]):
        if known[upper] >= known[lower]:
            raise CurveError(
                f"raising the code does not lower the frequency: code {lower:04b} at "
                f"{known[lower] / 1e6:.2f} MHz, code {upper:04b} at {known[upper] / 1e6:.2f} MHz")
    return candidates[errors.index(min(errors))]


def decision_edges(frequencies, code, low=0, high=15):
    """Targets at which a nearest-code search stops keeping code, above and below it.

    Each edge is the midpoint of the code's frequency and its neighbour's, so
    the code's error against a target between them is at most half a step. At
    the end of the code range the one step there is taken on both sides.
    """
    here = frequencies[code]
    up = frequencies[code - 1] - here if code > low and code - 1 in frequencies else None
    down = here - frequencies[code + 1] if code < high and code + 1 in frequencies else None
    if up is None and down is None:
        raise CurveError(f"code {code:04b} has no neighbour frequency")
    up = down if up is None else up
    down = up if down is None else down
    if min(up, down) <= 0:
        raise CurveError(f"code {code:04b}: raising the code does not lower the frequency")
    return {"upper": here + up / 2, "lower": here - down / 2}


def worst(values, sense):
    """The worst of named figures: the least for a lower limit, the greatest for an upper one."""
    if not values:
        raise CurveError("no figures to choose from")
    pick = {"min": min, "max": max}[sense]
    name = pick(values, key=lambda key: values[key])
    return name, values[name]

