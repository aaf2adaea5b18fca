# Supply search for one sample

import math
from dataclasses import dataclass
from numbers import Real

FLOOR = 0.10
HALF_BRACKET = 0.064
RESOLUTION = 0.002
LADDER = (0.016, 0.032, 0.064)

# Supplies are handled as whole steps of 0.1 mV so that equal supplies compare equal and a
# supply already tried is found again; volts appear only at the oracle and in the result.
STEPS_PER_VOLT = 10_000
TOLERANCE = 1e-9


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    supply: float
    passed: bool
    cause: str | None


@dataclass
class Result:
    vdda: float
    cause: str
    censored: str
    trials: list[Trial]
    ladder_moves: int


def steps(volts):
    return round(volts * STEPS_PER_VOLT)


def volts(step):
    return step / STEPS_PER_VOLT


def answer_of(reply, supply):
    """The (passed, cause) an oracle gave at a supply; any other reply is refused."""
    if not isinstance(reply, tuple) or len(reply) != 2:
        raise SearchError(f"oracle at {supply:.4f} V answered {reply!r}, not (passed, cause)")
    passed, cause = reply
    if not isinstance(passed, bool):
        raise SearchError(f"oracle at {supply:.4f} V answered passed={passed!r}, not a bool")
    if passed and cause is not None:
        raise SearchError(f"oracle at {supply:.4f} V passed with a cause {cause!r}")
    if not passed and (not isinstance(cause, str) or not cause.strip()):
        raise SearchError(f"oracle at {supply:.4f} V failed with no cause ({cause!r})")
    return passed, cause


class Sample:
    """The oracle of one sample, asked at most once per supply."""

    def __init__(self, oracle):
        self.oracle = oracle
        self.answers = {}
        self.trials = []

    def passes(self, step):
        if step not in self.answers:
            supply = volts(step)
            passed, cause = answer_of(self.oracle(supply), supply)
            self.answers[step] = (passed, cause)
            self.trials.append(Trial(supply, passed, cause))
        return self.answers[step][0]

    def cause(self, step):
        return self.answers[step][1]


def limits(nominal, top, floor):
    """The floor and top in steps, after refusing a garbled call."""
    for name, value in (("nominal", nominal), ("top", top), ("floor", floor)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise SearchError(f"{name} supply {value!r} is not a finite number")
    if floor <= 0:
        raise SearchError(f"floor supply {floor} V is not above 0")
    if top <= floor:
        raise SearchError(f"top supply {top} V is not above the floor {floor} V")
    floor_step, top_step = steps(floor), steps(top)
    if floor_step <= 0 or top_step <= floor_step:
        raise SearchError(f"floor {floor} V and top {top} V leave no room on the 0.1 mV grid")
    return floor_step, top_step


def search(oracle, nominal, top, floor=FLOOR):
    """The lowest passing supply of a sample above its highest failing one, found from the oracle."""
    floor_step, top_step = limits(nominal, top, floor)
    half = steps(HALF_BRACKET)
    width = 2 * half
    resolution = max(steps(RESOLUTION), 1)
    rungs = [steps(rung) for rung in LADDER]
    sample = Sample(oracle)

    def clip(step):
        return min(max(step, floor_step), top_step)

    def finish(vdda, cause, censored, moves):
        result = Result(volts(vdda), cause, censored, sample.trials, moves)
        check(result, top=volts(top_step), floor=volts(floor_step))
        return result

    def raise_high(low, high):
        """The bracket once a failing high has moved up until it passes; None when the top fails."""
        while not sample.passes(high):
            if high == top_step:
                return None
            low, high = high, min(high + width, top_step)
        return low, high

    # Clip the nominal before it becomes steps, so that a huge value cannot overflow.
    nominal = min(max(nominal, volts(floor_step - half)), volts(top_step + half))
    centre = steps(nominal)

    # Bracket the sample, high first
    bracket = raise_high(clip(centre - half), clip(centre + half))
    if bracket is None:
        return finish(top_step, sample.cause(top_step), "high", 0)
    low, high = bracket
    while sample.passes(low):
        if low == floor_step:
            return finish(floor_step, "", "low", 0)
        low, high = max(low - width, floor_step), low

    moves = 0
    while True:
        # Halve the bracket
        while high - low > resolution:
            middle = round((low + high) / 2)
            if sample.passes(middle):
                high = middle
            else:
                low = middle

        # Climb the ladder above the result
        taken = []
        for rung in rungs:
            step = min(high + rung, top_step)
            if step not in taken:
                taken.append(step)
        failing = [step for step in taken if not sample.passes(step)]
        if not failing:
            break

        # Move the bracket above the highest failing rung
        low = max(failing)
        above = [step for step in taken if step > low]
        bracket = raise_high(low, min(above) if above else min(low + width, top_step))
        moves += 1
        if bracket is None:
            return finish(top_step, sample.cause(top_step), "high", moves)
        low, high = bracket

    return finish(high, sample.cause(low), "", moves)


def check(result, top, floor=FLOOR):
    """Refuse a result that its own trials contradict."""
    failing = [trial for trial in result.trials if not trial.passed]
    passing = [trial for trial in result.trials if trial.passed]

    def fail(message):
        raise SearchError(f"search result vdda={result.vdda:.4f} V censored={result.censored!r}: {message}")

    # Check a sample censored at either end
    if result.censored == "high":
        at_top = [trial for trial in failing if abs(trial.supply - top) <= TOLERANCE]
        if not at_top or abs(result.vdda - top) > TOLERANCE:
            fail("censored high but the top supply did not fail")
        if result.cause != at_top[0].cause:
            fail(f"cause {result.cause!r} is not the cause {at_top[0].cause!r} seen at the top")
        return
    if result.censored == "low":
        if failing:
            fail(f"censored low but {failing[-1].supply:.4f} V failed")
        if abs(result.vdda - floor) > TOLERANCE or not any(abs(t.supply - floor) <= TOLERANCE for t in passing):
            fail("censored low but the floor supply did not pass")
        if result.cause != "":
            fail(f"censored low with a cause {result.cause!r}")
        return
    if result.censored != "":
        fail("unknown censoring")

    # Check the bracket around vdda
    if not failing:
        fail("no failing supply below the result")
    highest = max(failing, key=lambda trial: trial.supply)
    above = [trial for trial in passing if trial.supply > highest.supply]
    if not above:
        fail(f"nothing passed above the highest failing supply {highest.supply:.4f} V")
    lowest = min(above, key=lambda trial: trial.supply)
    if abs(lowest.supply - result.vdda) > TOLERANCE:
        fail(f"the lowest passing supply above {highest.supply:.4f} V is {lowest.supply:.4f} V")
    if result.vdda - highest.supply > RESOLUTION + TOLERANCE:
        fail(f"bracket {highest.supply:.4f} V to {result.vdda:.4f} V is wider than {RESOLUTION} V")
    if result.cause != highest.cause:
        fail(f"cause {result.cause!r} is not the cause {highest.cause!r} seen at {highest.supply:.4f} V")
