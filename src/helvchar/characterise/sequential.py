# Flip-flop arcs and pin capacitance

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from . import combinational as comb
from . import spice

CharacteriseError = comb.CharacteriseError
Refused = comb.Refused


@dataclass
class Storage:
    """The ff group of a cell in terms of its pins."""
    clock: str
    data: str
    data_inverted: bool
    clear: str | None
    clear_level: int | None
    outputs: dict

    def inputs(self):
        return [self.clock, self.data] + ([self.clear] if self.clear else [])

    def inactive(self):
        """Levels of the asynchronous pins that leave the stored value alone."""
        return {self.clear: 1 - self.clear_level} if self.clear else {}

    def data_for(self, stored):
        return stored ^ int(self.data_inverted)

    def output_level(self, pin, stored):
        return stored ^ int(self.outputs[pin])


def _single(text, what, cell):
    """A pin name or its inverse, as clocked_on, next_state and clear are written here."""
    try:
        expr = logic.parse(text)
    except logic.LogicError as error:
        raise Refused(f"{cell}: {what} '{text}': {error}") from None
    if isinstance(expr, logic.Var):
        return expr.name, False
    if isinstance(expr, logic.Not) and isinstance(expr.operand, logic.Var):
        return expr.operand.name, True
    raise Refused(f"{cell}: {what} '{text}' is not a single pin; such flip-flops are not built")


def storage_of(view):
    cell = view["name"]
    if view.get("latch"):
        raise Refused(f"{cell}: latches are not built")
    if len(view.get("ff") or []) != 1:
        raise Refused(f"{cell}: {len(view.get('ff') or [])} ff groups; one is built")
    ff = view["ff"][0]
    unknown = sorted(set(ff) - {"names", "clocked_on", "next_state", "clear"})
    if unknown:
        raise Refused(f"{cell}: ff attributes {', '.join(unknown)} are not built")
    clock, falling = _single(ff["clocked_on"], "clocked_on", cell)
    if falling:
        raise Refused(f"{cell}: falling-edge flip-flops are not built")
    data, data_inverted = _single(ff["next_state"], "next_state", cell)
    clear, clear_level = None, None
    if "clear" in ff:
        clear, inverted = _single(ff["clear"], "clear", cell)
        # clear "!RESET_B" is asserted with RESET_B low
        clear_level = 0 if inverted else 1

    state, state_n = ff["names"]
    outputs = {}
    for pin in view["pins"]:
        if pin["direction"] != "output":
            continue
        if pin.get("function") not in (state, state_n):
            raise Refused(f"{cell}: output {pin['name']} has function {pin.get('function')!r}; "
                          f"only {state} and {state_n} are built")
        outputs[pin["name"]] = pin["function"] == state_n
    storage = Storage(clock, data, data_inverted, clear, clear_level, outputs)
    extra = sorted(set(view["inputs"]) - set(storage.inputs()))
    if extra or len(set(storage.inputs())) != len(storage.inputs()):
        raise Refused(f"{cell}: inputs {view['inputs']} do not match the ff group "
                      f"({', '.join(storage.inputs())})")
    return storage


def delay_arcs(storage: Storage, output):
    """The clock arc and, with a clear pin, the clear arc of one output."""
    arcs = [comb.Arc(output, storage.clock, "non_unate", [storage.inactive()], "rising_edge")]
    if storage.clear:
        assert_edge = "fall" if storage.clear_level == 0 else "rise"
        output_edge = "rise" if storage.output_level(output, 0) else "fall"
        sense = "positive_unate" if assert_edge == output_edge else "negative_unate"
        # One clear arc a clock level, each the slowest of the data levels. With the clock high the
        # output falls later at fast clear slews and with it low at slow ones, and the slowest state's
        # transition jumps where they cross, which no table can interpolate.
        for clock in (1, 0):
            states = [{storage.clock: clock, storage.data: data} for data in (0, 1)]
            when = storage.clock if clock else f"!{storage.clock}"
            arcs.append(comb.Arc(output, storage.clear, sense, states, "clear", (output_edge,), when))
    return arcs


def _pwl(initial, edges, vdd):
    """Corners of a piecewise-linear source: edges are (start, ramp, level) in time order."""
    corners = [(0.0, initial * vdd)]
    level = initial
    for start, ramp, new in edges:
        if new == level:
            continue
        if start < corners[-1][0]:
            raise CharacteriseError(f"stimulus edges overlap at {start:.4g} s")
        corners += [(start, level * vdd), (start + ramp, new * vdd)]
        level = new
    return " ".join(f"{time:.9e} {value:g}" for time, value in corners)


def _edge(level):
    return "rise" if level else "fall"


class SequentialRunner(comb.Runner):
    """Runs the delay decks of one flip-flop arc in its own run folder."""

    # a flip-flop pilot runs four or five phases where a combinational one runs two
    pilot_points = 800

    def __init__(self, bench: comb.Bench, run_dir, storage: Storage, data_slew):
        super().__init__(bench, run_dir)
        self.storage = storage
        self.data_slew = data_slew

    def check_states(self, arc, label):
        # each delay point checks its own stored state before the measured edge
        return None

    def _ramps(self, slew):
        ramp = self.bench.thresholds.ramp
        return {"rise": ramp(slew, "rise"), "fall": ramp(slew, "fall")}

    def _sequence(self, arc, state, slew, half, setup=None):
        """Input edges, the measured edge's start, and the stored value before and after it.

        half is the measured edge's phase; setup, where given, that of each phase which writes the state.
        """
        setup = half if setup is None else setup
        storage, vdd = self.storage, self.bench.vdd
        clock, data = self._ramps(slew), self._ramps(self.data_slew)
        t0 = 10e-12 + 0.1 * max(clock["rise"], data["rise"])
        sources = {}
        if arc.timing_type == "rising_edge":
            # edge 0 stores 0, edge 1 stores 1 and edge 2 stores 0 again
            edges = [(t0 + k * half, clock[_edge(k % 2 == 0)], int(k % 2 == 0)) for k in range(5)]
            sources[storage.clock] = _pwl(0, edges, vdd)
            # data moves in the middle of the clock's low plateau
            middle = (half + clock["fall"]) / 2
            sources[storage.data] = _pwl(storage.data_for(0), [
                (t0 + half + middle, data[_edge(storage.data_for(1))], storage.data_for(1)),
                (t0 + 3 * half + middle, data[_edge(storage.data_for(0))], storage.data_for(0))], vdd)
            for pin, level in state.items():
                sources[pin] = _pwl(level, [], vdd)
            measured = [(t0 + 2 * half, "rise", 0, 1), (t0 + 4 * half, "rise", 1, 0)]
            return sources, measured, t0 + 5 * half
        if arc.timing_type == "clear":
            # edge 0 stores 1; the clock and data then go to the side state; the clear pin pulses
            level_clock, level_data = state[storage.clock], state[storage.data]
            asserted = storage.clear_level
            sources[storage.clock] = _pwl(0, [(t0, data["rise"], 1), (t0 + setup, data["fall"], level_clock)], vdd)
            sources[storage.data] = _pwl(storage.data_for(1), [
                (t0 + 1.5 * setup, data[_edge(level_data)], level_data)], vdd)
            pulse = self._ramps(slew)
            start = t0 + 2 * setup
            sources[storage.clear] = _pwl(1 - asserted, [
                (start, pulse[_edge(asserted)], asserted),
                (start + half, pulse[_edge(1 - asserted)], 1 - asserted)], vdd)
            measured = [(start, _edge(asserted), 1, 0)]
            return sources, measured, start + 2 * half
        raise CharacteriseError(f"{self.bench.cell}: no delay sequence for {arc.timing_type}")

    def _measures(self, arc, measured):
        """The measurements of each moved edge, and the stop that ends the run after the latest of them."""
        th, vdd = self.bench.thresholds, self.bench.vdd
        measures, halts = [], []
        for start, input_edge, before, after in measured:
            output_edge = _edge(self.storage.output_level(arc.pin, after))
            if _edge(self.storage.output_level(arc.pin, before)) == output_edge:
                raise CharacteriseError(f"{self.bench.cell}: measured edge does not move {arc.pin}")
            input_level = (th.input_rise if input_edge == "rise" else th.input_fall) * vdd
            if output_edge == "rise":
                level = th.output_rise * vdd
                slew_start, slew_end = th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
            else:
                level = th.output_fall * vdd
                slew_start, slew_end = th.slew_upper_fall * vdd, th.slew_lower_fall * vdd
            td = f"td={start:.9e}"
            measures.append(dict(name=f"before_{output_edge}",
                                 text=f"find v({arc.pin}) at={start:.9e}"))
            measures.append(dict(name=f"delay_{output_edge}",
                                 text=f"trig v({arc.related_pin}) val={input_level:g} {input_edge}=1 {td} "
                                      f"targ v({arc.pin}) val={level:g} {output_edge}=1 {td}"))
            measures.append(dict(name=f"transition_{output_edge}",
                                 text=f"trig v({arc.pin}) val={slew_start:g} {output_edge}=1 {td} "
                                      f"targ v({arc.pin}) val={slew_end:g} {output_edge}=1 {td}"))

            # stop past the farthest level measured on this edge, written as its measures write it
            levels = [f"{value:g}" for value in (level, slew_start, slew_end)]
            sign, far = (">", max(levels, key=float)) if output_edge == "rise" else ("<", min(levels, key=float))
            halts.append((start, dict(after=f"{start:.9e}", pin=arc.pin, sign=sign, level=far)))

        if not halts:
            raise CharacteriseError(f"{self.bench.cell}: no measured edge of {arc.related_pin} to {arc.pin}")
        _, halt = max(halts, key=lambda item: item[0])
        return measures, halt

    def simulate(self, arc, state, points, windows, label, charge_points=()):
        """points: (slew, load) pairs; windows: (half, step[, set-up half]) for each. No input charge here."""
        bench = self.bench
        results = {}
        for first in range(0, len(points), comb.POINTS_PER_DECK):
            chunk = points[first:first + comb.POINTS_PER_DECK]
            entries, expected = [], []
            for number, ((slew, load), window) in enumerate(zip(chunk, windows[first:first + len(chunk)])):
                half, step = window[:2]
                sources, moved, stop = self._sequence(arc, state, slew, half, *window[2:])
                measures, halt = self._measures(arc, moved)
                if self.initial:
                    # the power-up level, before the first clock edge writes the stored value
                    measures.append(dict(name="start", text=f"find v({arc.pin}) at=0"))
                key = f"p{number}"
                entries.append(dict(key=key, note=f"slew {slew:.4g} load {load:.4g}",
                                    pwls=sorted(sources.items()), loads=[(arc.pin, f"{load:.6e}")],
                                    step=f"{step:.4e}", stop=f"{stop:.9e}", measures=measures, halt=halt))
                expected += [f"{key}:{measure['name']}" for measure in measures]
            name = self.take_name(label)
            deck = spice.render("sequence.sp.j2", title=f"{arc.timing_type} {arc.related_pin} to {arc.pin}",
                                cell=bench.cell, corner=bench.corner, models=bench.models,
                                netlist=bench.netlist, temp=bench.temp, options=comb.OPTIONS,
                                supplies=sorted(bench.supplies.items()), inputs=sorted(self.storage.inputs()),
                                ports=bench.ports, outputs=[arc.pin], initial=self.initial, points=entries,
                                tag=spice.TAG)
            output = spice.run(deck, self.run_dir, name)
            values = spice.parse(output, expected, deck=self.run_dir / f"{name}.sp")
            for entry, point in zip(entries, chunk):
                measured = {}
                for edge in arc.edges:
                    before = values[f"{entry['key']}:before_{edge}"]
                    # the stored value must sit at the opposite rail before the measured edge
                    start_rail = 0.0 if edge == "rise" else bench.vdd
                    if abs(before - start_rail) > comb.RAIL_SHARE * bench.vdd:
                        raise comb.WindowTooShort(f"{self.run_dir / name}.sp: {arc.pin} is {before:.4g} V "
                                                  f"before the measured {edge} at {point}")
                    measured[f"delay_{edge}"] = values[f"{entry['key']}:delay_{edge}"]
                    transition = values[f"{entry['key']}:transition_{edge}"] / bench.thresholds.derate
                    if transition <= 0:
                        raise CharacteriseError(f"{self.run_dir / name}.sp: non-positive transition at {point}")
                    measured[f"transition_{edge}"] = transition
                if self.initial:
                    measured["start"] = values[f"{entry['key']}:start"]
                results[point] = measured
        return results

    # power-up levels of output nodes as (node, volts); None lets the operating point choose
    initial = None


def capacitance(bench: comb.Bench, storage: Storage, run_dir, slew, load, half, label="capacitance"):
    """Charge over swing into each input, rise and fall apart, largest over the other inputs' levels."""
    vdd = bench.vdd
    ramp = {edge: bench.thresholds.ramp(slew, edge) for edge in ("rise", "fall")}
    t0 = 10e-12 + 0.1 * ramp["rise"]
    step = max(1e-13, min(ramp.values()) / 20)
    inputs = sorted(storage.inputs())
    entries, expected = [], []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            key = f"p{len(entries)}"
            sources = {other: _pwl(level, [], vdd) for other, level in zip(others, levels)}
            sources[pin] = _pwl(0, [(t0, ramp["rise"], 1), (t0 + half, ramp["fall"], 0)], vdd)
            measures = [dict(name="charge_rise", text=f"integ i(V{pin}) from=0 to={t0 + half:.9e}"),
                        dict(name="charge_fall", text=f"integ i(V{pin}) from={t0 + half:.9e} "
                                                      f"to={t0 + 2 * half:.9e}")]
            note = f"{pin} with " + " ".join(f"{other}={level}" for other, level in zip(others, levels))
            entries.append(dict(key=key, note=note, pwls=sorted(sources.items()),
                                loads=[(output, f"{load:.6e}") for output in sorted(storage.outputs)],
                                step=f"{step:.4e}", stop=f"{t0 + 2 * half:.9e}", measures=measures, pin=pin))
            expected += [f"{key}:charge_rise", f"{key}:charge_fall"]
    deck = spice.render("sequence.sp.j2", title="input charge", cell=bench.cell, corner=bench.corner,
                        models=bench.models, netlist=bench.netlist, temp=bench.temp, options=comb.OPTIONS,
                        supplies=sorted(bench.supplies.items()), inputs=inputs, ports=bench.ports,
                        outputs=sorted(storage.outputs), initial=None, points=entries, tag=spice.TAG)
    run_dir = Path(run_dir)
    output = spice.run(deck, run_dir, label)
    values = spice.parse(output, expected, deck=run_dir / f"{label}.sp")

    # the source delivers charge on the rising edge and takes it back on the falling one
    charges = {}
    for entry in entries:
        rise = -values[f"{entry['key']}:charge_rise"]
        fall = values[f"{entry['key']}:charge_fall"]
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{run_dir / label}.sp: input charge of {entry['note']} has the wrong sign")
        old_rise, old_fall = charges.get(entry["pin"], (0.0, 0.0))
        charges[entry["pin"]] = (max(old_rise, rise), max(old_fall, fall))
    return {pin: {"rise": rise / vdd, "fall": fall / vdd} for pin, (rise, fall) in charges.items()}
