# VDDmin failure judge

import math

import pytest

from helvchar.vddmin.judge import JudgeError, first_failure, full, levels, verdict

VDD = 0.3
NS = 1e-9
STEP = 1e-6
HIGH = 0.9 * VDD
LOW = 0.1 * VDD


def judge(kind, expected, points, start=0.0, stop=4 * NS):
    times, values = zip(*points)
    end, low, high = levels(times, values, start, stop)
    cause = verdict(kind, expected, end, low, high, VDD)
    print(f"{kind} expecting {expected}: end {end:.7f} V, low {low:.7f} V, high {high:.7f} V -> {cause}")
    return cause


def settle(before, after):
    # hold the level, move to the new one, and stay there
    return [(0.0, before), (1 * NS, before), (2 * NS, after), (4 * NS, after)]


def excursion(level, extreme, final=None):
    # leave the level, reach the extreme mid-window, and come back to final
    final = level if final is None else final
    return [(0.0, level), (1 * NS, level), (2 * NS, extreme), (3 * NS, final), (4 * NS, final)]


# End levels at the 90% criterion

@pytest.mark.parametrize("kind", ["write", "hold", "level"])
@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("side, inside", [("expected", True), ("expected", False),
                                          ("opposite", True), ("opposite", False)])
def test_end_level_at_the_criterion(kind, expected, side, inside):
    level = expected if side == "expected" else 1 - expected
    step = STEP if inside else -STEP
    end = HIGH + step if level == 1 else LOW - step
    before = expected if kind == "hold" else 1 - expected
    cause = judge(kind, expected, settle(before * VDD, end))
    if side == "expected":
        wanted = None if inside else "swing"
    elif kind == "hold":
        wanted = "retention"
    else:
        wanted = "write" if inside else "swing"
    print(f"{side} rail, {'inside' if inside else 'outside'} the criterion: wanted {wanted}")
    assert cause == wanted


def test_full_is_inclusive_at_the_criterion():
    print(f"full at {HIGH} V for 1 and {LOW} V for 0 with vdd {VDD} V")
    assert full(HIGH, 1, VDD) and full(LOW, 0, VDD)
    assert not full(HIGH - STEP, 1, VDD) and not full(LOW + STEP, 0, VDD)


# Hold windows

@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("crosses", [False, True])
def test_hold_dip_around_half(expected, crosses):
    step = STEP if crosses else -STEP
    extreme = VDD / 2 - step if expected == 1 else VDD / 2 + step
    cause = judge("hold", expected, excursion(expected * VDD, extreme))
    assert cause == ("retention" if crosses else None)


@pytest.mark.parametrize("expected", [0, 1])
def test_hold_ending_at_the_opposite_rail_is_retention(expected):
    assert judge("hold", expected, settle(expected * VDD, (1 - expected) * VDD)) == "retention"


def test_hold_sag_above_half_is_swing():
    assert judge("hold", 1, settle(VDD, 0.85 * VDD)) == "swing"
    assert judge("hold", 0, settle(0.0, 0.15 * VDD)) == "swing"


def test_hold_sag_that_recovers_passes():
    assert judge("hold", 1, excursion(VDD, 0.85 * VDD)) is None


# Write windows

@pytest.mark.parametrize("expected", [0, 1])
@pytest.mark.parametrize("final, wanted", [("previous", "write"), ("middle", "swing"), ("rail", None)])
def test_write_outcome(expected, final, wanted):
    previous = (1 - expected) * VDD
    end = {"previous": previous, "middle": VDD / 2, "rail": expected * VDD}[final]
    assert judge("write", expected, settle(previous, end)) == wanted


def test_write_taken_then_lost_ends_as_write():
    assert judge("write", 1, excursion(0.0, VDD, 0.0)) == "write"


# Window levels

@pytest.mark.parametrize("order", ["dip_first", "peak_first"])
def test_levels_take_least_and_greatest(order):
    points = [(0.0, 0.2), (1 * NS, 0.05), (2 * NS, 0.28), (3 * NS, 0.1)]
    if order == "peak_first":
        points = [(0.0, 0.2), (1 * NS, 0.28), (2 * NS, 0.05), (3 * NS, 0.1)]
    times, values = zip(*points)
    end, low, high = levels(times, values, 0.0, 3 * NS)
    print(order, end, low, high)
    assert (end, low, high) == (0.1, 0.05, 0.28)


def test_levels_interpolate_at_the_window_edges():
    times, values = (0.0, 2 * NS, 4 * NS), (0.0, 0.2, 0.0)
    end, low, high = levels(times, values, 1 * NS, 1.5 * NS)
    print(f"ramp window 1 to 1.5 ns: end {end} V, low {low} V, high {high} V")
    assert end == pytest.approx(0.15) and low == pytest.approx(0.1) and high == pytest.approx(0.15)
    end, low, high = levels(times, values, 1 * NS, 3 * NS)
    print(f"peak window 1 to 3 ns: end {end} V, low {low} V, high {high} V")
    assert (end, low, high) == pytest.approx((0.1, 0.1, 0.2))


# First failure of a pattern

@pytest.mark.parametrize("first, second", [("write", "retention"), ("retention", "write")])
def test_first_failure_is_the_earlier(first, second):
    verdicts = [None, first, None, second]
    print(verdicts, first_failure(verdicts))
    assert first_failure(verdicts) == (1, first)


def test_first_failure_all_pass():
    print(first_failure([None, None]))
    assert first_failure([None, None]) is None


@pytest.mark.parametrize("verdicts", [[None, "timing"], [None, "write", ""], [0], [False], None, [], "write"])
def test_first_failure_refuses_garbled(verdicts):
    print(f"verdicts {verdicts!r}")
    with pytest.raises(JudgeError):
        first_failure(verdicts)


# Garbled window inputs

GOOD = {"kind": "hold", "expected": 1, "end": VDD, "low": 0.9 * VDD, "high": VDD, "vdd": VDD}


@pytest.mark.parametrize("field, value", [
    ("kind", "reset"), ("kind", None), ("kind", ["hold"]),
    ("expected", 0.5), ("expected", 2), ("expected", -1), ("expected", None), ("expected", "1"), ("expected", True),
    ("vdd", 0.0), ("vdd", -VDD), ("vdd", math.nan), ("vdd", math.inf), ("vdd", "0.3"),
    ("end", math.nan), ("end", math.inf), ("end", None),
    ("low", math.nan), ("low", -math.inf), ("high", math.nan), ("high", math.inf),
])
def test_verdict_refuses_garbled(field, value):
    arguments = {**GOOD, field: value}
    print(f"{field} = {value!r}")
    with pytest.raises(JudgeError):
        verdict(**arguments)


@pytest.mark.parametrize("kind", ["write", "hold", "level"])
def test_verdict_refuses_low_above_high(kind):
    print(f"{kind}: low {VDD} V above high {0.9 * VDD} V")
    with pytest.raises(JudgeError, match="above high"):
        verdict(kind, 1, VDD, VDD, 0.9 * VDD, VDD)


@pytest.mark.parametrize("kind", ["write", "hold"])
@pytest.mark.parametrize("edge", ["low", "high"])
@pytest.mark.parametrize("share, refused", [(0.5e-9, False), (2e-9, True)])
def test_verdict_end_slack(kind, edge, share, refused):
    low, high = 0.5 * VDD, 0.95 * VDD
    end = low - share * VDD if edge == "low" else high + share * VDD
    print(f"{kind}: end {share:g} vdd past {edge}, refused {refused}")
    if refused:
        with pytest.raises(JudgeError, match="outside"):
            verdict(kind, 1, end, low, high, VDD)
    else:
        verdict(kind, 1, end, low, high, VDD)


def test_level_ignores_low_and_high():
    print("level window with end outside its low and high")
    assert verdict("level", 1, VDD, 0.0, 0.1 * VDD, VDD) is None
    with pytest.raises(JudgeError):
        verdict("level", 1, VDD, math.nan, VDD, VDD)


@pytest.mark.parametrize("case, times, values, start, stop", [
    ("equal times", (0.0, 1 * NS, 1 * NS, 2 * NS), (0.0, 0.1, 0.2, 0.3), 0.0, 2 * NS),
    ("falling times", (0.0, 2 * NS, 1 * NS), (0.0, 0.1, 0.2), 0.0, 1 * NS),
    ("unequal lengths", (0.0, 1 * NS, 2 * NS), (0.0, 0.1), 0.0, 1 * NS),
    ("one point", (0.0,), (0.1,), 0.0, 0.0),
    ("no points", (), (), 0.0, 1 * NS),
    ("no waveform", None, None, 0.0, 1 * NS),
    ("nan time", (0.0, math.nan, 2 * NS), (0.0, 0.1, 0.2), 0.0, 1 * NS),
    ("nan value", (0.0, 1 * NS, 2 * NS), (0.0, math.nan, 0.2), 0.0, 1 * NS),
    ("infinite value", (0.0, 1 * NS, 2 * NS), (0.0, math.inf, 0.2), 0.0, 1 * NS),
    ("text value", (0.0, 1 * NS), (0.0, "0.1"), 0.0, 1 * NS),
    ("start before", (0.0, 1 * NS, 2 * NS), (0.0, 0.1, 0.2), -1e-15, 1 * NS),
    ("stop after", (0.0, 1 * NS, 2 * NS), (0.0, 0.1, 0.2), 0.0, 2 * NS + 1e-15),
    ("start at stop", (0.0, 1 * NS, 2 * NS), (0.0, 0.1, 0.2), 1 * NS, 1 * NS),
    ("start after stop", (0.0, 1 * NS, 2 * NS), (0.0, 0.1, 0.2), 1.5 * NS, 1 * NS),
    ("nan stop", (0.0, 1 * NS, 2 * NS), (0.0, 0.1, 0.2), 0.0, math.nan),
])
def test_levels_refuse_garbled(case, times, values, start, stop):
    print(case)
    with pytest.raises(JudgeError):
        levels(times, values, start, stop)
