# VDDmin stimulus patterns

import pytest

from helvchar.vddmin import stimulus


def pin(name, direction, function=None, three_state=None):
    return {"name": name, "direction": direction, "function": function, "three_state": three_state}


def combinational_view(name, inputs, outputs, three_state=None):
    pins = [pin(p, "input") for p in inputs]
    pins += [pin(o, "output", f, three_state) for o, f in outputs.items()]
    return {"name": name, "inputs": list(inputs), "pins": pins, "ff": [], "latch": []}


def flip_flop_view(name="dfrtp", clear="!RESET_B", preset=None, clocked_on="CLK", next_state="D",
                   outputs=(("Q", "IQ"),)):
    inputs = ["CLK", "D"] + (["RESET_B"] if clear else []) + (["SET_B"] if preset else [])
    ff = {"names": ["IQ", "IQ_N"], "clocked_on": clocked_on, "next_state": next_state}
    if clear:
        ff["clear"] = clear
    if preset:
        ff["preset"] = preset
    pins = [pin(p, "input") for p in inputs] + [pin(o, "output", f) for o, f in outputs]
    return {"name": name, "inputs": inputs, "pins": pins, "ff": [ff], "latch": []}


def replay(pattern, clock="CLK", data="D", clear=None, preset=None):
    """Q after each window of a positive-edge flip-flop driven by the pattern's levels."""
    stored, previous_clock, result = None, None, []
    for window in pattern.windows:
        levels = window.inputs
        if clear and levels[clear] == 0:
            stored = 0
        elif preset and levels[preset] == 0:
            stored = 1
        elif previous_clock == 0 and levels[clock] == 1:
            stored = levels[data]
        previous_clock = levels[clock]
        result.append(stored)
    return result


def test_flip_flop_pattern_follows_the_ff_group():
    pattern = stimulus.pattern_for(flip_flop_view())
    stored = replay(pattern, clear="RESET_B")
    expected = [window.expected["Q"] for window in pattern.windows]
    print("windows:", [window.label for window in pattern.windows])
    print("replayed Q:", stored)
    print("expected Q:", expected)
    assert stored[2:] == expected[2:]

    # Q rises and falls by clock, and is held in both phases at both values
    kinds = [(window.kinds["Q"], window.expected["Q"], window.inputs["CLK"]) for window in pattern.windows]
    for value in (0, 1):
        assert ("write", value, 1) in kinds
        assert ("hold", value, 0) in kinds and ("hold", value, 1) in kinds

    # data changes only inside a clock phase
    for before, after in zip(pattern.windows, pattern.windows[1:]):
        if before.inputs["CLK"] != after.inputs["CLK"]:
            assert before.inputs["D"] == after.inputs["D"], after.label


def test_clear_is_asserted_against_a_stored_one_in_both_clock_phases():
    pattern = stimulus.pattern_for(flip_flop_view())
    asserted = [window for window in pattern.windows if window.inputs["RESET_B"] == 0]
    print("clear windows:", [(window.label, window.inputs) for window in asserted])
    assert {window.inputs["CLK"] for window in asserted} == {0, 1}
    for window in asserted:
        index = pattern.windows.index(window)
        assert pattern.windows[index - 1].expected["Q"] == 1, "the clear must meet a stored 1"
        assert window.kinds["Q"] == "write" and window.expected["Q"] == 0
        released = pattern.windows[index + 1]
        assert released.inputs["RESET_B"] == 1 and released.kinds["Q"] == "hold" and released.expected["Q"] == 0
        assert "clear" in window.label and "clear released" in released.label


def test_preset_is_asserted_against_a_stored_zero():
    pattern = stimulus.pattern_for(flip_flop_view(name="dfstp", clear=None, preset="!SET_B"))
    stored = replay(pattern, preset="SET_B")
    assert stored[2:] == [window.expected["Q"] for window in pattern.windows][2:]
    asserted = [index for index, window in enumerate(pattern.windows) if window.inputs["SET_B"] == 0]
    print("preset windows:", [pattern.windows[index].label for index in asserted])
    assert len(asserted) == 2
    for index in asserted:
        assert pattern.windows[index - 1].expected["Q"] == 0 and pattern.windows[index].expected["Q"] == 1


def test_inverted_output_and_falling_clock():
    view = flip_flop_view(clear=None, clocked_on="!CLK_N", outputs=(("Q", "IQ"), ("Q_N", "IQ_N")))
    view["inputs"] = ["CLK_N", "D"]
    view["pins"][0]["name"] = "CLK_N"
    pattern = stimulus.pattern_for(view)
    for window in pattern.windows:
        assert window.expected["Q_N"] == 1 - window.expected["Q"]
    inverted = [{**window, "CLK": 1 - window["CLK_N"]} for window in (w.inputs for w in pattern.windows)]
    assert [levels["CLK"] for levels in inverted][:4] == [0, 1, 0, 0]


@pytest.mark.parametrize("change, reason", [
    ({"next_state": "(D&!SCE)|(SCD&SCE)"}, "next_state"),
    ({"clocked_on": "CLK&GATE"}, "clocked_on"),
])
def test_flip_flop_refusals(change, reason):
    view = flip_flop_view(clear=None)
    view["ff"][0].update(change)
    with pytest.raises(stimulus.StimulusError, match=reason):
        stimulus.pattern_for(view)


def test_combinational_output_rises_and_falls_from_each_input():
    view = combinational_view("nand3", ["A", "B", "C"], {"Y": "(!A) | (!B) | (!C)"})
    pattern = stimulus.pattern_for(view)
    print([(window.inputs, window.expected) for window in pattern.windows])
    assert pattern.kind == stimulus.COMBINATIONAL and len(pattern.windows) == 9
    for block, moving in enumerate("ABC"):
        windows = pattern.windows[3 * block:3 * block + 3]
        assert [window.inputs[moving] for window in windows] == [0, 1, 0]
        assert [window.expected["Y"] for window in windows] == [1, 0, 1]
        others = [{k: v for k, v in window.inputs.items() if k != moving} for window in windows]
        assert all(value == 1 for state in others for value in state.values())
    assert all(window.kinds == {"Y": "level"} for window in pattern.windows)


def test_tie_cell_is_judged_on_static_levels():
    view = combinational_view("conb", [], {"HI": "1", "LO": "0"})
    pattern = stimulus.pattern_for(view)
    assert pattern.kind == stimulus.TIE
    assert [(w.expected, w.kinds) for w in pattern.windows] == [({"HI": 1, "LO": 0}, {"HI": "level", "LO": "level"})]
    assert stimulus.dc_judged(view)


def test_dc_judging_is_refused_for_held_values_and_disabled_outputs():
    assert stimulus.dc_judged(combinational_view("nand2", ["A", "B"], {"Y": "!(A&B)"}))
    assert not stimulus.dc_judged(flip_flop_view())
    assert "ff group" in " ".join(stimulus.dc_refusal(flip_flop_view()))
    three_state = combinational_view("ebufn", ["A", "TE_B"], {"Z": "A"}, three_state="TE_B")
    assert "three-state" in " ".join(stimulus.dc_refusal(three_state))
    latch = combinational_view("dlxtp", ["D", "GATE"], {"Q": "IQ"})
    latch["latch"] = [{"names": ["IQ", "IQ_N"]}]
    assert "latch" in " ".join(stimulus.dc_refusal(latch))
    # no pattern is built for them either
    for view in (three_state, latch):
        with pytest.raises(stimulus.StimulusError, match="no VDDmin pattern"):
            stimulus.pattern_for(view)


def test_a_pattern_whose_kinds_disagree_with_its_levels_is_refused():
    pattern = stimulus.pattern_for(flip_flop_view())
    pattern.windows[4].kinds["Q"] = "hold"
    with pytest.raises(stimulus.StimulusError, match="hold"):
        stimulus.check_pattern(pattern)
