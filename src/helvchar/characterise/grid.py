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
    """Append points at the axis' own last ratio while they stay below the ceiling, then the ceiling itself."""
    axis = list(axis)
    if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])) or axis[0] <= 0:
        raise GridError(f"an axis must be positive and increase strictly: {axis}")
    if ceiling <= axis[-1]:
        return axis
    ratio = axis[-1] / axis[-2]
    while axis[-1] * ratio < ceiling:
        axis.append(axis[-1] * ratio)
    axis.append(ceiling)
    return axis


def midpoints(axis):
    return [(axis[i] + axis[i + 1]) / 2 for i in range(len(axis) - 1)]


def check_points(xs, ys):
    """The centre of every rectangle of the grid, with its interval indices."""
    return [(x, y, i, j) for i, x in enumerate(midpoints(xs)) for j, y in enumerate(midpoints(ys))]


def edge_points(xs, ys, i, j):
    """Midpoints of the edges of rectangle (i, j): two along x, two along y."""
    x_middle, y_middle = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
    return {"x": [(x_middle, ys[j]), (x_middle, ys[j + 1])], "y": [(xs[i], y_middle), (xs[i + 1], y_middle)]}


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


def _tables(xs, ys, values):
    names = sorted(values[(xs[0], ys[0])])
    return {name: [[values[(x, y)][name] for y in ys] for x in xs] for name in names}


def _worst_at(point, xs, ys, tables, values):
    worst = None
    for name, table in tables.items():
        miss = Miss(name, point[0], point[1], values[point][name], bilinear(xs, ys, table, *point))
        if worst is None or score(miss) > score(worst):
            worst = miss
    return worst


def centre_misses(xs, ys, values, relative=REFINE_RELATIVE, absolute=REFINE_ABSOLUTE):
    """Centres that miss, as (miss, i, j), and the worst centre of all."""
    tables = _tables(xs, ys, values)
    misses, worst = [], None
    for x, y, i, j in check_points(xs, ys):
        miss = _worst_at((x, y), xs, ys, tables, values)
        if worst is None or score(miss) > score(worst):
            worst = miss
        if misses_limit(miss, relative, absolute):
            misses.append((miss, i, j))
    return misses, worst


def needed_edges(xs, ys, values, relative=REFINE_RELATIVE, absolute=REFINE_ABSOLUTE):
    """Edge midpoints that refine_step reads to choose which axis a missed centre splits."""
    misses, _ = centre_misses(xs, ys, values, relative, absolute)
    return sorted({point for _, i, j in misses for side in edge_points(xs, ys, i, j).values() for point in side})


def refine_step(xs, ys, values, relative=REFINE_RELATIVE, absolute=REFINE_ABSOLUTE,
                max_points=MAX_POINTS):
    """One round: compare the centre of every rectangle with the interpolated table.

    values maps (x, y) to {table name: value} and must hold the grid, the centres, and the edge
    midpoints of every centre that misses. A missed centre splits the axis along which its edge
    midpoints miss worse, so a table that bends along one axis only grows along that one.
    """
    misses, worst = centre_misses(xs, ys, values, relative, absolute)
    tables = _tables(xs, ys, values)
    add_x, add_y = {}, {}
    for miss, i, j in misses:
        sides = edge_points(xs, ys, i, j)
        along_x = max(score(_worst_at(point, xs, ys, tables, values)) for point in sides["x"])
        along_y = max(score(_worst_at(point, xs, ys, tables, values)) for point in sides["y"])
        if along_x >= along_y:
            add_x[i] = max(add_x.get(i, 0), score(miss))
        else:
            add_y[j] = max(add_y.get(j, 0), score(miss))

    new_xs = _insert(xs, add_x, max_points)
    new_ys = _insert(ys, add_y, max_points)
    return Step(new_xs, new_ys, [miss for miss, _, _ in misses], worst)


def score(miss):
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
