# ------------------------------------------------------------------------------
# butterfly.py
# Hold noise margin from two half-cell transfer curves
# ------------------------------------------------------------------------------

import math


class ButterflyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Curves in rotated axes
# ------------------------------------------------------------------------------

def _rotate(points):
    """(x, y) points to (v, u) with u along the (1, 1) diagonal."""
    return [((y - x) / math.sqrt(2.0), (x + y) / math.sqrt(2.0)) for x, y in points]


def _interpolate(curve, v):
    for (v0, u0), (v1, u1) in zip(curve, curve[1:]):
        if v0 <= v <= v1:
            if v1 == v0:
                return u0
            return u0 + (u1 - u0) * (v - v0) / (v1 - v0)
    return None


def _monotonic(curve, name):
    curve = sorted(curve)
    for (v0, _), (v1, _) in zip(curve, curve[1:]):
        if v1 <= v0:
            raise ButterflyError(f"{name} is not a falling transfer curve")
    return curve


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def lobes(forward, backward):
    """Side of the largest square in each lobe, in the curves' unit.

    forward holds (x, y) with y = f(x), the half cell driven at x.
    backward holds (y, x) with x = g(y), the other half cell driven at y.
    """
    if len(forward) < 3 or len(backward) < 3:
        raise ButterflyError("a transfer curve has fewer than three points")
    for x, y in list(forward) + list(backward):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ButterflyError("a transfer curve holds a value that is not a number")

    curve_a = _monotonic(_rotate(forward), "the forward curve")
    curve_b = _monotonic(_rotate([(x, y) for y, x in backward]), "the backward curve")

    low = max(curve_a[0][0], curve_b[0][0])
    high = min(curve_a[-1][0], curve_b[-1][0])
    if high <= low:
        raise ButterflyError("the two transfer curves do not overlap")

    steps = 2000
    gaps = []
    for index in range(steps + 1):
        v = min(high, low + (high - low) * index / steps)
        gaps.append(_interpolate(curve_a, v) - _interpolate(curve_b, v))

    # a lobe is a run of one sign; its square's diagonal is the widest gap
    sides = []
    run = []
    for gap in gaps + [0.0]:
        if run and (gap == 0.0 or (gap > 0) != (run[0] > 0)):
            sides.append(max(abs(g) for g in run) / math.sqrt(2.0))
            run = []
        if gap != 0.0:
            run.append(gap)
    return sorted(sides, reverse=True)


def hold_margin(forward, backward):
    """Static noise margin: the smaller of the two largest lobes, 0 if monostable."""
    sides = lobes(forward, backward)
    if len(sides) < 2:
        return 0.0
    return min(sides[0], sides[1])


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_hold_file(path):
    """Columns of cell_hold.sp: sweep, q(a), sweep, qb(a), sweep, qb(b), sweep, q(b)."""
    forward, backward = [], []
    try:
        handle = open(path)
    except OSError as error:
        raise ButterflyError(f"{path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ButterflyError(f"{path}:{number}: not a row of numbers") from None
            if len(values) != 8:
                raise ButterflyError(f"{path}:{number}: {len(values)} columns, 8 expected")
            forward.append((values[1], values[3]))
            backward.append((values[5], values[7]))
    return forward, backward
