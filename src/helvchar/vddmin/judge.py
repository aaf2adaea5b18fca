# VDDmin failure judge

import math
import numbers
from bisect import bisect_left

RAIL_SHARE = 0.1
CAUSES = ("retention", "write", "swing")
KINDS = ("write", "hold", "level")

# An end level may lie this share of vdd past the window's extremes, for the rounding of ngspice's measures.
END_SLACK = 1e-9


class JudgeError(ValueError):
    pass


def _number(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise JudgeError(f"{label} must be a finite number, got {value!r}")
    return float(value)


def _level(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or value not in (0, 1):
        raise JudgeError(f"{label} must be the level 0 or 1, got {value!r}")
    return int(value)


def _supply(vdd):
    vdd = _number("vdd", vdd)
    if vdd <= 0:
        raise JudgeError(f"vdd must be above 0 V, got {vdd!r}")
    return vdd


def full(value, level, vdd) -> bool:
    value = _number("value", value)
    level = _level("level", level)
    vdd = _supply(vdd)
    if level == 0:
        return value <= RAIL_SHARE * vdd
    return value >= (1 - RAIL_SHARE) * vdd


def verdict(kind, expected, end, low, high, vdd) -> str | None:
    # check the window's inputs
    if not isinstance(kind, str) or kind not in KINDS:
        raise JudgeError(f"unknown window kind {kind!r} (expected one of {', '.join(KINDS)})")
    expected = _level("expected", expected)
    vdd = _supply(vdd)
    end = _number("end", end)
    low = _number("low", low)
    high = _number("high", high)
    if low > high:
        raise JudgeError(f"low {low!r} V lies above high {high!r} V")
    slack = END_SLACK * vdd
    if kind != "level" and not low - slack <= end <= high + slack:
        raise JudgeError(f"end {end!r} V lies outside the window's range {low!r} to {high!r} V")
    opposite = 1 - expected

    # judge a held value on its excursion first
    if kind == "hold":
        crossed = low < vdd / 2 if expected == 1 else high > vdd / 2
        if crossed or full(end, opposite, vdd):
            return "retention"

    # judge the end level
    if full(end, expected, vdd):
        return None
    if kind != "hold" and full(end, opposite, vdd):
        return "write"
    return "swing"


def _value_at(times, values, time):
    index = bisect_left(times, time)
    if times[index] == time:
        return values[index]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + (values[index] - values[index - 1]) * share


def levels(times, values, start, stop) -> tuple[float, float, float]:
    # check the waveform
    try:
        times = [_number("time", time) for time in times]
        values = [_number("value", value) for value in values]
    except TypeError:
        raise JudgeError("times and values must be sequences of numbers") from None
    if len(times) != len(values):
        raise JudgeError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise JudgeError(f"a waveform needs at least 2 points, got {len(times)}")
    for before, after in zip(times, times[1:]):
        if after <= before:
            raise JudgeError(f"times must strictly increase, got {before!r} then {after!r}")

    # check the window
    start = _number("start", start)
    stop = _number("stop", stop)
    if start >= stop:
        raise JudgeError(f"window start {start!r} s is not before its stop {stop!r} s")
    if start < times[0] or stop > times[-1]:
        raise JudgeError(f"window {start!r} to {stop!r} s lies outside the waveform's {times[0]!r} to {times[-1]!r} s")

    # take the window's ends and the points between them
    end = _value_at(times, values, stop)
    inside = [value for time, value in zip(times, values) if start < time < stop]
    span = [_value_at(times, values, start), *inside, end]
    return end, min(span), max(span)


def first_failure(verdicts) -> tuple[int, str] | None:
    try:
        verdicts = list(verdicts)
    except TypeError:
        raise JudgeError(f"verdicts must be a sequence, got {verdicts!r}") from None
    if not verdicts:
        raise JudgeError("no verdicts to judge: the pattern has no windows")
    for index, cause in enumerate(verdicts):
        if cause is not None and (not isinstance(cause, str) or cause not in CAUSES):
            raise JudgeError(f"window {index}: unknown cause {cause!r} (expected None or one of {', '.join(CAUSES)})")
    return next(((index, cause) for index, cause in enumerate(verdicts) if cause is not None), None)
