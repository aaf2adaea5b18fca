# Setup, hold, recovery, removal and pulse width by bisection

from dataclasses import dataclass
from pathlib import Path

from . import combinational as comb
from . import spice
from .sequential import CharacteriseError, Storage

# halvings of the bracket after both ends are checked
STEPS = 14
# half width, in grid cells, of the first window around a predicted value
HALF_WINDOW = 16
T0 = 10e-12
# Largest time step, as a share of the settling time. Check transients take about this step throughout, and
# at a fiftieth two of six scanned points of hd dfrtp_4 at 0.9 V passed inside a failing band.
STEP_DIVISOR = 100
# Hold tables take a four-hundredth. At a hundredth, hold entries of all three flip-flops at 0.9 V lay up to
# 76 ps from a direct search with a much finer step.
HOLD_STEP_DIVISOR = 400
# Deck vectors of the bisected value and the pulse apex. ngspice reads a vector before a node of the same
# name, case aside, so every deck name carries a prefix that no kit pin starts with.
OFFSET = "hv_x"
APEX = "hv_pa"


@dataclass
class Check:
    """One constraint table: a timing group's table of one edge of the constrained pin."""
    timing_type: str
    pin: str
    related_pin: str
    table: str
    related_slews: list
    constrained_slews: list | None


@dataclass
class Linear:
    """A time that moves with the bisected value x: at + per_x * x + per_pulse * pa."""
    at: float
    per_x: float = 0.0
    per_pulse: float = 0.0

    def __add__(self, offset):
        return Linear(self.at + offset, self.per_x, self.per_pulse)

    def value(self, x, pulse=0.0):
        return self.at + self.per_x * x + self.per_pulse * pulse

    def text(self):
        parts = [f"{self.at:.9e}"]
        if self.per_x:
            parts.append(f"{self.per_x:g} * {OFFSET}")
        if self.per_pulse:
            parts.append(f"{self.per_pulse:g} * {APEX}")
        return " + ".join(parts)


class Source:
    """Corners of one input's waveform, each a (Linear time, level text) pair."""

    def __init__(self, level, vdd):
        self.vdd = vdd
        self.level = level
        self.corners = [(Linear(0.0), f"{level * vdd:g}")]

    def edge(self, start: Linear, ramp, level):
        if level == self.level:
            return self
        self.corners += [(start, f"{self.level * self.vdd:g}"), (start + ramp, f"{level * self.vdd:g}")]
        self.level = level
        return self

    def pulse(self, crossing: Linear, ramp, level, width_first):
        """A pulse to level whose 50% crossings lie x apart, the second (or first) one fixed at crossing.

        Below a width of one ramp the pulse is a triangle that does not reach the rail: pa is the time
        from the start to the apex, ramp at full swing and (ramp + x) / 2 below it.
        """
        swing = (level - self.level) * self.vdd
        base = f"{self.level * self.vdd:g}"
        apex = f"{self.level * self.vdd:g} + {swing / ramp:.9e} * {APEX}"
        if width_first:
            # first crossing fixed, the second x later
            start = crossing + (-ramp / 2)
            corners = [(start, base), (Linear(start.at, 0.0, 1.0), apex),
                       (Linear(start.at + ramp, 1.0, -1.0), apex), (Linear(start.at + ramp, 1.0), base)]
        else:
            # second crossing fixed, the first x earlier
            end = crossing + ramp / 2
            corners = [(Linear(end.at - ramp, -1.0), base), (Linear(end.at - ramp, -1.0, 1.0), apex),
                       (Linear(end.at, 0.0, -1.0), apex), (end, base)]
        self.corners += corners
        return self

    def rendered(self):
        return [(time.text(), level) for time, level in self.corners]

    def times(self, x, pulse):
        return [time.value(x, pulse) for time, _ in self.corners]


@dataclass
class Trial:
    """Everything the deck needs for one table point."""
    sources: dict
    pass_end: float
    fail_end: float
    reference: float
    stop: float
    judge: str
    output_edge: str | None = None
    held: int | None = None
    pulse: float | None = None


def _edge(level):
    return "rise" if level else "fall"


def _ramps(thresholds, slew):
    return {edge: thresholds.ramp(slew, edge) for edge in ("rise", "fall")}


def plan(check: Check, storage: Storage, output, thresholds, vdd, related_slew, constrained_slew, data_slew,
         settle, settle_fast, stored=1):
    """Input waveforms of one point, as functions of the bisected offset or width x.

    settle is the output's settling time after an edge of the related pin at its slew, settle_fast the same
    after a clock edge at the data slew, which writes the stored state before the measured edge. stored is
    the value that a clock pulse must store; the other checks fix it by their table.
    """
    related = _ramps(thresholds, related_slew)
    constrained = _ramps(thresholds, constrained_slew if constrained_slew is not None else related_slew)
    fast = _ramps(thresholds, data_slew)
    share = thresholds.input_rise
    if abs(thresholds.input_rise - thresholds.input_fall) > 1e-12:
        raise CharacteriseError("unequal rise and fall input thresholds are not built")
    ramp_related, ramp_constrained, ramp_fast = (max(related.values()), max(constrained.values()),
                                                 max(fast.values()))

    # bracket half-width, and the end of a first clock pulse that writes the stored state
    width = ramp_related + ramp_constrained + 1.5 * settle
    t0 = T0 + 0.1 * ramp_fast
    written = t0 + 2 * ramp_fast + 2 * settle_fast
    after_edge = (1 - share) * ramp_related + 3 * settle

    clock = Source(0, vdd)
    sources = {}
    for pin, level in storage.inactive().items():
        sources[pin] = Source(level, vdd)
    kind, edge = check.timing_type, "rise" if check.table == "rise_constraint" else "fall"

    def first_pulse(fall=True):
        # write the stored value with a fast clock edge, from the data level set up by the caller
        clock.edge(Linear(t0), fast["rise"], 1)
        if fall:
            clock.edge(Linear(t0 + ramp_fast + settle_fast), fast["fall"], 0)

    if kind in ("setup_rising", "hold_rising"):
        new = 1 if edge == "rise" else 0
        data_new, data_old = storage.data_for(new), storage.data_for(1 - new)
        pin_ramp = constrained[edge]
        if kind == "setup_rising":
            # stored before the edge: the old value; the data moves to the new one x before the edge
            before, after = 1 - new, new
            data_source = Source(data_old, vdd)
            first_pulse()
            reference = written + max(width + share * pin_ramp, share * related["rise"])
            data_source.edge(Linear(reference - share * pin_ramp, -1.0), pin_ramp, data_new)
            fail_end = -width
        else:
            # stored before the edge: the new value; the data goes to the old one, which the edge must
            # store, and moves back to the new one x after the edge
            before, after = new, 1 - new
            data_source = Source(data_new, vdd)
            first_pulse()
            data_source.edge(Linear(written), fast[_edge(data_old)], data_old)
            ready = written + ramp_fast
            # Set the old value up a setup bracket and a settling time before the edge. With less, at the
            # smallest slews, the setup of the old value also pushes clock-to-Q out and so shifts the hold.
            set_up = written + share * ramp_fast + width + settle
            reference = max(ready + max(width / 2 + (1 + share) * pin_ramp, share * related["rise"]), set_up)
            data_source.edge(Linear(reference - share * pin_ramp, 1.0), pin_ramp, data_new)
            fail_end = -width / 2
        clock.edge(Linear(reference - share * related["rise"]), related["rise"], 1)
        sources[storage.data] = data_source
        judge, stop, pulse, pass_end = "capture", reference + after_edge, None, width

    elif kind in ("recovery_rising", "removal_rising"):
        if storage.clear is None or check.pin != storage.clear:
            raise CharacteriseError(f"{check.timing_type} on {check.pin} is built for a clear pin only")
        released = 1 - storage.clear_level
        if edge != _edge(released):
            raise CharacteriseError(f"{check.timing_type} {check.table} on {check.pin} is not its release edge")
        # the clear holds the stored 0 from the start; data would store 1
        before, after = 0, 1
        sources[storage.data] = Source(storage.data_for(1), vdd)
        clear = Source(storage.clear_level, vdd)
        pin_ramp = constrained[edge]
        reference = t0 + max(width + share * pin_ramp, share * related["rise"]) + ramp_fast
        if kind == "recovery_rising":
            clear.edge(Linear(reference - share * pin_ramp, -1.0), pin_ramp, released)
            judge, stop = "capture", reference + after_edge
        else:
            # the release can disturb the output up to its own settling time after it
            clear.edge(Linear(reference - share * pin_ramp, 1.0), pin_ramp, released)
            judge, stop = "hold", reference + width + pin_ramp + 2 * settle
        sources[storage.clear] = clear
        clock.edge(Linear(reference - share * related["rise"]), related["rise"], 1)
        pass_end, fail_end, pulse = width, -width, None

    elif kind == "min_pulse_width" and check.pin == storage.clock:
        ramp = related["rise"]
        if abs(related["rise"] - related["fall"]) > 1e-15 or abs(share - 0.5) > 1e-12:
            raise CharacteriseError("pulse widths are built for equal rise and fall ramps and 50% thresholds")
        width = ramp + 1.5 * settle
        before, after = 1 - stored, stored
        data_source = Source(storage.data_for(before), vdd)
        if edge == "rise":
            # high pulse: its rising edge stores the value that the data took while the clock was low,
            # with a setup margin of two settling times
            first_pulse()
            data_source.edge(Linear(written), fast[_edge(storage.data_for(after))], storage.data_for(after))
            reference = written + ramp_fast + 2 * settle_fast + share * ramp
            clock.pulse(Linear(reference), ramp, 1, width_first=True)
            stop = reference + width + ramp + 2 * settle
        else:
            # low pulse: the data moves while the clock is still high after its first edge; the pulse's
            # rising edge stores it
            first_pulse(fall=False)
            data_source.edge(Linear(written), fast[_edge(storage.data_for(after))], storage.data_for(after))
            reference = written + ramp_fast + width + ramp
            clock.pulse(Linear(reference), ramp, 0, width_first=False)
            stop = reference + after_edge
        sources[storage.data] = data_source
        judge, pulse = "capture", ramp
        pass_end, fail_end = width, 0.0

    elif kind == "min_pulse_width" and check.pin == storage.clear:
        ramp = constrained["rise"]
        if abs(constrained["rise"] - constrained["fall"]) > 1e-15 or abs(share - 0.5) > 1e-12:
            raise CharacteriseError("pulse widths are built for equal rise and fall ramps and 50% thresholds")
        if edge != _edge(storage.clear_level):
            raise CharacteriseError(f"{check.table} pulse on {check.pin} does not assert its clear")
        width = ramp + 1.5 * settle
        # stored 1 by a first clock pulse; the clear pulse must store 0 with the clock low
        before, after = 1, 0
        sources[storage.data] = Source(storage.data_for(1), vdd)
        first_pulse()
        clear = Source(1 - storage.clear_level, vdd)
        reference = written + ramp_fast + share * ramp
        clear.pulse(Linear(reference), ramp, storage.clear_level, width_first=True)
        sources[storage.clear] = clear
        judge, pulse = "capture", ramp
        stop = reference + width + ramp + 2 * settle
        pass_end, fail_end = width, 0.0

    else:
        raise comb.Refused(f"{check.timing_type} on {check.pin} is not built")

    sources[storage.clock] = clock
    level_before, level_after = storage.output_level(output, before), storage.output_level(output, after)
    if judge == "capture":
        if level_before == level_after:
            raise CharacteriseError(f"{check.timing_type}: {output} does not move")
        trial = Trial(sources, pass_end, fail_end, reference, stop, judge, output_edge=_edge(level_after))
    else:
        trial = Trial(sources, pass_end, fail_end, reference, stop, judge, held=level_before)
    trial.pulse = pulse
    _check_order(trial)
    return trial


def _check_order(trial: Trial):
    """Every source's corners keep time order at both ends of the bracket; an edge may lie past the stop."""
    for pin, source in trial.sources.items():
        for x in (trial.pass_end, trial.fail_end):
            pulse = None
            if trial.pulse is not None:
                pulse = trial.pulse if x >= trial.pulse else (trial.pulse + x) / 2
            times = source.times(x, pulse or 0.0)
            if any(later < earlier - 1e-18 for earlier, later in zip(times, times[1:])):
                raise CharacteriseError(f"stimulus of {pin} is out of order at x = {x:.4g} s")


def deck(bench: comb.Bench, check: Check, storage: Storage, output, load, trials, steps=STEPS, degrade=10.0,
         half_window=HALF_WINDOW):
    """One ngspice session that searches every point of a table in turn.

    trials: (key, note, trial, step, predict, scan) for each point. predict is the deck expression of the
    point's expected limit or None; scan, where given, a list of values run in place of the search.
    """
    th, vdd = bench.thresholds, bench.vdd
    points = []
    for key, note, trial, step, predict, scan in trials:
        level = (th.output_rise if trial.output_edge == "rise" else th.output_fall) * vdd
        if trial.judge == "capture":
            rail = (1 - comb.RAIL_SHARE) * vdd if trial.output_edge == "rise" else comb.RAIL_SHARE * vdd
        else:
            rail = comb.RAIL_SHARE * vdd if trial.held == 0 else (1 - comb.RAIL_SHARE) * vdd
        points.append(dict(
            key=key, note=note, pass_end=f"{trial.pass_end:.9e}", fail_end=f"{trial.fail_end:.9e}",
            pulse=None if trial.pulse is None else f"{trial.pulse:.9e}",
            sources=[(pin, source.rendered()) for pin, source in sorted(trial.sources.items())],
            step=f"{step:.4e}", stop=f"{trial.stop:.9e}", end=f"{trial.stop - step:.9e}",
            reference=f"{trial.reference:.9e}", judge=trial.judge, output=output, edge=trial.output_edge,
            level=f"{level:g}", rail=f"{rail:g}", held=trial.held,
            forced=f"{vdd if trial.output_edge == 'rise' else 0.0:g}", predict=predict,
            scan=None if scan is None else [f"{value:.9e}" for value in scan]))
    return spice.render("constraint.sp.j2", check=f"{check.timing_type} {check.table}", cell=bench.cell,
                        pin=check.pin, related_pin=check.related_pin, corner=bench.corner, models=bench.models,
                        netlist=bench.netlist, temp=bench.temp, options=comb.OPTIONS,
                        supplies=sorted(bench.supplies.items()), inputs=sorted(storage.inputs()),
                        ports=bench.ports, outputs=[output], load=f"{load:.6e}", points=points, steps=steps,
                        degrade=degrade, half_window=half_window, tag=spice.TAG)


def prediction(key, index_1, index_2):
    """Deck expression of a point's limit from the points before it in the table, or None for the first.

    key(i, j) names a point's stored limit. Inside the table the plane through three neighbours predicts
    it; along an edge, the line through the two before it, or the one before it.
    """
    def along(axis, here, name):
        if here == 0:
            return None
        if here == 1:
            return name(0)
        ratio = (axis[here] - axis[here - 1]) / (axis[here - 1] - axis[here - 2])
        return f"{name(here - 1)} + {ratio:.9g} * ({name(here - 1)} - {name(here - 2)})"

    def point(i, j):
        if i > 0 and j > 0:
            return f"{key(i, j - 1)} + {key(i - 1, j)} - {key(i - 1, j - 1)}"
        if i == 0:
            return along(index_2, j, lambda other: key(0, other))
        return along(index_1, i, lambda other: key(other, 0))

    return point


RESULTS = ("pass_end", "reference", "fail_end", "limit", "bracket", "trials")


def read_results(values, key, deck_path, judge="capture"):
    """Limit of one point; an end that does not do what the bracket says fails the cell."""
    found = {name: values[f"{key}:{name}"] for name in RESULTS}
    if found["pass_end"] != 1:
        raise CharacteriseError(f"{deck_path}: point {key} fails even at the generous end of its bracket")
    if found["fail_end"] != 0:
        raise CharacteriseError(f"{deck_path}: point {key} passes even at the failing end of its bracket")
    if judge == "capture" and found["reference"] <= 0:
        raise CharacteriseError(f"{deck_path}: point {key} has a reference delay of {found['reference']:g} s")
    return found


def step_divisor_of(check: Check):
    return HOLD_STEP_DIVISOR if check.timing_type == "hold_rising" else STEP_DIVISOR


def _points(bench, check, storage, output, data_slew, settle, step_divisor=None):
    """(i, j, stored, note, trial, step) of every point of a table.

    A clock pulse is searched for storing 1 and for storing 0. Without step_divisor, the check's own is taken.
    """
    if step_divisor is None:
        step_divisor = step_divisor_of(check)
    if not step_divisor > 0:
        raise CharacteriseError(f"{check.timing_type} {check.table}: step divisor {step_divisor} is not positive")
    stored_values = (1, 0) if check.timing_type == "min_pulse_width" and check.pin == storage.clock else (1,)
    points = []
    index_2 = check.constrained_slews or [None]
    for i, related_slew in enumerate(check.related_slews):
        for j, constrained_slew in enumerate(index_2):
            for stored in stored_values:
                trial = plan(check, storage, output, bench.thresholds, bench.vdd, related_slew, constrained_slew,
                             data_slew, settle(check.related_pin, related_slew), settle(storage.clock, data_slew),
                             stored)
                step = max(1e-13, settle(check.related_pin, related_slew) / step_divisor)
                note = (f"related slew {related_slew:.4g}"
                        + ("" if constrained_slew is None else f", constrained slew {constrained_slew:.4g}")
                        + (f", storing {stored}" if len(stored_values) > 1 else ""))
                points.append((i, j, stored, note, trial, step))
    return points, stored_values


def _key(i, j, stored):
    return f"p{i}_{j}_{stored}"


def search_points(bench: comb.Bench, check: Check, storage: Storage, output, load, data_slew, settle, run_dir,
                  label, steps=STEPS, degrade=10.0, step_divisor=None, bracketed=True):
    """Search every point of one constraint table in one session.

    Returns {point key: limit}, the stored values searched, the resolution and the number of transients.
    settle(pin, slew) gives the output's settling time after an edge of that pin at that slew. With
    bracketed, each point after the first starts from a window around the value that the points before it
    predict.
    """
    points, stored_values = _points(bench, check, storage, output, data_slew, settle, step_divisor)
    index_2 = check.constrained_slews or [None]
    trials = []
    for i, j, stored, note, trial, step in points:
        predict = None
        if bracketed:
            predict = prediction(lambda a, b, stored=stored: f"hv_v_{_key(a, b, stored)}", check.related_slews,
                                 index_2)(i, j)
        trials.append((_key(i, j, stored), note, trial, step, predict, None))
    text = deck(bench, check, storage, output, load, trials, steps, degrade)
    run_dir = Path(run_dir)
    output_text = spice.run(text, run_dir, label)
    deck_path = run_dir / f"{label}.sp"
    values = spice.parse(output_text, [f"{key}:{name}" for key, *_ in trials for name in RESULTS], deck=deck_path)
    limits, resolution, transients = {}, 0.0, 0
    for key, _, trial, *_ in trials:
        found = read_results(values, key, deck_path, trial.judge)
        limits[key] = found["limit"]
        transients += int(found["trials"])
        resolution = max(resolution, abs(trial.pass_end - trial.fail_end) / 2 ** steps)
    return limits, stored_values, resolution, transients


def run_check(bench: comb.Bench, check: Check, storage: Storage, output, load, data_slew, settle, run_dir, label,
              steps=STEPS, degrade=10.0, step_divisor=None, bracketed=True):
    """One constraint table: its values, resolution and number of transients.

    A clock pulse table holds the wider of the two stored values.
    """
    limits, stored_values, resolution, transients = search_points(
        bench, check, storage, output, load, data_slew, settle, run_dir, label, steps, degrade, step_divisor,
        bracketed)
    index_2 = check.constrained_slews or [None]
    table = [[max(limits[_key(i, j, stored)] for stored in stored_values) for j in range(len(index_2))]
             for i in range(len(check.related_slews))]
    if check.constrained_slews is None:
        table = [row[0] for row in table]
    return table, resolution, transients


def scan_check(bench: comb.Bench, check: Check, storage: Storage, output, load, data_slew, settle, run_dir, label,
               scans, degrade=10.0, step_divisor=None):
    """Pass or fail and the judged value at each given value of some points of a table, in one session.

    scans: {point key: values}. Returns {point key: (reference, [(value, passed, judged)])}.
    """
    points, _ = _points(bench, check, storage, output, data_slew, settle, step_divisor)
    trials = [(_key(i, j, stored), note, trial, step, None, scans[_key(i, j, stored)])
              for i, j, stored, note, trial, step in points if _key(i, j, stored) in scans]
    if len(trials) != len(scans):
        raise CharacteriseError(f"{label}: no points {sorted(set(scans) - {key for key, *_ in trials})}")
    text = deck(bench, check, storage, output, load, trials, degrade=degrade)
    run_dir = Path(run_dir)
    output_text = spice.run(text, run_dir, label)
    names = [f"{key}:pass_end" for key, *_ in trials] + [f"{key}:reference" for key, *_ in trials]
    names += [f"{key}:s{n}_{kind}" for key, *_, values in trials for n in range(len(values)) for kind in ("ok", "late")]
    found = spice.parse(output_text, names, deck=run_dir / f"{label}.sp")
    result = {}
    for key, *_, values in trials:
        if found[f"{key}:pass_end"] != 1:
            raise CharacteriseError(f"{run_dir / label}.sp: point {key} fails at the generous end of its bracket")
        result[key] = (found[f"{key}:reference"],
                       [(value, found[f"{key}:s{n}_ok"] == 1, found[f"{key}:s{n}_late"])
                        for n, value in enumerate(values)])
    return result
