# Flip-flop views, arcs and check lists, without ngspice

import copy
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from helvchar.characterise import cell
from helvchar.characterise import combinational as comb
from helvchar.characterise import sequential as seq

# written by helvchar views hd for sky130_fd_sc_hd__dfrtp_4
VIEW = json.loads((Path(__file__).parent / "cases" / "sky130_fd_sc_hd__dfrtp_4.json").read_text())
NS = 1e-9


def view_with(**ff):
    view = copy.deepcopy(VIEW)
    view["ff"][0].update(ff)
    return view


def test_dfrtp_storage_and_arcs():
    storage = seq.storage_of(VIEW)
    print(storage)
    assert (storage.clock, storage.data, storage.data_inverted) == ("CLK", "D", False)
    assert (storage.clear, storage.clear_level, storage.outputs) == ("RESET_B", 0, {"Q": False})
    clock, clear_high, clear_low = seq.delay_arcs(storage, "Q")
    assert (clock.related_pin, clock.timing_type, clock.sense, clock.states) == ("CLK", "rising_edge", "non_unate",
                                                                                  [{"RESET_B": 1}])
    # RESET_B falling clears Q: the same direction, so positive unate, with Q falling only, one arc a clock level
    for clear, level, when in ((clear_high, 1, "CLK"), (clear_low, 0, "!CLK")):
        assert (clear.related_pin, clear.timing_type, clear.sense, clear.edges, clear.when) == (
            "RESET_B", "clear", "positive_unate", ("fall",), when)
        assert clear.states == [{"CLK": level, "D": 0}, {"CLK": level, "D": 1}]


def test_active_high_clear_and_inverted_output_flip_the_sense():
    view = view_with(clear="RESET_B")
    view["pins"] = [dict(pin, function="IQ_N") if pin["name"] == "Q" else pin for pin in view["pins"]]
    storage = seq.storage_of(view)
    (_, clear, _) = seq.delay_arcs(storage, "Q")
    # RESET_B rising clears IQ, so Q (IQ_N) rises: positive unate again, rise only
    assert (storage.clear_level, clear.sense, clear.edges) == (1, "positive_unate", ("rise",))
    view = view_with(clear="RESET_B")
    (_, clear, _) = seq.delay_arcs(seq.storage_of(view), "Q")
    assert (clear.sense, clear.edges) == ("negative_unate", ("fall",))


@pytest.mark.parametrize("change, message", [
    ({"clocked_on": "!CLK"}, "falling-edge"),
    ({"next_state": "D&RESET_B"}, "not a single pin"),
    ({"preset": "!RESET_B"}, "not built"),
    ({"clocked_on": "CLK&"}, "clocked_on"),
])
def test_flip_flops_that_are_not_built_fail(change, message):
    with pytest.raises(comb.CharacteriseError, match=message):
        seq.storage_of(view_with(**change))


def test_latch_and_two_ff_groups_fail():
    view = copy.deepcopy(VIEW)
    view["latch"] = [{"names": ["IQ", "IQ_N"], "enable": "GATE", "data_in": "D"}]
    with pytest.raises(comb.CharacteriseError, match="latches"):
        seq.storage_of(view)
    view = copy.deepcopy(VIEW)
    view["ff"] = view["ff"] * 2
    with pytest.raises(comb.CharacteriseError, match="2 ff groups"):
        seq.storage_of(view)


def test_an_input_outside_the_ff_group_fails():
    view = copy.deepcopy(VIEW)
    view["inputs"] = view["inputs"] + ["SCE"]
    with pytest.raises(comb.CharacteriseError, match="do not match"):
        seq.storage_of(view)


def test_constraint_checks_follow_the_kit_view():
    checks = cell.constraint_checks(VIEW)
    found = sorted((check.timing_type, check.pin, check.related_pin, check.table, degrade)
                   for check, degrade in checks)
    print("\n".join(map(str, found)))
    assert found == [
        ("hold_rising", "D", "CLK", "fall_constraint", 10.0), ("hold_rising", "D", "CLK", "rise_constraint", 10.0),
        ("min_pulse_width", "CLK", "CLK", "fall_constraint", 10.0),
        ("min_pulse_width", "CLK", "CLK", "rise_constraint", 10.0),
        ("min_pulse_width", "RESET_B", "RESET_B", "fall_constraint", 10.0),
        ("recovery_rising", "RESET_B", "CLK", "rise_constraint", 10.0),
        ("removal_rising", "RESET_B", "CLK", "rise_constraint", 10.0),
        ("setup_rising", "D", "CLK", "fall_constraint", 10.0), ("setup_rising", "D", "CLK", "rise_constraint", 10.0)]
    (setup,) = [check for check, _ in checks if check.timing_type == "setup_rising" and check.table == "rise_constraint"]
    assert setup.related_slews == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS])
    assert setup.constrained_slews == pytest.approx([0.01 * NS, 0.5 * NS, 1.5 * NS])


def test_a_check_without_its_degrade_criterion_fails():
    view = copy.deepcopy(VIEW)
    for pin in view["pins"]:
        for timing in pin["timing"]:
            if timing["timing_type"] == "hold_rising":
                timing["violation_delay_degrade_pct"] = None
    with pytest.raises(comb.CharacteriseError, match="violation_delay_degrade_pct"):
        cell.constraint_checks(view)


def test_rise_and_fall_tables_of_a_group_share_a_grid():
    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "index_1_s": [1.0, 2.0],
             "index_2_s": [1.0, 2.0], "degrade_pct": 10.0, "load_f": 1e-15, "resolution_s": 1e-13,
             "transients": 160}
    groups = cell._constraint_groups([{**entry, "table": "rise_constraint", "values_s": [[1, 2], [3, 4]]},
                                      {**entry, "table": "fall_constraint", "values_s": [[5, 6], [7, 8]]}])
    assert len(groups) == 1 and sorted(groups[0]["tables"]) == ["fall_constraint", "rise_constraint"]
    with pytest.raises(comb.CharacteriseError, match="different grids"):
        cell._constraint_groups([{**entry, "table": "rise_constraint", "values_s": [[1, 2], [3, 4]]},
                                 {**entry, "index_2_s": [1.0, 3.0], "table": "fall_constraint",
                                  "values_s": [[5, 6], [7, 8]]}])


class Result:
    def __init__(self, related_pin, edges, delay, transition):
        self.arc = comb.Arc("Q", related_pin, "non_unate", [{}], "rising_edge", edges)
        self.slews, self.loads = [1.0, 3.0], [10.0, 30.0]
        self.tables = {}
        for edge in edges:
            names = comb.EDGE_TABLES[edge]
            self.tables[names[0]] = delay
            self.tables[names[1]] = transition


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_takes_the_later_edge_off_the_grid(order):
    # corners all differ; off the grid in both axes and in the last interval
    rise = Result("CLK", ("rise",), [[1.0, 2.0], [4.0, 8.0]], [[0.1, 0.2], [0.3, 0.5]])
    fall = Result("CLK", ("fall",), [[1.5, 2.5], [3.0, 6.0]], [[0.2, 0.1], [0.4, 0.6]])
    clear = Result("RESET_B", ("fall",), [[100.0, 100.0], [100.0, 100.0]], [[1.0, 1.0], [1.0, 1.0]])
    results = [rise, fall, clear][::order]
    # at slew 2.5, load 25: u = 0.75, v = 0.75
    expected_rise = (0.0625 * 1.0 + 0.1875 * 4.0 + 0.1875 * 2.0 + 0.5625 * 8.0
                     + 0.0625 * 0.1 + 0.1875 * 0.3 + 0.1875 * 0.2 + 0.5625 * 0.5)
    expected_fall = (0.0625 * 1.5 + 0.1875 * 3.0 + 0.1875 * 2.5 + 0.5625 * 6.0
                     + 0.0625 * 0.2 + 0.1875 * 0.4 + 0.1875 * 0.1 + 0.5625 * 0.6)
    print(f"rise {expected_rise:.6g}, fall {expected_fall:.6g}")
    assert expected_rise > expected_fall
    assert cell._settle(results, "CLK", 2.5, 25.0) == pytest.approx(expected_rise)
    # a slew beyond the grid is clamped to its last point
    assert cell._settle(results, "CLK", 9.0, 30.0) == pytest.approx(8.0 + 0.5)
    assert cell._settle(results, "RESET_B", 2.0, 20.0) == pytest.approx(101.0)
    with pytest.raises(comb.CharacteriseError, match="no settled delay arc"):
        cell._settle(results, "D", 2.0, 20.0)


# Set-up phases of the clear sequence

def clear_sequence(slew, half, setup=None):
    storage = seq.storage_of(VIEW)
    _, clear_high, _ = seq.delay_arcs(storage, "Q")
    bench = SimpleNamespace(vdd=1.8, thresholds=comb.Thresholds(), cell=VIEW["name"])
    runner = seq.SequentialRunner(bench, Path("unused"), storage, 0.01 * NS)
    extra = () if setup is None else (setup,)
    return runner._sequence(clear_high, clear_high.states[0], slew, half, *extra)


def test_clear_edge_follows_the_set_up_phases_at_any_slew():
    # the clock edge that stores 1 and the measured clear edge lie 2 set-up phases apart at every slew
    starts = []
    for slew, half in ((0.01 * NS, 1 * NS), (1.5 * NS, 5 * NS), (100 * NS, 300 * NS)):
        sources, measured, stop = clear_sequence(slew, half, setup=2 * NS)
        (start, edge, before, after), = measured
        print(f"slew {slew / NS:g} ns, half {half / NS:g} ns: clear at {start / NS:.4f} ns, stop {stop / NS:.4f} ns")
        assert (edge, before, after) == ("fall", 1, 0)
        assert stop == pytest.approx(start + 2 * half)
        starts.append(start - float(sources["CLK"].split()[2]))
    assert starts == pytest.approx([4 * NS] * 3)


def test_clear_sequence_without_set_up_phase_takes_the_half_period():
    (start, *_), = clear_sequence(0.01 * NS, 1 * NS)[1]
    clock_edge = float(clear_sequence(0.01 * NS, 1 * NS)[0]["CLK"].split()[2])
    assert start - clock_edge == pytest.approx(2 * NS)
