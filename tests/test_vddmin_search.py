# Supply search for one sample

import math
from dataclasses import replace

import pytest

from helvchar.vddmin import search as search_module
from helvchar.vddmin.search import FLOOR, RESOLUTION, Result, SearchError, Trial, check, search

TOP = 1.8
NOMINAL = 0.5
SLACK = 1e-9


def tenths(supply):
    return round(supply * 10_000)


class Scripted:
    """Fails below the threshold and inside each failing band; records every supply asked."""

    def __init__(self, threshold, cause="write", bands=(), deep=None):
        self.threshold = tenths(threshold)
        self.cause = cause
        self.bands = [(tenths(start), tenths(end), cause) for start, end, cause in bands]
        self.deep = None if deep is None else (tenths(deep[0]), deep[1])
        self.asked = []

    def answer(self, supply):
        at = tenths(supply)
        for start, end, cause in self.bands:
            if start <= at < end:
                return False, cause
        if at >= self.threshold:
            return True, None
        if self.deep is not None and at < self.deep[0]:
            return False, self.deep[1]
        return False, self.cause

    def __call__(self, supply):
        self.asked.append(supply)
        return self.answer(supply)


def show(label, result):
    supplies = " ".join(f"{trial.supply:.4f}{'+' if trial.passed else '-'}" for trial in result.trials)
    print(f"{label}: vdda={result.vdda:.4f} cause={result.cause!r} censored={result.censored!r} "
          f"moves={result.ladder_moves} trials={len(result.trials)} [{supplies}]")


def highest_failing(result):
    return max(trial.supply for trial in result.trials if not trial.passed)


def assert_found(result, threshold):
    """vdda sits within RESOLUTION at or above the threshold, the highest failure just below it."""
    print(f"  compare threshold {threshold:.4f} <= vdda {result.vdda:.4f} <= {threshold + RESOLUTION:.4f}, "
          f"highest failing {highest_failing(result):.4f}")
    assert result.censored == ""
    assert threshold - SLACK <= result.vdda <= threshold + RESOLUTION + SLACK
    assert result.vdda - RESOLUTION - SLACK <= highest_failing(result) < threshold


# threshold 0.473 V bisects to 0.474 V, and no rung above it was tried before
def test_a_bracketed_sample_costs_eleven_trials():
    oracle = Scripted(0.473, cause="write", deep=(0.470, "retention"))
    result = search(oracle, NOMINAL, TOP)
    show("bracketed", result)
    assert_found(result, 0.473)
    expected = oracle.answer(highest_failing(result))[1]
    print(f"  compare trials {len(result.trials)} with 11, cause {result.cause!r} with {expected!r}")
    assert len(result.trials) == 11
    assert result.ladder_moves == 0
    assert result.cause == expected == "write"


# A result on the nominal puts the rung +64 mV on the opening high, so this sample costs 10 trials.
def test_a_rung_on_an_earlier_supply_takes_the_stored_answer():
    oracle = Scripted(NOMINAL)
    result = search(oracle, NOMINAL, TOP)
    show("threshold at nominal", result)
    print(f"  compare vdda {result.vdda:.4f} with {NOMINAL}, asks of 0.564 V {oracle.asked.count(0.564)}")
    assert result.vdda == pytest.approx(NOMINAL, abs=SLACK)
    assert oracle.asked.count(0.564) == 1
    assert len(result.trials) == 10


@pytest.mark.parametrize("threshold, opening", [
    (0.600, [(0.564, False), (0.692, True)]),
    (0.750, [(0.564, False), (0.692, False), (0.820, True)]),
    (0.400, [(0.564, True), (0.436, True), (0.308, False)]),
    (0.300, [(0.564, True), (0.436, True), (0.308, True), (0.180, False)]),
], ids=["up_once", "up_twice", "down_once", "down_twice"])
def test_the_bracket_moves(threshold, opening):
    result = search(Scripted(threshold), NOMINAL, TOP)
    show(f"threshold {threshold}", result)
    tried = [(round(trial.supply, 4), trial.passed) for trial in result.trials[:len(opening)]]
    print(f"  compare opening {tried} with {opening}")
    assert tried == opening
    assert_found(result, threshold)
    assert result.ladder_moves == 0


@pytest.mark.parametrize("threshold, censored", [
    (10.0, "high"),
    (0.9001, "high"),
    (0.899, ""),
    (0.0, "low"),
    (FLOOR, "low"),
    (FLOOR + 0.001, ""),
], ids=["fails_everywhere", "just_above_top", "just_below_top", "passes_everywhere", "at_floor", "just_above_floor"])
def test_censoring_at_either_end(threshold, censored):
    top = 0.9
    oracle = Scripted(threshold, cause="write", deep=(0.85, "retention"))
    result = search(oracle, NOMINAL, top)
    show(f"threshold {threshold} top {top}", result)
    print(f"  compare censored {result.censored!r} with {censored!r}, supplies inside {FLOOR} to {top}")
    assert result.censored == censored
    assert all(FLOOR <= trial.supply <= top for trial in result.trials)
    if censored == "high":
        print(f"  compare vdda {result.vdda} with top, cause {result.cause!r} with the top's 'write'")
        assert result.vdda == top
        assert result.cause == "write"
    elif censored == "low":
        print(f"  compare vdda {result.vdda} with floor, cause {result.cause!r} with ''")
        assert result.vdda == FLOOR
        assert result.cause == ""
        assert all(trial.passed for trial in result.trials)
    else:
        assert_found(result, threshold)
        assert result.vdda <= top


# passes from 0.28 V, fails in a band from 0.30 V to below 0.38 V, passes again from 0.38 V
def test_the_ladder_climbs_out_of_a_low_passing_region():
    oracle = Scripted(0.28, cause="retention", bands=[(0.30, 0.38, "swing")])
    result = search(oracle, 0.22, TOP)
    show("passing region below a failing band", result)
    bisected = [trial.supply for trial in result.trials[:8]]
    print(f"  compare first bisection {max(bisected):.4f} below 0.30, vdda {result.vdda:.4f} with 0.38")
    assert max(bisected) < 0.30
    assert result.ladder_moves >= 1
    assert_found(result, 0.38)
    assert result.cause == "swing"


def ladder_case(failing_rungs):
    """A sample with narrow failing bands on the chosen rungs above its plain result."""
    plain = search(Scripted(0.473), NOMINAL, TOP)
    rungs = {offset: round(plain.vdda + offset, 4) for offset in (0.016, 0.032, 0.064)}
    bands = [(rungs[offset] - 0.0005, rungs[offset] + 0.0005, "swing") for offset in failing_rungs]

    # Keep the bands clear of every supply tried before the ladder
    assert len(plain.trials) == 11
    for start, end, _ in bands:
        assert not any(start <= trial.supply < end for trial in plain.trials[:8])
    oracle = Scripted(0.473, bands=bands)
    return rungs, oracle, search(oracle, NOMINAL, TOP)


@pytest.mark.parametrize("failing_rungs", [(0.016, 0.064), (0.032,)], ids=["16_and_64", "32_only"])
def test_the_ladder_moves_above_the_highest_failing_rung(failing_rungs):
    rungs, oracle, result = ladder_case(failing_rungs)
    show(f"failing rungs {failing_rungs}", result)
    for offset, supply in rungs.items():
        passed = oracle.answer(supply)[0]
        print(f"  rung +{offset * 1000:.0f} mV at {supply:.4f}: asked {supply in oracle.asked}, passed {passed}")
        assert supply in oracle.asked
        assert passed == (offset not in failing_rungs)

    # Check that the move starts from the highest failing rung and the lowest passing rung above it
    highest = rungs[max(failing_rungs)]
    above = [supply for offset, supply in rungs.items() if supply > highest]
    following = round((highest + above[0]) / 2, 4) if above else round(highest + 0.128, 4)
    print(f"  compare first supply after the rungs {oracle.asked[11]:.4f} with {following:.4f}")
    assert oracle.asked[11] == following
    print(f"  compare vdda {result.vdda:.4f} with highest failing rung {highest:.4f}")
    assert highest < result.vdda <= highest + RESOLUTION + SLACK
    assert result.ladder_moves == 1
    assert result.cause == "swing"


# the bands leave the 0.564 V opening high passing and catch the rung +64 mV at 0.538 V
def test_a_ladder_move_climbs_like_the_bracket():
    oracle = Scripted(0.473, bands=[(0.535, 0.560, "swing"), (0.566, 0.700, "swing")])
    result = search(oracle, NOMINAL, TOP)
    show("bands 0.535 to 0.560 and 0.566 to 0.700", result)
    moved = [(round(trial.supply, 4), trial.passed) for trial in result.trials[11:13]]
    print(f"  compare the move {moved} with [(0.666, False), (0.794, True)]")
    assert moved == [(0.666, False), (0.794, True)]
    assert_found(result, 0.700)
    assert result.ladder_moves == 1
    assert result.cause == "swing"


# the rung +64 mV clips to the 0.9 V top, which fails inside the band
@pytest.mark.parametrize("band_start", [0.895, 0.880], ids=["top_only", "top_and_rung"])
def test_a_failing_top_on_the_ladder_censors_high(band_start):
    top = 0.9
    oracle = Scripted(0.85, cause="write", bands=[(band_start, top + 0.0001, "swing")])
    result = search(oracle, 0.8, top)
    show(f"band {band_start} to the top {top}", result)
    print(f"  compare censored {result.censored!r} with 'high', vdda {result.vdda} with {top}, "
          f"cause {result.cause!r} with 'swing'")
    assert result.censored == "high"
    assert result.vdda == top
    assert result.cause == "swing"
    assert result.ladder_moves == 1
    assert oracle.asked.count(top) == 1


# The ladder only sees what its rungs hit, so a band between +32 and +64 mV stays unfound.
def test_a_band_between_rungs_stays_unfound():
    plain = search(Scripted(0.473), NOMINAL, TOP)
    band = (round(plain.vdda + 0.036, 4), round(plain.vdda + 0.060, 4), "swing")
    assert not any(band[0] <= trial.supply < band[1] for trial in plain.trials)
    oracle = Scripted(0.473, bands=[band])
    result = search(oracle, NOMINAL, TOP)
    show(f"band {band[0]:.4f} to {band[1]:.4f}", result)
    inside = [supply for supply in oracle.asked if band[0] <= supply < band[1]]
    print(f"  compare vdda {result.vdda:.4f} with the plain {plain.vdda:.4f}, supplies asked in the band {inside}")
    assert result.vdda == plain.vdda
    assert inside == []
    assert result.ladder_moves == 0


@pytest.mark.parametrize("near, deep", [("write", "retention"), ("retention", "write")])
def test_the_cause_is_the_one_at_the_highest_failure(near, deep):
    oracle = Scripted(0.473, cause=near, deep=(0.470, deep))
    result = search(oracle, NOMINAL, TOP)
    show(f"near {near} deep {deep}", result)
    seen = sorted({trial.cause for trial in result.trials if not trial.passed})
    print(f"  compare cause {result.cause!r} with {near!r}, causes seen {seen}")
    assert seen == sorted([near, deep])
    assert result.cause == near


@pytest.mark.parametrize("threshold, nominal, bands", [
    (0.473, NOMINAL, []),
    (NOMINAL, NOMINAL, []),
    (0.28, 0.22, [(0.30, 0.38, "swing")]),
    (0.75, NOMINAL, []),
    (0.0, NOMINAL, []),
    (10.0, NOMINAL, []),
], ids=["bracketed", "at_nominal", "band", "moved_up", "passes", "fails"])
def test_no_supply_is_asked_twice(threshold, nominal, bands):
    oracle = Scripted(threshold, bands=bands)
    result = search(oracle, nominal, TOP)
    show(f"threshold {threshold}", result)
    print(f"  compare {len(oracle.asked)} asks with {len(set(oracle.asked))} distinct and {len(result.trials)} trials")
    assert len(oracle.asked) == len(set(oracle.asked)) == len(result.trials)
    assert [trial.supply for trial in result.trials] == oracle.asked


@pytest.mark.parametrize("nominal, top, floor", [
    (math.nan, TOP, FLOOR),
    (math.inf, TOP, FLOOR),
    (NOMINAL, math.nan, FLOOR),
    (NOMINAL, math.inf, FLOOR),
    (NOMINAL, TOP, math.nan),
    ("0.5", TOP, FLOOR),
    (NOMINAL, FLOOR, FLOOR),
    (NOMINAL, 0.05, FLOOR),
    (NOMINAL, TOP, 0.0),
    (NOMINAL, TOP, -0.1),
    (NOMINAL, TOP, 0.00004),
    (NOMINAL, 0.10004, FLOOR),
])
def test_a_garbled_call_is_refused(nominal, top, floor):
    oracle = Scripted(0.473)
    with pytest.raises(SearchError) as error:
        search(oracle, nominal, top, floor)
    print(f"nominal={nominal!r} top={top!r} floor={floor!r}: {error.value}")
    assert oracle.asked == []


@pytest.mark.parametrize("nominal, top, floor, threshold", [
    (NOMINAL, FLOOR + 0.0001, FLOOR, FLOOR + 0.0001),
    (NOMINAL, TOP, 0.0001, 0.0501),
    (5.0, TOP, FLOOR, 1.7),
    (-1.0, TOP, FLOOR, 0.15),
    (1e300, TOP, FLOOR, 0.473),
], ids=["top_one_step_above_floor", "floor_one_step_above_zero", "nominal_above_top", "nominal_below_floor",
        "nominal_huge"])
def test_a_call_just_inside_the_limits_runs(nominal, top, floor, threshold):
    result = search(Scripted(threshold), nominal, top, floor)
    show(f"nominal={nominal} top={top} floor={floor} threshold={threshold}", result)
    assert_found(result, threshold)


def answering(reply, after=0):
    """An oracle that answers like a threshold at 0.473 V, then gives the reply from the given trial on."""
    plain = Scripted(0.473)

    def oracle(supply):
        plain(supply)
        return reply if len(plain.asked) > after else plain.answer(supply)
    return oracle


@pytest.mark.parametrize("reply", [
    None,
    True,
    (True,),
    (True, None, "write"),
    [True, None],
    (1, None),
    ("pass", None),
    (True, "write"),
    (False, ""),
    (False, "  "),
    (False, None),
    (False, 3),
])
@pytest.mark.parametrize("after", [0, 3])
def test_a_garbled_oracle_is_refused(reply, after):
    with pytest.raises(SearchError) as error:
        search(answering(reply, after), NOMINAL, TOP)
    print(f"reply {reply!r} from trial {after + 1}: {error.value}")


def doctored(**change):
    result = search(Scripted(0.473, deep=(0.470, "retention")), NOMINAL, TOP)
    return replace(result, **change)


def without_472(result):
    return [trial for trial in result.trials if round(trial.supply, 4) != 0.472]


# each case is built inside the test, so that a search that fails its own check fails here and not at collection
@pytest.mark.parametrize("label, build", [
    ("failure above vdda", lambda: doctored(trials=doctored().trials + [Trial(0.6, False, "write")])),
    ("vdda not the lowest pass", lambda: doctored(vdda=0.476)),
    ("vdda on the failure", lambda: doctored(vdda=0.472)),
    ("cause from a lower failure", lambda: doctored(cause="retention")),
    ("bracket too wide", lambda: doctored(trials=without_472(doctored()))),
    ("unknown censoring", lambda: doctored(censored="middle")),
    ("censored high with top passing", lambda: Result(TOP, "write", "high", [Trial(TOP, True, None)], 0)),
    ("censored low with a failure", lambda: Result(FLOOR, "", "low", [Trial(FLOOR, True, None),
                                                                      Trial(0.5, False, "write")], 0)),
])
def test_the_result_check_refuses_a_contradicted_result(label, build):
    check(doctored(), TOP)
    result = build()
    print(f"{label}: vdda={result.vdda} cause={result.cause!r} censored={result.censored!r}")
    with pytest.raises(SearchError) as error:
        check(result, TOP)
    print(f"  refused: {error.value}")


def test_every_search_ends_in_the_check(monkeypatch):
    checked = []
    monkeypatch.setattr(search_module, "check", lambda result, top, floor: checked.append((result, top, floor)))
    result = search(Scripted(0.473), NOMINAL, TOP)
    print(f"compare checked results {len(checked)} with 1, top {checked[0][1]} with {TOP}")
    assert checked == [(result, TOP, FLOOR)]
