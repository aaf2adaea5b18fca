# Timing-check bisection and its stimulus

import math

import jinja2
import pytest

from helvchar.characterise import combinational as comb
from helvchar.characterise import constraint, spice
from helvchar.characterise.sequential import CharacteriseError, Storage

VDD = 1.8
NS = 1e-9

# a deck whose trial is a scripted oracle: a point passes where x reaches the threshold
ORACLE = """* bisection against a scripted oracle
{% from "bisect.j2" import bisection %}
R1 a 0 1k
V1 a 0 1
.control
{% for key, threshold, pass_end, fail_end, predict in points %}
{% call bisection(key, pass_end, fail_end, steps, 10.0, tag, predict, half_window) %}
let hv_late = 1
let hv_ok = hv_x {{ "ge" if pass_end > fail_end else "le" }} {{ threshold }}
{% endcall %}
{% endfor %}
quit
.endc
.end
"""


def run_oracle(tmp_path, points, steps, half_window=4):
    environment = jinja2.Environment(loader=jinja2.ChoiceLoader([
        jinja2.DictLoader({"oracle.sp.j2": ORACLE}), jinja2.PackageLoader("helvchar", "decks")]),
        undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    points = [point if len(point) == 5 else (*point, None) for point in points]
    deck = environment.get_template("oracle.sp.j2").render(points=points, steps=steps, tag=spice.TAG,
                                                           half_window=half_window)
    output = spice.run(deck, tmp_path, "oracle")
    keys = [f"{point[0]}:{name}" for point in points for name in constraint.RESULTS]
    return spice.parse(output, keys, deck="oracle")


def test_bisection_lands_on_the_first_passing_step(tmp_path):
    # bracket 1 wide, 10 halvings: steps of 1/1024; thresholds on a step, just past one, and mirrored
    step = 1 / 1024
    points = [("on", 0.5, 1.0, 0.0), ("past", 0.5 + step / 100, 1.0, 0.0), ("below", 0.25 - step / 100, 1.0, 0.0),
              ("mirrored", -0.5 - step / 100, -1.0, 0.0)]
    values = run_oracle(tmp_path, points, 10)
    found = {key: constraint.read_results(values, key, "oracle") for key, *_ in points}
    for key, value in found.items():
        print(f"oracle {key}: limit {value['limit']:.7g}, failing neighbour {value['bracket']:.7g}")
    assert found["on"]["limit"] == pytest.approx(0.5, abs=1e-6)
    assert found["past"]["limit"] == pytest.approx(0.5 + step, abs=1e-6)
    assert found["past"]["bracket"] == pytest.approx(0.5, abs=1e-6)
    assert found["below"]["limit"] == pytest.approx(0.25, abs=1e-6)
    assert found["mirrored"]["limit"] == pytest.approx(-0.5 - step, abs=1e-6)
    for value in found.values():
        assert abs(value["limit"] - value["bracket"]) == pytest.approx(step, rel=1e-3)


# Bracketed search: the same grid cell as plain halving wherever the oracle changes once

CELL = 1 / 1024
# predicted cell 500 with a half window of 4 cells: the window runs from cell 496 to cell 505
BRACKETED = [
    ("inside", 502 * CELL + CELL / 3),
    ("on_lower_end", 496 * CELL),
    ("past_lower_end", 496 * CELL + CELL / 100),
    ("on_upper_end", 505 * CELL),
    ("past_upper_end", 505 * CELL + CELL / 100),
    ("widened_down_twice", 480 * CELL + CELL / 2),
    ("widened_up_twice", 520 * CELL + CELL / 2),
    ("at_the_failing_end", CELL / 2),
    ("at_the_generous_end", 1 - CELL / 2),
]


def test_bracketed_search_lands_where_plain_halving_does(tmp_path):
    predicted = f"{500.5 * CELL:.9e}"
    plain = run_oracle(tmp_path / "plain", [(key, threshold, 1.0, 0.0) for key, threshold in BRACKETED], 10)
    bracketed = run_oracle(tmp_path / "bracketed", [(key, threshold, 1.0, 0.0, predicted)
                                                    for key, threshold in BRACKETED], 10)
    for key, threshold in BRACKETED:
        first = constraint.read_results(plain, key, "plain")
        second = constraint.read_results(bracketed, key, "bracketed")
        print(f"oracle {key} at cell {threshold / CELL:.2f}: plain halving {first['limit'] / CELL:.0f} in "
              f"{first['trials']:.0f} transients, bracketed {second['limit'] / CELL:.0f} in {second['trials']:.0f}")
        assert second["limit"] == first["limit"] and second["bracket"] == first["bracket"]
        assert first["limit"] == pytest.approx(math.ceil(threshold / CELL) * CELL, abs=CELL / 100)
        assert first["trials"] == 12
    trials = {key: constraint.read_results(bracketed, key, "bracketed")["trials"] for key, _ in BRACKETED}
    # ends, both window ends and at most four halvings of a window of nine cells
    assert trials["inside"] <= 8
    # the lower window end passes at cells 496 and 488 and fails at 472: ends, three window ends and four
    # halvings of sixteen cells; the lower end fails at 496 and the upper one fails at 505 and 513 and
    # passes at 529: one more
    assert trials["widened_down_twice"] == 9 and trials["widened_up_twice"] == 10


def test_bracketed_search_on_a_mirrored_bracket_and_a_prediction_outside_it(tmp_path):
    points = [("mirrored", -0.3 - CELL / 3, -1.0, 0.0, f"{-0.31:.9e}"), ("below", 0.3 + CELL / 3, 1.0, 0.0, "-2"),
              ("above", 0.3 + CELL / 3, 1.0, 0.0, "5")]
    plain = run_oracle(tmp_path / "plain", [point[:4] for point in points], 10)
    bracketed = run_oracle(tmp_path / "bracketed", points, 10)
    for key, *_ in points:
        first = constraint.read_results(plain, key, "plain")
        second = constraint.read_results(bracketed, key, "bracketed")
        print(f"oracle {key}: plain halving {first['limit']:.7g}, bracketed {second['limit']:.7g} in "
              f"{second['trials']:.0f} transients")
        assert second["limit"] == first["limit"]
    assert constraint.read_results(bracketed, "below", "bracketed")["trials"] == 12


def test_prediction_follows_the_table_neighbours():
    # a table linear in both slews, on unequal axes, is predicted exactly at every point after the first
    index_1, index_2 = [1.0, 2.0, 5.0], [0.5, 1.0, 4.0]
    values = {(i, j): 3.0 + 2.0 * index_1[i] - 0.7 * index_2[j] for i in range(3) for j in range(3)}
    predict = constraint.prediction(lambda i, j: f"v{i}{j}", index_1, index_2)
    assert predict(0, 0) is None
    for i in range(3):
        for j in range(3):
            if (i, j) == (0, 0):
                continue
            text = predict(i, j)
            for (a, b), value in values.items():
                text = text.replace(f"v{a}{b}", repr(value))
            expected = values[(i, j)] if (i > 0 and j > 0) or i >= 2 or j >= 2 else values[(0, 0)]
            print(f"point {i} {j}: predicted {eval(text):.6g}, table {values[(i, j)]:.6g}")
            assert eval(text) == pytest.approx(expected, abs=1e-9)


def test_bracket_ends_that_lie_fail_the_cell(tmp_path):
    values = run_oracle(tmp_path, [("all_fail", 2.0, 1.0, 0.0), ("all_pass", -1.0, 1.0, 0.0)], 4)
    with pytest.raises(CharacteriseError, match="fails even at the generous end"):
        constraint.read_results(values, "all_fail", "oracle")
    with pytest.raises(CharacteriseError, match="passes even at the failing end"):
        constraint.read_results(values, "all_pass", "oracle")


def test_missing_or_garbled_result_fails():
    lines = "\n".join(f"{spice.TAG} p0:{name} 1" for name in ("pass_end", "reference", "fail_end", "limit"))
    with pytest.raises(spice.SimulationError, match="missing results p0:bracket"):
        spice.parse(lines, [f"p0:{name}" for name in constraint.RESULTS])
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.parse(lines + f"\n{spice.TAG} p0:bracket 1.0E-1O", [f"p0:{name}" for name in constraint.RESULTS])


@pytest.mark.parametrize("reference", [0.0, -1e-15, -2e-10])
def test_zero_or_negative_reference_delay_fails(reference):
    values = {f"p0:{name}": value for name, value in zip(constraint.RESULTS, (1, reference, 0, 1e-10, 0.9e-10, 16))}
    print(f"reference delay {reference:g} s")
    with pytest.raises(CharacteriseError, match="reference delay"):
        constraint.read_results(values, "p0", "deck")


def test_smallest_positive_reference_delay_passes():
    values = {f"p0:{name}": value for name, value in zip(constraint.RESULTS, (1, 1e-15, 0, 1e-10, 0.9e-10, 16))}
    print("reference delay 1 fs")
    assert constraint.read_results(values, "p0", "deck")["limit"] == 1e-10


# Stimulus times against the crossings worked out here

STORAGE = Storage("CLK", "D", False, "RESET_B", 0, {"Q": False})
THRESHOLDS = comb.Thresholds()


def crossing(source, x, pulse, level, after=0.0):
    """Time of the first crossing of level (volts) after a time, from the source's corners."""
    times = source.times(x, pulse)
    levels = [float(eval(text.replace(constraint.APEX, repr(pulse)))) for _, text in source.rendered()]
    for (t1, v1), (t2, v2) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if min(v1, v2) < level <= max(v1, v2) and v1 != v2:
            time = t1 + (level - v1) / (v2 - v1) * (t2 - t1)
            if time > after:
                return time
    return None


def plan(kind, table, pin="D", related="CLK", slew=0.5 * NS, constrained=0.2 * NS):
    check = constraint.Check(kind, pin, related, table, [slew], None if kind == "min_pulse_width" else [constrained])
    return constraint.plan(check, STORAGE, "Q", THRESHOLDS, VDD, slew, None if kind == "min_pulse_width"
                           else constrained, 0.01 * NS, 0.3 * NS, 0.2 * NS)


@pytest.mark.parametrize("kind, table, pin, sign", [
    ("setup_rising", "rise_constraint", "D", -1), ("setup_rising", "fall_constraint", "D", -1),
    ("hold_rising", "rise_constraint", "D", 1), ("hold_rising", "fall_constraint", "D", 1),
    ("recovery_rising", "rise_constraint", "RESET_B", -1), ("removal_rising", "rise_constraint", "RESET_B", 1)])
def test_offset_moves_the_constrained_pin_against_the_clock(kind, table, pin, sign):
    trial = plan(kind, table, pin)
    rising = table == "rise_constraint"
    for x in (0.37 * NS, -0.11 * NS):
        clock = crossing(trial.sources["CLK"], x, 0.0, VDD / 2, after=trial.reference - 0.5 * NS)
        moved = [time for time in trial.sources[pin].times(x, 0.0)]
        edge = crossing(trial.sources[pin], x, 0.0, VDD / 2, after=max(moved) - 1.2 * NS)
        print(f"{kind} {table} x={x:.3g}: clock crosses at {clock:.6g}, {pin} at {edge:.6g}")
        assert clock == pytest.approx(trial.reference, abs=1e-15)
        assert edge - clock == pytest.approx(sign * x, abs=1e-15)
        # the constrained pin moves in the direction of its table
        levels = [float(level) for _, level in trial.sources[pin].rendered()]
        assert (levels[-1] > levels[-2]) == rising


@pytest.mark.parametrize("table, stored_level", [("rise_constraint", 0.0), ("fall_constraint", VDD)])
@pytest.mark.parametrize("slew_ns", [0.01, 1.5])
def test_hold_data_is_set_up_a_bracket_and_a_settling_time_before_the_edge(table, stored_level, slew_ns):
    # plan() below runs with a settling time of 0.3 ns after a clock edge at the table's slew
    settle = 0.3 * NS
    trial = plan("hold_rising", table, slew=slew_ns * NS, constrained=slew_ns * NS)
    width = 2 * THRESHOLDS.ramp(slew_ns * NS, "rise") + 1.5 * settle
    for x in (trial.fail_end, trial.pass_end):
        moved = crossing(trial.sources["D"], x, 0.0, VDD / 2)
        levels = [float(level) for _, level in trial.sources["D"].rendered()]
        margin = trial.reference - moved
        print(f"hold {table} at {slew_ns} ns, x={x:.4g}: D takes {levels[2]} V {margin / NS:.4f} ns before the edge, "
              f"bracket {width / NS:.4f} ns and settling 0.3 ns")
        assert levels[2] == stored_level
        assert margin >= width + settle - 1e-15


@pytest.mark.parametrize("width_ns", [1.2, 0.9, 0.4, 0.05])
@pytest.mark.parametrize("table, pin, first", [("rise_constraint", "CLK", "rise"), ("fall_constraint", "CLK", "fall"),
                                              ("fall_constraint", "RESET_B", "fall")])
def test_pulse_width_is_the_time_between_its_crossings(table, pin, first, width_ns):
    # ramp of a 0.5 ns slew is 0.8333 ns: 1.2 and 0.9 ns pulses reach the rail, 0.4 and 0.05 ns are triangles
    trial = plan("min_pulse_width", table, pin, related=pin)
    ramp = THRESHOLDS.ramp(0.5 * NS, "rise")
    x = width_ns * NS
    pulse = ramp if x >= ramp else (ramp + x) / 2
    source = trial.sources[pin]
    timed_from_end = pin == "CLK" and first == "fall"
    start = crossing(source, x, pulse, VDD / 2, after=trial.reference - (x if timed_from_end else 0) - ramp / 2)
    end = crossing(source, x, pulse, VDD / 2, after=start + 1e-15)
    levels = [float(eval(text.replace(constraint.APEX, repr(pulse)))) for _, text in source.rendered()]
    apex = max(levels[-4:]) if first == "rise" else min(levels[-4:])
    print(f"{pin} {table} width {width_ns} ns: crossings {start:.6g} and {end:.6g}, apex {apex:.4g} V")
    assert end - start == pytest.approx(x, abs=1e-15)
    # the clock's low pulse is timed from its rising edge, which stores the data; the others from their first
    assert trial.reference == pytest.approx(end if timed_from_end else start, abs=1e-15)
    expected_apex = VDD * min(1.0, (ramp + x) / (2 * ramp))
    assert abs(apex - (expected_apex if first == "rise" else VDD - expected_apex)) < 1e-9


def test_stimulus_keeps_time_order_over_the_bracket():
    for kind, table, pin in [("setup_rising", "rise_constraint", "D"), ("hold_rising", "fall_constraint", "D"),
                             ("recovery_rising", "rise_constraint", "RESET_B"),
                             ("removal_rising", "rise_constraint", "RESET_B"),
                             ("min_pulse_width", "fall_constraint", "CLK")]:
        trial = plan(kind, table, pin, related=pin if kind == "min_pulse_width" else "CLK", slew=1.5 * NS,
                     constrained=1.5 * NS)
        for x in [trial.fail_end + (trial.pass_end - trial.fail_end) * k / 8 for k in range(9)]:
            # the deck keeps the apex a hair short, as here
            pulse = 0.0 if trial.pulse is None else min(trial.pulse, (trial.pulse + x) / 2) - 1e-15
            for name, source in trial.sources.items():
                times = source.times(x, pulse)
                assert times == sorted(times), (kind, name, x)


def test_checks_that_are_not_built_fail():
    with pytest.raises(CharacteriseError, match="not its release edge"):
        plan("recovery_rising", "fall_constraint", "RESET_B")
    with pytest.raises(CharacteriseError, match="does not assert its clear"):
        plan("min_pulse_width", "rise_constraint", "RESET_B", related="RESET_B")
    with pytest.raises(CharacteriseError, match="not built"):
        plan("skew_rising", "rise_constraint")
    no_clear = Storage("CLK", "D", False, None, None, {"Q": False})
    check = constraint.Check("removal_rising", "RESET_B", "CLK", "rise_constraint", [NS], [NS])
    with pytest.raises(CharacteriseError, match="clear pin only"):
        constraint.plan(check, no_clear, "Q", THRESHOLDS, VDD, NS, NS, 0.01 * NS, 0.3 * NS, 0.2 * NS)


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
@pytest.mark.parametrize("stored", [1, 0])
def test_a_clock_pulse_stores_either_value(table, stored):
    check = constraint.Check("min_pulse_width", "CLK", "CLK", table, [0.5 * NS], None)
    trial = constraint.plan(check, STORAGE, "Q", THRESHOLDS, VDD, 0.5 * NS, None, 0.01 * NS, 0.3 * NS, 0.2 * NS,
                            stored)
    levels = [float(level) for _, level in trial.sources["D"].rendered()]
    print(f"{table} storing {stored}: data levels {levels}, output edge {trial.output_edge}")
    # the first pulse writes the opposite value, then the data moves to the value the pulse must store
    assert levels[0] == VDD * (1 - stored) and levels[-1] == VDD * stored
    assert trial.output_edge == ("rise" if stored else "fall")


# which stored value needs the wider pulse, and the order of the session's printed lines
@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
@pytest.mark.parametrize("widths", [{1: 210e-12, 0: 250e-12}, {1: 250e-12, 0: 210e-12}],
                         ids=["storing_0_wider", "storing_1_wider"])
def test_a_clock_pulse_table_holds_the_wider_of_both_values(monkeypatch, tmp_path, order, widths):
    check = constraint.Check("min_pulse_width", "CLK", "CLK", "fall_constraint", [0.5 * NS], None)

    def run(text, run_dir, name):
        keys = [line.split()[2] for line in text.splitlines() if line.startswith("* point ")]
        keys = [key.rstrip(":") for key in keys]
        assert sorted(keys) == ["p0_0_0", "p0_0_1"]
        lines = []
        for key in sorted(keys, key=lambda key: order.index(int(key[-1]))):
            stored = int(key[-1])
            lines += [f"{spice.TAG} {key}:pass_end 1", f"{spice.TAG} {key}:reference 3e-10",
                      f"{spice.TAG} {key}:fail_end 0", f"{spice.TAG} {key}:limit {widths[stored]:g}",
                      f"{spice.TAG} {key}:bracket {widths[stored] - 1e-13:g}", f"{spice.TAG} {key}:trials 16"]
        return "\n".join(lines)

    monkeypatch.setattr(spice, "run", run)
    bench = comb.Bench("cell", ["CLK", "D", "Q"], {}, tmp_path, tmp_path, "tt_025C_1v80", VDD, 25.0, THRESHOLDS)
    table, _, _ = constraint.run_check(bench, check, STORAGE, "Q", 1e-15, 0.01 * NS, lambda pin, slew: 0.3 * NS,
                                    tmp_path, "pulse")
    print(f"storing 1 {widths[1]:g} s, storing 0 {widths[0]:g} s, order {order}: table {table}")
    assert table == [250e-12]


# Scans, with ngspice stood in for

@pytest.mark.parametrize("generous", [1, 0])
def test_a_scan_reads_each_value_and_fails_when_its_generous_end_fails(monkeypatch, tmp_path, generous):
    check = constraint.Check("setup_rising", "D", "CLK", "rise_constraint", [0.5 * NS], [0.5 * NS])
    values = [0.10 * NS, 0.12 * NS, 0.11 * NS]

    def run(text, run_dir, name):
        assert text.count("let hv_x = ") == 1 + len(values)
        lines = [f"{spice.TAG} p0_0_1:pass_end {generous}", f"{spice.TAG} p0_0_1:reference 3e-10"]
        for number, value in enumerate(values):
            lines += [f"{spice.TAG} p0_0_1:s{number}_ok {int(value > 0.105 * NS)}",
                      f"{spice.TAG} p0_0_1:s{number}_late {3.1e-10 + number * 1e-12:g}"]
        return "\n".join(lines)

    monkeypatch.setattr(spice, "run", run)
    bench = comb.Bench("cell", ["CLK", "D", "Q"], {}, tmp_path, tmp_path, "tt_025C_1v80", VDD, 25.0, THRESHOLDS)
    arguments = (bench, check, STORAGE, "Q", 1e-15, 0.01 * NS, lambda pin, slew: 0.3 * NS, tmp_path, "scan")
    if not generous:
        with pytest.raises(CharacteriseError, match="fails at the generous end"):
            constraint.scan_check(*arguments, {"p0_0_1": values})
        return
    ((reference, rows),) = constraint.scan_check(*arguments, {"p0_0_1": values}).values()
    print(f"reference {reference:g} s, rows {rows}")
    assert reference == 3e-10
    assert [(value, ok) for value, ok, _ in rows] == [(0.10 * NS, False), (0.12 * NS, True), (0.11 * NS, True)]
    with pytest.raises(CharacteriseError, match="no points"):
        constraint.scan_check(*arguments, {"p5_0_1": values})
    monkeypatch.setattr(spice, "run", lambda text, run_dir, name: run(text, run_dir, name).replace(
        "s1_ok 1", "s1_ok yes"))
    with pytest.raises(spice.SimulationError, match="not a number"):
        constraint.scan_check(*arguments, {"p0_0_1": values})


@pytest.mark.parametrize("kind, table, pin, divisor", [
    ("hold_rising", "rise_constraint", "D", 400), ("hold_rising", "fall_constraint", "D", 400),
    ("setup_rising", "rise_constraint", "D", 100), ("recovery_rising", "rise_constraint", "RESET_B", 100),
    ("removal_rising", "rise_constraint", "RESET_B", 100), ("min_pulse_width", "fall_constraint", "CLK", 100)])
def test_hold_tables_take_a_finer_step(kind, table, pin, divisor):
    check = constraint.Check(kind, pin, pin if kind == "min_pulse_width" else "CLK", table, [0.5 * NS],
                             None if kind == "min_pulse_width" else [0.5 * NS])
    bench = comb.Bench("cell", [], {}, None, None, "tt_025C_1v80", VDD, 25.0, THRESHOLDS)
    points, _ = constraint._points(bench, check, STORAGE, "Q", 0.01 * NS, lambda pin, slew: 0.3 * NS)
    steps = [step for *_, step in points]
    print(f"{kind} {table}: largest step {steps[0] / NS:.6g} ns of a 0.3 ns settling time")
    assert steps == pytest.approx([0.3 * NS / divisor] * len(steps))
    # an explicit divisor still wins
    points, _ = constraint._points(bench, check, STORAGE, "Q", 0.01 * NS, lambda pin, slew: 0.3 * NS, 50)
    assert [step for *_, step in points] == pytest.approx([0.3 * NS / 50] * len(points))
    # a divisor that is not positive fails rather than falling to the smallest step
    for bad in (0, -50):
        with pytest.raises(CharacteriseError, match="not positive"):
            constraint._points(bench, check, STORAGE, "Q", 0.01 * NS, lambda pin, slew: 0.3 * NS, bad)
