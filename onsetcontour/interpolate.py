"""Table lookup as STA reads Liberty"""

import bisect
import math


class InterpolationError(ValueError):
    pass


def _axis(index, name, where):
    values = [float(value) for value in index]
    if len(values) < 2:
        raise InterpolationError(f"{where}: {name} needs two points or more, found {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise InterpolationError(f"{where}: {name} holds a value that is not finite: {values}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise InterpolationError(f"{where}: {name} does not rise strictly: {values}")
    return values


def _interval(values, point, name, where):
    """The interval that holds point, the last one for a point on the last grid line."""
    if not values[0] <= point <= values[-1]:
        raise InterpolationError(f"{where}: {name} {point:g} lies outside the grid {values[0]:g} to {values[-1]:g}")
    return min(bisect.bisect_right(values, point) - 1, len(values) - 2)


def bilinear(index_1, index_2, rows, x, y, where="table"):
    """The value at (x, y) of a table whose rows follow index_1 and columns index_2, by bilinear interpolation
    inside the grid. A point outside the grid is refused, never extrapolated."""
    first, second = _axis(index_1, "index_1", where), _axis(index_2, "index_2", where)
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise InterpolationError(f"{where}: the values are not {len(first)} rows of {len(second)}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise InterpolationError(f"{where}: a value is not finite")
    i, j = _interval(first, x, "index_1", where), _interval(second, y, "index_2", where)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def unseen_pairs(index_1, index_2, where="table"):
    """One point inside every interval of the index in both axes: the geometric mean of each interval's ends,
    as (interval on index_1, interval on index_2, x, y)."""
    first, second = _axis(index_1, "index_1", where), _axis(index_2, "index_2", where)
    if first[0] <= 0 or second[0] <= 0:
        raise InterpolationError(f"{where}: a geometric mean needs slews above zero")
    return [(i, j, math.sqrt(first[i] * first[i + 1]), math.sqrt(second[j] * second[j + 1]))
            for i in range(len(first) - 1) for j in range(len(second) - 1)]


def holding_interval(index, point, name, where="table"):
    """The interval of an index that holds point strictly between its ends. A point outside the grid or on one of
    its lines is refused, because it names no interval or two."""
    values = _axis(index, name, where)
    grid = ", ".join(f"{value:g}" for value in values)
    if any(math.isclose(point, value, rel_tol=1e-9, abs_tol=0) for value in values):
        raise InterpolationError(f"{where}: {name} {point:g} lies on a grid line of {grid}, so it names no single "
                                 "interval; give a slew inside one")
    if not values[0] < point < values[-1]:
        raise InterpolationError(f"{where}: {name} {point:g} lies outside the grid {grid}")
    return bisect.bisect_right(values, point) - 1
