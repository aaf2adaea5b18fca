# Table grids and midpoint refinement

import bisect
from dataclasses import dataclass, field

REFINE_RELATIVE = 0.03
REFINE_ABSOLUTE = 1e-12
# 13 points were planned; hd inv_1 at 0.9 V, whose slew axis spans 0.01 to 98 ns, still missed by 6.1% (26 ps)
# at 13 by 13 and first met 3% and 1 ps at 24 by 19
MAX_POINTS = 25


class GridError(ValueError):
    pass


def interval(axis, value):
    """Index i of the interval [axis[i], axis[i+1]] holding value; the last interval is closed."""
    if len(axis) < 2:
        raise GridError("an axis needs two points")
    if not axis[0] <= value <= axis[-1]:
        raise GridError(f"{value} lies outside the axis {axis[0]} to {axis[-1]}")
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def bilinear(xs, ys, table, x, y):
    i = interval(xs, x)
    j = interval(ys, y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def extend_axis(axis, ceiling):
    """Append points at the axis' own last ratio until the ceiling is covered."""
    axis = list(axis)
    if ceiling <= axis[-1]:
        return axis
    ratio = axis[-1] / axis[-2]
    if ratio <= 1:
        raise GridError("the axis must increase to be extended")
    while axis[-1] < ceiling:
        axis.append(axis[-1] * ratio)
    return axis


def midpoints(axis):
    return [(axis[i] + axis[i + 1]) / 2 for i in range(len(axis) - 1)]


def check_points(xs, ys):
    """Points between grid points: the midpoint of every edge and of every rectangle."""
    points = []
    for i, x in enumerate(midpoints(xs)):
        for j, y in enumerate(ys):
            points.append((x, y, ("x", i), None))
    for j, y in enumerate(midpoints(ys)):
        for i, x in enumerate(xs):
            points.append((x, y, None, ("y", j)))
    for i, x in enumerate(midpoints(xs)):
        for j, y in enumerate(midpoints(ys)):
            points.append((x, y, ("x", i), ("y", j)))
    return points


def grid_points(xs, ys):
    return [(x, y) for x in xs for y in ys]


@dataclass
class Miss:
    table: str
    x: float
    y: float
    simulated: float
    interpolated: float

    @property
    def error(self):
        return abs(self.interpolated - self.simulated)

    @property
    def relative(self):
        return self.error / abs(self.simulated) if self.simulated else float("inf")


@dataclass
class Step:
    xs: list
    ys: list
    misses: list = field(default_factory=list)
    worst: Miss | None = None

    @property
    def converged(self):
        return not self.misses


def misses_limit(miss: Miss, relative=REFINE_RELATIVE, absolute=REFINE_ABSOLUTE):
    return miss.relative > relative and miss.error > absolute


def refine_step(xs, ys, values, relative=REFINE_RELATIVE, absolute=REFINE_ABSOLUTE,
                max_points=MAX_POINTS):
    """One round: compare every between-point value with the interpolated table.

    values maps (x, y) to {table name: value} and must hold the grid and check points.
    Returns the axes with midpoints added where a check misses, and the worst check.
    """
    names = sorted(values[(xs[0], ys[0])])
    tables = {name: [[values[(x, y)][name] for y in ys] for x in xs] for name in names}
    add_x, add_y = {}, {}
    misses, worst = [], None
    for x, y, x_interval, y_interval in check_points(xs, ys):
        for name in names:
            simulated = values[(x, y)][name]
            miss = Miss(name, x, y, simulated, bilinear(xs, ys, tables[name], x, y))
            if worst is None or _score(miss) > _score(worst):
                worst = miss
            if misses_limit(miss, relative, absolute):
                misses.append(miss)
                if x_interval:
                    add_x[x_interval[1]] = max(add_x.get(x_interval[1], 0), _score(miss))
                if y_interval:
                    add_y[y_interval[1]] = max(add_y.get(y_interval[1], 0), _score(miss))

    new_xs = _insert(xs, add_x, max_points)
    new_ys = _insert(ys, add_y, max_points)
    return Step(new_xs, new_ys, misses, worst)


def _score(miss):
    # rank by how far past both limits a check lies
    return min(miss.relative / REFINE_RELATIVE, miss.error / REFINE_ABSOLUTE)


def _insert(axis, intervals, max_points):
    if not intervals:
        return list(axis)

    # split only the worst interval a round, so the points go where the table bends most
    room = max(max_points - len(axis), 0)
    chosen = sorted(intervals, key=lambda i: (-intervals[i], i))[:min(room, 1)]
    centres = midpoints(axis)
    return sorted(set(axis) | {centres[i] for i in chosen})
