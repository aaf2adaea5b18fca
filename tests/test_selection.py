# Worst-case selections

import json
import os

import pytest

from helvchar import cli
from helvchar.characterise import cell, combinational

POINT = (1e-10, 1e-14)


def cache_of(first, second):
    return [{POINT: first}, {POINT: second}]


SLOW_RISE = {"delay_rise": 30e-12, "transition_rise": 21e-12, "delay_fall": 10e-12, "transition_fall": 11e-12}
SLOW_FALL = {"delay_rise": 20e-12, "transition_rise": 25e-12, "delay_fall": 15e-12, "transition_fall": 9e-12}


@pytest.mark.parametrize("order", ["slow_rise_first", "slow_fall_first"])
def test_envelope_takes_the_slowest_state_each_edge(order):
    states = [SLOW_RISE, SLOW_FALL] if order == "slow_rise_first" else [SLOW_FALL, SLOW_RISE]
    arc = combinational.Arc("Y", "B1", "negative_unate", [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}])
    envelope, slowest = combinational._envelope(arc, cache_of(*states), [POINT])
    merged = envelope[POINT]
    print(order, merged, slowest)

    # each edge keeps the delay of its slowest state and that same state's transition
    assert merged == {"delay_rise": 30e-12, "transition_rise": 21e-12, "delay_fall": 15e-12, "transition_fall": 9e-12}
    assert states[slowest[(POINT, "rise")]] is SLOW_RISE
    assert states[slowest[(POINT, "fall")]] is SLOW_FALL


@pytest.mark.parametrize("order", ["large_first", "large_second"])
def test_capacitance_takes_the_state_that_draws_most(order):
    large = {"charge_rise": 3.0e-15, "charge_fall": 1.0e-15}
    small = {"charge_rise": 2.0e-15, "charge_fall": 2.5e-15}
    states = {0: large, 1: small} if order == "large_first" else {0: small, 1: large}
    capacitance = cell.input_capacitance([("A", states), ("B", {0: small})], vdd=0.5)
    print(order, capacitance)
    assert capacitance["A"] == {"rise": pytest.approx(6.0e-15), "fall": pytest.approx(5.0e-15)}
    assert capacitance["B"] == {"rise": pytest.approx(4.0e-15), "fall": pytest.approx(5.0e-15)}


@pytest.mark.parametrize("order", ["slow_first", "slow_second"])
def test_ceiling_takes_the_largest_reach(tmp_path, order):
    reaches = [("sky130_fd_sc_hd__inv_1", 64.3e-9), ("sky130_fd_sc_hd__nand3_1", 29.4e-9)]
    if order == "slow_second":
        reaches.reverse()
    paths = []
    for name, transition in reaches:
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps({"cell": name, "transition_s": transition, "runs": 2}))
        paths.append(str(path))
    out = tmp_path / "ceiling.json"
    assert cli.main(["ceiling", *paths, "--out", str(out)]) == 0
    ceiling = json.loads(out.read_text())
    print(order, ceiling)
    assert ceiling == {"transition_s": 64.3e-9}


@pytest.mark.parametrize("change", [None, 64.3e-9 * (1 + 1e-12), 64.3e-9 * (1 - 1e-12)])
def test_ceiling_file_is_rewritten_only_when_its_value_changes(tmp_path, change, capsys):
    path = tmp_path / "sky130_fd_sc_hd__inv_1.json"
    path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__inv_1", "transition_s": 64.3e-9, "runs": 2}))
    out = tmp_path / "ceiling.json"
    assert cli.main(["ceiling", str(path), "--out", str(out)]) == 0
    os.utime(out, ns=(1, 1))

    # the same value keeps the file and its date; any other is written
    if change is not None:
        path.write_text(json.dumps({"cell": "sky130_fd_sc_hd__inv_1", "transition_s": change, "runs": 2}))
    assert cli.main(["ceiling", str(path), "--out", str(out)]) == 0
    print(change, capsys.readouterr().out)
    assert (out.stat().st_mtime_ns == 1) == (change is None)
    assert json.loads(out.read_text()) == {"transition_s": 64.3e-9 if change is None else change}


def test_ceiling_leaves_out_a_failed_reach(tmp_path, capsys):
    good = tmp_path / "sky130_fd_sc_hd__nand3_1.json"
    good.write_text(json.dumps({"cell": "sky130_fd_sc_hd__nand3_1", "transition_s": 29.4e-9, "runs": 2}))
    failed = tmp_path / "sky130_fd_sc_hd__inv_1.failed"
    failed.write_text(json.dumps({"cell": "sky130_fd_sc_hd__inv_1", "step": "reach", "refused": False,
                                  "failed": "made-up reason", "transition_s": None}))
    out = tmp_path / "ceiling.json"
    assert cli.main(["ceiling", str(good), str(tmp_path / "sky130_fd_sc_hd__inv_1.json"), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "leaves out sky130_fd_sc_hd__inv_1, whose reach did not run: made-up reason" in printed
    assert json.loads(out.read_text()) == {"transition_s": 29.4e-9}

    # a reach with neither record fails
    with pytest.raises(SystemExit, match="no reach record"):
        cli.main(["ceiling", str(good), str(tmp_path / "sky130_fd_sc_hd__buf_1.json"), "--out", str(out)])


def test_ceiling_of_nothing_fails(tmp_path):
    print("no reach files")
    with pytest.raises(SystemExit):
        cli.main(["ceiling", "--out", str(tmp_path / "ceiling.json")])


def test_ceiling_of_a_garbled_reach_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{not json")
    print("garbled reach file")
    with pytest.raises(SystemExit, match="reach record is not JSON"):
        cli.main(["ceiling", str(path), "--out", str(tmp_path / "ceiling.json")])


def test_a_three_state_cell_is_refused():
    pins = [{"name": "A", "direction": "input"}, {"name": "TE_B", "direction": "input"},
            {"name": "Z", "direction": "output", "function": "A", "three_state": "TE_B"}]
    view = {"name": "sky130_fd_sc_hd__ebufn_1", "pins": pins}
    print("ebufn_1's Z, three-state on TE_B")
    with pytest.raises(combinational.Refused, match="three-state output Z"):
        cell.refuse_unbuilt(view)
    pins[2]["three_state"] = None
    cell.refuse_unbuilt(view)
