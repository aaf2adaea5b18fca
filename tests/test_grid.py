# Table interpolation, refinement and axis extension

import pytest

from helvchar.characterise import grid
from helvchar.characterise.grid import GridError

# a 3 by 4 table whose four corners differ in every rectangle
XS = [1.0, 2.0, 4.0]
YS = [10.0, 20.0, 50.0, 100.0]
TABLE = [[1.0, 2.0, 4.0, 7.0],
         [3.0, 5.0, 9.0, 13.0],
         [6.0, 11.0, 20.0, 30.0]]


# Bilinear interpolation

@pytest.mark.parametrize("x, y, expected", [
    # first rectangle, u 0.25 and v 0.2: 0.6*1 + 0.2*3 + 0.15*2 + 0.05*5
    (1.25, 12.0, 1.75),
    # last rectangle of both axes, u 0.75 and v 0.2: 0.2*9 + 0.6*20 + 0.05*13 + 0.15*30
    (3.5, 60.0, 18.95),
    # last x interval, first y interval, u 0.25 and v 0.5: 0.375*3 + 0.125*6 + 0.375*5 + 0.125*11
    (2.5, 15.0, 5.125),
    # first x interval, last y interval, u 0.5 and v 0.9: 0.05*4 + 0.05*9 + 0.45*7 + 0.45*13
    (1.5, 95.0, 9.65),
])
def test_bilinear_between_points(x, y, expected):
    value = grid.bilinear(XS, YS, TABLE, x, y)
    print(f"({x}, {y}) -> {value}")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i", range(len(XS)))
@pytest.mark.parametrize("j", range(len(YS)))
def test_bilinear_on_grid_points(i, j):
    value = grid.bilinear(XS, YS, TABLE, XS[i], YS[j])
    print(f"({XS[i]}, {YS[j]}) -> {value}")
    assert value == TABLE[i][j]


@pytest.mark.parametrize("x, y", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 100.01), (0.5, 200.0)])
def test_bilinear_outside_fails(x, y):
    print(f"({x}, {y}) outside {XS[0]}..{XS[-1]} by {YS[0]}..{YS[-1]}")
    with pytest.raises(GridError, match="outside the axis"):
        grid.bilinear(XS, YS, TABLE, x, y)


def test_one_point_axis_fails():
    print("axis of one point")
    with pytest.raises(GridError, match="two points"):
        grid.interval([1.0], 1.0)


# Midpoint refinement

BASE = 1e-9


def flat_values(xs, ys, level=BASE):
    # every grid point, centre and edge midpoint of one table at one level, which interpolation meets exactly
    points = grid.grid_points(xs, ys) + [(x, y) for x, y, _, _ in grid.check_points(xs, ys)]
    for _, _, i, j in grid.check_points(xs, ys):
        points += [point for side in grid.edge_points(xs, ys, i, j).values() for point in side]
    return {point: {"cell_rise": level} for point in points}


def miss_by(level, relative):
    # the simulated value that a table flat at level misses by this share of itself
    return level / (1 + relative)


@pytest.mark.parametrize("relative, split", [(0.0301, True), (0.0299, False)])
def test_relative_limit(relative, split):
    xs, ys = [1.0, 2.0, 3.0], [1.0, 2.0]
    values = flat_values(xs, ys)
    values[(1.5, 1.5)] = {"cell_rise": miss_by(BASE, relative)}
    values[(1.5, 1.0)] = {"cell_rise": miss_by(BASE, relative / 2)}
    step = grid.refine_step(xs, ys, values)
    print(f"centre miss {relative:.2%} ({BASE - miss_by(BASE, relative):.3g} s): xs {step.xs}, ys {step.ys}, "
          f"{len(step.misses)} misses")
    assert step.worst.relative == pytest.approx(relative, rel=1e-9)
    assert step.worst.error > 1e-12
    assert step.ys == ys
    if split:
        assert step.xs == [1.0, 1.5, 2.0, 3.0]
        assert not step.converged and [(m.x, m.y) for m in step.misses] == [(1.5, 1.5)]
        assert grid.needed_edges(xs, ys, values) == [(1.0, 1.5), (1.5, 1.0), (1.5, 2.0), (2.0, 1.5)]
    else:
        assert step.xs == xs
        assert step.converged and step.misses == []
        assert grid.needed_edges(xs, ys, values) == []


@pytest.mark.parametrize("error, split", [(1.01e-12, True), (0.99e-12, False)])
def test_absolute_floor(error, split):
    # a 10 ps table missed by about 1 ps is 10% off, so only the floor decides
    level = 10e-12
    xs, ys = [1.0, 2.0], [1.0, 2.0, 3.0]
    values = flat_values(xs, ys, level)
    values[(1.5, 2.5)] = {"cell_rise": level - error}
    values[(1.0, 2.5)] = {"cell_rise": level - error / 2}
    step = grid.refine_step(xs, ys, values)
    print(f"centre miss {error:.3g} s ({step.worst.relative:.1%}): xs {step.xs}, ys {step.ys}")
    assert step.worst.relative > 0.09
    assert step.worst.error == pytest.approx(error, rel=1e-9, abs=0)
    assert step.xs == xs
    if split:
        assert step.ys == [1.0, 2.0, 2.5, 3.0]
        assert len(step.misses) == 1
    else:
        assert step.ys == ys
        assert step.converged


@pytest.mark.parametrize("bent, grown", [("x", ([1.0, 1.5, 2.0], [1.0, 2.0])), ("y", ([1.0, 2.0], [1.0, 1.5, 2.0]))])
def test_centre_miss_splits_the_bent_axis(bent, grown):
    # the edge midpoints tell along which axis the table bends
    xs, ys = [1.0, 2.0], [1.0, 2.0]
    values = flat_values(xs, ys)
    values[(1.5, 1.5)] = {"cell_rise": miss_by(BASE, 0.06)}
    edge = (1.5, 1.0) if bent == "x" else (1.0, 1.5)
    values[edge] = {"cell_rise": miss_by(BASE, 0.05)}
    step = grid.refine_step(xs, ys, values)
    print(f"bent along {bent}: xs {step.xs}, ys {step.ys}")
    assert (step.xs, step.ys) == grown


def test_missed_centre_without_edges_fails():
    xs, ys = [1.0, 2.0], [1.0, 2.0]
    values = flat_values(xs, ys)
    values[(1.5, 1.5)] = {"cell_rise": miss_by(BASE, 0.06)}
    del values[(1.5, 1.0)]
    print("a missed centre whose edge midpoint was not simulated")
    with pytest.raises(KeyError):
        grid.refine_step(xs, ys, values)


@pytest.mark.parametrize("max_points, grows", [(3, False), (4, True)])
def test_full_axis_adds_nothing(max_points, grows):
    xs, ys = [1.0, 2.0, 3.0], [1.0, 2.0, 3.0]
    values = flat_values(xs, ys)
    values[(2.5, 1.5)] = {"cell_rise": miss_by(BASE, 0.10)}
    values[(2.5, 1.0)] = {"cell_rise": miss_by(BASE, 0.10)}
    values[(1.5, 1.5)] = {"cell_rise": miss_by(BASE, 0.10)}
    values[(1.0, 1.5)] = {"cell_rise": miss_by(BASE, 0.10)}
    step = grid.refine_step(xs, ys, values, max_points=max_points)
    print(f"max_points {max_points}: xs {step.xs}, ys {step.ys}, misses {[(m.x, m.y) for m in step.misses]}")
    assert not step.converged
    assert sorted((m.x, m.y) for m in step.misses) == [(1.5, 1.5), (2.5, 1.5)]
    if grows:
        assert step.xs == [1.0, 2.0, 2.5, 3.0] and step.ys == [1.0, 1.5, 2.0, 3.0]
    else:
        assert step.xs == xs and step.ys == ys


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("left, right, chosen", [(0.10, 0.05, 1.5), (0.05, 0.10, 2.5)],
                         ids=["left_worse", "right_worse"])
def test_worse_interval_splits_first(axis, left, right, chosen):
    axis_points, other = [1.0, 2.0, 3.0], [1.0, 2.0]
    xs, ys = (axis_points, other) if axis == "x" else (other, axis_points)
    values = flat_values(xs, ys)
    for middle, relative in ((1.5, left), (2.5, right)):
        centre = (middle, 1.5) if axis == "x" else (1.5, middle)
        edge = (middle, 1.0) if axis == "x" else (1.0, middle)
        values[centre] = {"cell_rise": miss_by(BASE, relative)}
        values[edge] = {"cell_rise": miss_by(BASE, relative)}
    step = grid.refine_step(xs, ys, values)
    grown = step.xs if axis == "x" else step.ys
    kept = step.ys if axis == "x" else step.xs
    print(f"{axis}: left {left:.0%}, right {right:.0%} -> {grown}; worst at ({step.worst.x}, {step.worst.y})")
    assert grown == sorted(axis_points + [chosen])
    assert kept == other
    assert len(step.misses) == 2
    assert step.worst.relative == pytest.approx(max(left, right), rel=1e-9)
    assert (step.worst.x if axis == "x" else step.worst.y) == chosen


def test_worst_table_of_several():
    # the two tables miss at the same centre; the worse one is reported
    xs, ys = [1.0, 2.0], [1.0, 2.0]
    values = {point: {"cell_rise": BASE, "cell_fall": BASE} for point in flat_values(xs, ys)}
    values[(1.5, 1.5)] = {"cell_rise": miss_by(BASE, 0.05), "cell_fall": miss_by(BASE, 0.08)}
    values[(1.5, 1.0)] = {"cell_rise": miss_by(BASE, 0.04), "cell_fall": miss_by(BASE, 0.04)}
    step = grid.refine_step(xs, ys, values)
    print(f"worst {step.worst.table} {step.worst.relative:.1%}; xs {step.xs}, ys {step.ys}")
    assert step.worst.table == "cell_fall"
    assert step.xs == [1.0, 1.5, 2.0] and step.ys == [1.0, 2.0]


# three misses, scored against the limits of 3% and 1 ps: a 10 ps table missed by 20% (1.67 ps) scores 1.67,
# a 1000 ps table missed by 4% (38 ps) 1.33, a 1 ps table missed by 50% (0.33 ps) 0.33
FIGURES = {"highest_score": (10e-12, 0.20), "largest_error": (1000e-12, 0.04), "largest_relative": (1e-12, 0.50)}
NAMES = ("cell_fall", "cell_rise", "rise_transition")


@pytest.mark.parametrize("turn", range(3))
def test_worst_table_is_the_highest_score_not_the_largest_error(turn):
    xs, ys = [1.0, 2.0], [1.0, 2.0]
    kinds = list(FIGURES)[turn:] + list(FIGURES)[:turn]
    held = dict(zip(NAMES, kinds))
    values = {point: {name: FIGURES[held[name]][0] for name in NAMES} for point in flat_values(xs, ys)}
    values[(1.5, 1.5)] = {name: miss_by(*FIGURES[held[name]]) for name in NAMES}
    step = grid.refine_step(xs, ys, values)
    print(f"tables {held}: worst {step.worst.table}, {step.worst.relative:.1%}, {step.worst.error * 1e12:.2f} ps")
    assert held[step.worst.table] == "highest_score"
    assert step.worst.relative == pytest.approx(0.20, rel=1e-9)


def ramp_values(xs, ys, levels):
    # one table, level by x point and flat along y, at every grid point, centre and edge midpoint
    table = [[level] * len(ys) for level in levels]
    return {point: {"cell_rise": grid.bilinear(xs, ys, table, *point)} for point in flat_values(xs, ys)}


# the three misses at the centres 1.5, 3.5 and 5.5 of one table, in turn; the centres between them
# lie on the interpolated table
@pytest.mark.parametrize("turn", range(3))
def test_worst_centre_is_the_highest_score_not_the_largest_error(turn):
    xs, ys = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], [1.0, 2.0]
    kinds = list(FIGURES)[turn:] + list(FIGURES)[:turn]
    centres = dict(zip((1.5, 3.5, 5.5), kinds))
    values = ramp_values(xs, ys, [FIGURES[kind][0] for kind in kinds for _ in range(2)])
    for middle, kind in centres.items():
        values[(middle, 1.5)] = {"cell_rise": miss_by(*FIGURES[kind])}
    (chosen,) = [middle for middle, kind in centres.items() if kind == "highest_score"]
    step = grid.refine_step(xs, ys, values)
    errors = [f"{miss.x}: {miss.relative:.0%} {miss.error * 1e12:.2f} ps" for miss in step.misses]
    print(f"centres {centres}: misses {errors}; worst at {step.worst.x}; xs {step.xs}")
    # 0.33 ps is under the 1 ps floor, so two centres miss
    assert len(step.misses) == 2
    assert step.worst.x == chosen and step.worst.relative == pytest.approx(0.20, rel=1e-9)
    assert step.xs == sorted(xs + [chosen]) and step.ys == ys


def test_missing_check_value_fails():
    xs, ys = [1.0, 2.0], [1.0, 2.0]
    values = flat_values(xs, ys)
    del values[(1.5, 1.5)]
    print("no value at the centre")
    with pytest.raises(KeyError):
        grid.refine_step(xs, ys, values)


# Axis extension

def test_extend_ends_at_the_ceiling():
    axis = [1.0, 2.0, 4.0]
    extended = grid.extend_axis(axis, 10.0)
    print(f"{axis} to 10 -> {extended}")
    assert extended == [1.0, 2.0, 4.0, 8.0, 10.0]
    assert axis == [1.0, 2.0, 4.0]


def test_extend_keeps_the_kit_ratio():
    kit = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9]
    ceiling = 7.4e-9
    extended = grid.extend_axis(kit, ceiling)
    ratio = kit[-1] / kit[-2]
    added = extended[len(kit):]
    print(f"ratio {ratio:.4f}; added {[f'{value * 1e9:.4g}' for value in added]} ns")
    assert extended[:len(kit)] == kit
    assert len(added) == 2
    ratios = [later / earlier for earlier, later in zip(extended[len(kit) - 1:-1], extended[len(kit):-1])]
    assert ratios == pytest.approx([ratio] * (len(added) - 1), rel=1e-12)
    assert extended[-1] == ceiling and ceiling / extended[-2] <= ratio


@pytest.mark.parametrize("ceiling, extended", [
    (4.0, [1.0, 2.0, 4.0]), (3.0, [1.0, 2.0, 4.0]), (4.0001, [1.0, 2.0, 4.0, 4.0001]),
    (8.0, [1.0, 2.0, 4.0, 8.0]), (8.0001, [1.0, 2.0, 4.0, 8.0, 8.0001]), (7.9999, [1.0, 2.0, 4.0, 7.9999])])
def test_extend_at_the_ceiling(ceiling, extended):
    print(f"ceiling {ceiling} -> {grid.extend_axis([1.0, 2.0, 4.0], ceiling)}")
    assert grid.extend_axis([1.0, 2.0, 4.0], ceiling) == extended


@pytest.mark.parametrize("axis", [[1.0, 2.0, 2.0], [2.0, 1.0], [1.0, 3.0, 2.0], [4.0, 1.0, 2.0]],
                         ids=["flat_end", "falling", "falls_at_end", "falls_then_rises"])
def test_extend_non_increasing_axis_fails(axis):
    print(f"extend {axis} to 10")
    with pytest.raises(GridError):
        grid.extend_axis(axis, 10.0)


@pytest.mark.parametrize("axis", [[0.0, 1.0, 2.0], [0.0, 1.0], [-1.0, 1.0, 2.0]],
                         ids=["zero_start", "zero_start_two_points", "negative_start"])
def test_extend_axis_not_positive_fails(axis):
    print(f"extend {axis} to 5")
    with pytest.raises(GridError, match="must be positive"):
        grid.extend_axis(axis, 5.0)


def test_extend_axis_just_above_zero():
    # the smallest positive float as the first point
    extended = grid.extend_axis([5e-324, 1.0, 2.0], 5.0)
    print(f"[5e-324, 1.0, 2.0] to 5 -> {extended}")
    assert extended == [5e-324, 1.0, 2.0, 4.0, 5.0]
