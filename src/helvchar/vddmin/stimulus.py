# VDDmin stimulus patterns

import re
from dataclasses import dataclass, field

from .. import logic

FLIP_FLOP = "flip-flop"
COMBINATIONAL = "combinational"
TIE = "tie"


class StimulusError(ValueError):
    pass


@dataclass
class Window:
    """One window of a pattern: the input levels applied at its start, and what each output must show at its end."""
    inputs: dict
    expected: dict
    kinds: dict
    label: str


@dataclass
class Pattern:
    cell: str
    kind: str
    inputs: list
    outputs: list
    windows: list = field(default_factory=list)

    def judged(self):
        """(window index, output) pairs that are judged, in time order."""
        return [(index, pin) for index, window in enumerate(self.windows) for pin in self.outputs
                if window.kinds.get(pin)]


def _outputs(view):
    return [pin for pin in view["pins"] if pin["direction"] in ("output", "inout")]


def dc_judged(view) -> bool:
    """Whether the cell's windows may be judged by DC operating points: no held value and no disabled output."""
    reasons = dc_refusal(view)
    return not reasons


def dc_refusal(view) -> list[str]:
    reasons = []
    if view.get("ff"):
        reasons.append("it has an ff group")
    if view.get("latch"):
        reasons.append("it has a latch group")
    if view.get("statetable"):
        reasons.append("it has a statetable")
    for pin in _outputs(view):
        if pin.get("three_state"):
            reasons.append(f"output {pin['name']} is three-state")
    return reasons


def kind_of(view) -> str:
    reasons = [reason for reason in dc_refusal(view) if "ff group" not in reason]
    if reasons:
        raise StimulusError(f"{view['name']}: no VDDmin pattern is built for this cell, because "
                            + " and ".join(reasons))
    if view.get("ff"):
        return FLIP_FLOP
    if not view["inputs"]:
        return TIE
    return COMBINATIONAL


def _levels(view, state, function_of):
    return {pin["name"]: function_of[pin["name"]].evaluate(state) for pin in _outputs(view)}


def combinational(view) -> Pattern:
    """Each input makes every output that depends on it fall and rise, with the other inputs sensitising."""
    inputs = list(view["inputs"])
    outputs = _outputs(view)
    function_of = {}
    for pin in outputs:
        if not pin.get("function"):
            raise StimulusError(f"{view['name']}: output {pin['name']} has no function")
        function_of[pin["name"]] = logic.parse(pin["function"])
    pattern = Pattern(view["name"], TIE if not inputs else COMBINATIONAL, inputs, [pin["name"] for pin in outputs])

    # tie cell: its static levels
    if not inputs:
        expected = _levels(view, {}, function_of)
        pattern.windows.append(Window({}, expected, {name: "level" for name in expected}, "static levels"))
        return pattern

    # one block of three windows an input and output
    for output in pattern.outputs:
        for pin in inputs:
            if pin not in function_of[output].variables():
                continue
            states = logic.side_states(function_of[output], pin, inputs)
            if not states:
                raise StimulusError(f"{view['name']}: no side state sensitises {pin} to {output}")
            side = {name: 0 for name in inputs} | states[0]
            for level, note in ((0, "low"), (1, "high"), (0, "low")):
                state = side | {pin: level}
                expected = _levels(view, state, function_of)
                label = f"{pin} {note} ({logic.when_string(states[0]) or 'no side input'}), {output}={expected[output]}"
                pattern.windows.append(Window(state, expected, {name: "level" for name in expected}, label))
    if not pattern.windows:
        raise StimulusError(f"{view['name']}: no output depends on an input")
    return pattern


_PIN = re.compile(r"^\s*(!?)\s*([A-Za-z_]\w*)\s*$")


def _single_pin(text, what, cell, inputs):
    match = _PIN.match(text or "")
    if not match or match.group(2) not in inputs:
        raise StimulusError(f"{cell}: {what} '{text}' is not a single input pin or its inverse; "
                            "no VDDmin pattern is built for it")
    return match.group(2), bool(match.group(1))


def flip_flop(view) -> Pattern:
    """Q rises and falls, each latch holds each value while the data pin shows the other, and every
    asynchronous set or clear is asserted against the opposite stored value with the clock low and high."""
    cell = view["name"]
    inputs = list(view["inputs"])
    if len(view["ff"]) != 1:
        raise StimulusError(f"{cell}: {len(view['ff'])} ff groups; a VDDmin pattern is built for one")
    ff = view["ff"][0]
    state_name, inverse_name = (ff["names"] + [None])[:2]
    clock, clock_inverted = _single_pin(ff["clocked_on"], "clocked_on", cell, inputs)
    data, data_inverted = _single_pin(ff["next_state"], "next_state", cell, inputs)
    controls = []
    for key, value in (("clear", 0), ("preset", 1)):
        if ff.get(key):
            pin, inverted = _single_pin(ff[key], key, cell, inputs)
            controls.append((pin, 0 if inverted else 1, value))
    if len(controls) == 2:
        raise StimulusError(f"{cell}: both clear and preset; no VDDmin pattern is built for it")
    others = [pin for pin in inputs if pin not in {clock, data, *(pin for pin, _, _ in controls)}]
    if others:
        raise StimulusError(f"{cell}: inputs {others} are neither clock, data, clear nor preset")

    # outputs that follow the stored value or its inverse
    followers = {}
    for pin in _outputs(view):
        function = (pin.get("function") or "").strip()
        if function == state_name:
            followers[pin["name"]] = 0
        elif inverse_name and function == inverse_name:
            followers[pin["name"]] = 1
        else:
            raise StimulusError(f"{cell}: output {pin['name']} has function '{function}', neither "
                                f"{state_name} nor {inverse_name}")
    pattern = Pattern(cell, FLIP_FLOP, inputs, list(followers))

    last = {}

    def window(clock_level, stored, data_value, label, judged=True, asserted=None):
        levels = {clock: clock_level ^ clock_inverted, data: data_value ^ data_inverted}
        for pin, active, _ in controls:
            levels[pin] = active if pin == asserted else 1 - active
        kind = None
        if judged:
            kind = "write" if last.get("stored") != stored else "hold"
        last["stored"] = stored
        expected = {pin: stored ^ flip for pin, flip in followers.items()}
        pattern.windows.append(Window(levels, expected, {pin: kind for pin in followers}, label))

    # The data pin changes only at a window inside a clock phase, never with the clock, so that every clock
    # edge has a whole window of set-up and hold margin. Clock level 0 is the inactive phase.
    window(0, 0, 0, "start, clock inactive", judged=False)
    window(1, 0, 0, "start, stores 0", judged=False)
    window(0, 0, 0, "slave holds 0")
    window(0, 0, 1, "slave holds 0, data rises")
    window(1, 1, 1, "writes 1")
    window(1, 1, 0, "master holds 1, data falls")
    window(0, 1, 0, "slave holds 1, master takes 0")
    window(1, 0, 0, "writes 0")
    window(1, 0, 1, "master holds 0, data rises")
    window(0, 0, 1, "slave holds 0, master takes 1")

    # asynchronous set or clear, against the opposite stored value, with the clock inactive and active
    for pin, active, value in controls:
        name = "clear" if value == 0 else "preset"
        opposite = 1 - value
        if opposite == 0:
            window(0, 0, 0, "slave holds 0, data falls")
        window(1, opposite, opposite, f"stores {opposite} before {name}")
        window(0, opposite, opposite, f"slave holds {opposite}")
        window(0, value, opposite, f"{name} asserted, clock inactive", asserted=pin)
        window(0, value, opposite, f"{name} released, clock inactive")
        window(1, opposite, opposite, f"stores {opposite} after {name}")
        window(1, value, opposite, f"{name} asserted, clock active", asserted=pin)
        window(1, value, opposite, f"{name} released, clock active")
        window(0, value, opposite, f"{name} released, slave holds {value}")
    return pattern


def pattern_for(view) -> Pattern:
    kind = kind_of(view)
    if kind == FLIP_FLOP:
        return check_pattern(flip_flop(view))
    return check_pattern(combinational(view))


def check_pattern(pattern: Pattern):
    """Every judged window must agree with the level before it: a write changes it, a hold keeps it."""
    previous = {}
    for index, window in enumerate(pattern.windows):
        for pin, kind in window.kinds.items():
            if kind in ("write", "hold") and pin in previous:
                changed = window.expected[pin] != previous[pin]
                if changed != (kind == "write"):
                    raise StimulusError(f"{pattern.cell}: window {index} ({window.label}) is a {kind} of "
                                        f"{pin}={window.expected[pin]} after {previous[pin]}")
        previous.update(window.expected)
    return pattern
