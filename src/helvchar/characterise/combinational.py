# Delay, transition and pin capacitance of combinational arcs

import csv
import re
import threading
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from ..logic import when_string
from . import grid, pool, spice

PILOT_DOUBLINGS = 8
POINTS_PER_DECK = 150
OPTIONS = "reltol=1e-4"
# a sensitising state drives the output to within this share of the supply of each rail
RAIL_SHARE = 0.1
# relative delay difference under which two side states count as equally slow (ten times reltol)
TIE = 1e-3
# ngspice 45 prints a failed measurement as " meas tran NAME ... failed!" on stdout and as
# "Error: measure  NAME  trig(TARG) : out of interval" on stderr
FAILED_MEASURE = re.compile(r"\bmeas\s+tran\s+(\S+)\s.*\bfailed\b|\bmeasure\s+(\S+)\s+\S+\s*:\s*out of interval",
                            re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


class Refused(CharacteriseError):
    """A cell of a kind that is not built (a latch, a scan or set flip-flop); nothing is simulated."""


class WindowTooShort(CharacteriseError):
    """A run whose window ended before the cell settled; the pilot doubles the window on it."""


@dataclass
class Thresholds:
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        def share(key):
            return float(header[key]) / 100

        return cls(share("input_threshold_pct_rise"), share("input_threshold_pct_fall"),
                   share("output_threshold_pct_rise"), share("output_threshold_pct_fall"),
                   share("slew_lower_threshold_pct_rise"), share("slew_upper_threshold_pct_rise"),
                   share("slew_lower_threshold_pct_fall"), share("slew_upper_threshold_pct_fall"),
                   float(header["slew_derate_from_library"]))

    def ramp(self, slew, edge):
        # full 0 to 100% ramp whose threshold-to-threshold time, derated, is the table slew
        lower, upper = ((self.slew_lower_rise, self.slew_upper_rise) if edge == "rise"
                        else (self.slew_lower_fall, self.slew_upper_fall))
        return slew * self.derate / (upper - lower)


@dataclass
class Bench:
    """Everything a deck needs that does not change from point to point."""
    cell: str
    ports: list
    supplies: dict
    models: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    thresholds: Thresholds


def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{cell}: no .subckt line in its netlist")
    return match.group(1).split()


def supply_levels(pg_pins, vdd):
    levels = {}
    for pin in pg_pins:
        kind = pin["pg_type"]
        if kind in ("primary_power", "nwell", "backup_power"):
            levels[pin["name"]] = vdd
        elif kind in ("primary_ground", "pwell", "backup_ground"):
            levels[pin["name"]] = 0.0
        else:
            raise CharacteriseError(f"pg pin {pin['name']} has an unknown pg_type {kind}")
    return levels


@dataclass
class Arc:
    pin: str
    related_pin: str
    sense: str
    states: list
    timing_type: str = "combinational"
    # output edges the arc drives; a clear arc drives only one
    edges: tuple = ("rise", "fall")
    when: str | None = None


def state_name(state):
    return when_string(state) or "no side input"


def rail_levels(sense, low, high, vdd):
    """Whether the output sits at the rails the sense gives, with the input low and high."""
    start, end = (low, high) if sense == "positive_unate" else (high, low)
    return start <= RAIL_SHARE * vdd and end >= (1 - RAIL_SHARE) * vdd


def _other(edge):
    return "fall" if edge == "rise" else "rise"


def _window(model, slew, ramp, load):
    """Half period and largest step for one point, interpolated from the pilot runs at the grid's corners."""
    settle = grid.bilinear(model["slews"], model["loads"], model["settle"], slew, load)
    transition = grid.bilinear(model["slews"], model["loads"], model["fastest"], slew, load)
    half = 1.2 * ramp + 3.0 * settle

    # the input is piecewise linear, so its crossings are exact at any step; only the output needs resolving
    step = max(1e-13, transition / 10)
    return half, step


def _edges(th: Thresholds, vdd, sense):
    edges = []
    for edge in ("rise", "fall"):
        output = edge if sense == "positive_unate" else _other(edge)
        if output == "rise":
            start, end = th.slew_lower_rise * vdd, th.slew_upper_rise * vdd
            level = th.output_rise * vdd
        else:
            start, end = th.slew_upper_fall * vdd, th.slew_lower_fall * vdd
            level = th.output_fall * vdd
        edges.append(dict(input=edge, output=output, output_level=level, slew_start=start, slew_end=end,
                          input_level=(th.input_rise if edge == "rise" else th.input_fall) * vdd))
    return edges


def _deck(bench: Bench, arc: Arc, state: dict, points):
    side = [(pin, bench.vdd if level else 0.0) for pin, level in sorted(state.items())]
    return spice.render(
        "delay.sp.j2", cell=bench.cell, related_pin=arc.related_pin, pin=arc.pin, sense=arc.sense,
        corner=bench.corner, models=bench.models, netlist=bench.netlist, temp=bench.temp,
        options=OPTIONS, vdd=bench.vdd, supplies=sorted(bench.supplies.items()), side=side,
        ports=bench.ports, edges=_edges(bench.thresholds, bench.vdd, arc.sense), points=points, tag=spice.TAG)


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def tables_for(edges):
    return tuple(name for name in TABLES if any(name in EDGE_TABLES[edge] for edge in edges))


def _tables_of(result, edges=("rise", "fall")):
    tables = {}
    for edge in edges:
        delay, transition = EDGE_TABLES[edge]
        tables[delay] = result[f"delay_{edge}"]
        tables[transition] = result[f"transition_{edge}"]
    return tables


class Runner:
    """Runs decks of one arc of a cell in its own run folder and counts them."""

    # largest step of a pilot run, as a share of its half period
    pilot_points = 2000

    def __init__(self, bench: Bench, run_dir):
        self.bench = bench
        self.run_dir = Path(run_dir)
        self.runs = 0
        self._lock = threading.Lock()

    def take_name(self, label):
        """A deck name of its own; the side states of an arc run on parallel threads."""
        with self._lock:
            name = f"{label}_{self.runs:03d}"
            self.runs += 1
        return name

    def simulate(self, arc: Arc, state: dict, points, windows, label, charge_points=()):
        """points: (slew, load) pairs in seconds and farads; windows: (half, step[, set-up half]) for each.

        At charge_points the input charge of each edge is measured too, with a step fine enough to
        resolve the input ramp, whose current pulse a coarse step integrates badly.
        """
        results = {}
        derate = self.bench.thresholds.derate

        # end a point once the output is past the farthest level measured on the second edge
        last = _edges(self.bench.thresholds, self.bench.vdd, arc.sense)[-1]
        levels = (last["output_level"], last["slew_start"], last["slew_end"])
        sign, far = (">", max(levels)) if last["output"] == "rise" else ("<", min(levels))

        for first in range(0, len(points), POINTS_PER_DECK):
            chunk = points[first:first + POINTS_PER_DECK]
            entries = []
            for number, ((slew, load), (half, step, *_)) in enumerate(zip(chunk, windows[first:first + len(chunk)])):
                # the input rises at t0 and falls at t0 + half
                ramp = self.bench.thresholds.ramp(slew, "rise")
                ramp_fall = self.bench.thresholds.ramp(slew, "fall")
                charge = (slew, load) in charge_points
                if charge:
                    step = min(step, ramp / 20, ramp_fall / 20)
                t0 = 10e-12 + 0.1 * ramp
                low, high = 0.0, self.bench.vdd
                corners = [(0, low), (t0, low), (t0 + ramp, high), (t0 + half, high), (t0 + half + ramp_fall, low)]
                pwl = " ".join(f"{time:.6e} {level:g}" for time, level in corners)

                # A charge point runs to its end. ngspice integrates a run that stopped early up to the stop
                # and reports no error, and the second edge's charge is integrated well past the output edge.
                second = t0 + half
                halt = None if charge else dict(after=second, sign=sign, level=far)
                entries.append(dict(key=f"p{number}", slew=slew, load=load, pwl=pwl, half=half, start=0.0,
                                    second=second, stop=t0 + 2 * half, end=t0 + 1.999 * half, step=step,
                                    charge=charge, halt=halt))
            name = self.take_name(label)
            deck = _deck(self.bench, arc, state, entries)
            output = spice.run(deck, self.run_dir, name)
            kinds = {entry["key"]: ("delay", "transition", "charge") if entry["charge"] else ("delay", "transition")
                     for entry in entries}
            expected = [f"{key}:{kind}_{edge}" for key in kinds for kind in kinds[key] for edge in ("rise", "fall")]
            values = spice.parse(output, expected, deck=self.run_dir / f"{name}.sp")
            for entry, point in zip(entries, chunk):
                measured = {f"{kind}_{edge}": values[f"{entry['key']}:{kind}_{edge}"]
                            for kind in kinds[entry["key"]] for edge in ("rise", "fall")}
                for edge in ("rise", "fall"):
                    measured[f"transition_{edge}"] /= derate
                    if measured[f"transition_{edge}"] <= 0:
                        raise CharacteriseError(f"{self.run_dir / name}.sp: non-positive transition at {point}")
                if entry["charge"]:
                    # the source delivers charge on the input's rising edge and takes it back on the falling one
                    measured["charge_rise"] = -measured["charge_rise"]
                    if measured["charge_rise"] <= 0 or measured["charge_fall"] <= 0:
                        raise CharacteriseError(f"{self.run_dir / name}.sp: input charge has the wrong sign "
                                                f"at {point}")
                results[point] = measured
        return results

    def check_states(self, arc: Arc, label):
        """Operating points of every side state with the input low and high; the output must move rail to rail."""
        bench = self.bench
        inputs = [arc.related_pin] + sorted({pin for state in arc.states for pin in state})
        states = [dict(key=f"s{index}", when=state_name(state),
                       side=[(pin, bench.vdd if level else 0.0) for pin, level in sorted(state.items())])
                  for index, state in enumerate(arc.states)]
        deck = spice.render(
            "levels.sp.j2", cell=bench.cell, related_pin=arc.related_pin, pin=arc.pin, corner=bench.corner,
            models=bench.models, netlist=bench.netlist, temp=bench.temp, options=OPTIONS, vdd=bench.vdd,
            supplies=sorted(bench.supplies.items()), inputs=inputs, ports=bench.ports, states=states,
            tag=spice.TAG)
        name = self.take_name(f"{label}_levels")
        output = spice.run(deck, self.run_dir, name)
        values = spice.parse(output, [f"{state['key']}:{level}" for state in states for level in ("low", "high")],
                             deck=self.run_dir / f"{name}.sp")
        for state in states:
            low, high = values[f"{state['key']}:low"], values[f"{state['key']}:high"]
            if not rail_levels(arc.sense, low, high, bench.vdd):
                raise CharacteriseError(
                    f"{bench.cell} {arc.related_pin}->{arc.pin} ({arc.sense}): side state {state['when']} does "
                    f"not sensitise the arc: {arc.pin} is {low:.4g} V with {arc.related_pin} low and "
                    f"{high:.4g} V with it high ({self.run_dir / name}.sp)")

    def pilot(self, arc: Arc, state: dict, slews, loads, label):
        """Runs the grid's corners with a long window, doubled until every edge settles early."""
        corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
        ramp_max = self.bench.thresholds.ramp(slews[-1], "rise")
        half = 1.5 * ramp_max + 1e-9
        last, failed = "never settled", None
        for doubling in range(PILOT_DOUBLINGS):
            windows = [(half, half / self.pilot_points)] * len(corners)
            try:
                measured = self.simulate(arc, state, corners, windows, f"{label}_pilot")
            except spice.SimulationError as error:
                # an edge not yet crossed in the window fails its measure; anything else is fatal
                match = FAILED_MEASURE.search(str(error))
                if match is None:
                    raise
                last, failed = error, (match.group(1) or match.group(2), half)
                half *= 2
                continue
            except WindowTooShort as error:
                last, failed = error, None
                half *= 2
                continue
            failed = None
            settled = all(abs(m[f"delay_{edge}"]) + m[f"transition_{edge}"] < half / 2
                          for m in measured.values() for edge in arc.edges)
            if settled:
                return measured
            half *= 2

        # name the measurement that failed in the widest window; the error gives its deck and ngspice's line
        if failed is not None:
            name, widest = failed
            raise CharacteriseError(f"{self.bench.cell} {arc.related_pin}->{arc.pin}: measurement {name} failed in "
                                    f"{last} (pilot half period {widest:.4g} s, the widest of {PILOT_DOUBLINGS} tried)")
        raise CharacteriseError(f"{self.bench.cell} {arc.related_pin}->{arc.pin}: the output did not settle "
                                f"within {PILOT_DOUBLINGS} doublings of the pilot window ({last})")


def window_model(pilot_values, slews, loads, edges=("rise", "fall")):
    """Settling time and fastest output edge at the four corners of the grid."""
    corners_s = [slews[0], slews[-1]]
    corners_c = [loads[0], loads[-1]]
    settle = [[max(abs(pilot_values[(s, c)][f"delay_{edge}"]) + pilot_values[(s, c)][f"transition_{edge}"]
                   for edge in edges) for c in corners_c] for s in corners_s]
    fastest = [[min(pilot_values[(s, c)][f"transition_{edge}"] for edge in edges)
                for c in corners_c] for s in corners_s]
    return {"slews": corners_s, "loads": corners_c, "settle": settle, "fastest": fastest}


def transition_ceiling(pilot_values, slews, loads, edges=("rise", "fall")):
    corner = pilot_values[(slews[-1], loads[-1])]
    return max(corner[f"transition_{edge}"] for edge in edges)


@dataclass
class ArcResult:
    arc: Arc
    slews: list
    loads: list
    tables: dict | None
    worst: grid.Miss | None
    checks: list
    slowest_state: dict
    rounds: int
    converged: bool
    probe: dict


def characterise_arc(runner: Runner, arc: Arc, slews, loads, label, probe_point):
    """Simulate every side state, keep the slowest point by point, and refine the grid.

    probe_point is a grid point whose values are returned for every side state (pin capacitance).
    """
    runner.check_states(arc, label)

    # side states run in parallel, each in its own ngspice process
    pilots = pool.run_all([partial(runner.pilot, arc, state, slews, loads, f"{label}_s{index}")
                           for index, state in enumerate(arc.states)])
    models = [window_model(p, slews, loads, arc.edges) for p in pilots]
    cache = [dict() for _ in arc.states]
    ramp = runner.bench.thresholds.ramp

    def run_state(index, missing):
        # a sequence's set-up phases take the window of the fastest input and the largest load, the same
        # for every point, so that the state before the measured edge does not change along the table
        model = models[index]
        setup = _window(model, slews[0], ramp(slews[0], "rise"), loads[-1])[0]
        windows = [(*_window(model, s, ramp(s, "rise"), c), setup) for s, c in missing]
        return index, runner.simulate(arc, arc.states[index], missing, windows, f"{label}_s{index}",
                                      charge_points={probe_point})

    def fill(points):
        tasks = []
        for index in range(len(arc.states)):
            missing = sorted({p for p in points if p not in cache[index]})
            if missing:
                tasks.append(partial(run_state, index, missing))
        for index, values in pool.run_all(tasks):
            cache[index].update(values)

    rounds = 0
    while True:
        rounds += 1

        # simulate grid and centres, then the edges of the centres that miss
        needed = grid.grid_points(slews, loads) + [(x, y) for x, y, _, _ in grid.check_points(slews, loads)]
        fill(needed)
        envelope, slowest = _envelope(arc, cache, needed)
        edges = grid.needed_edges(slews, loads, {p: _tables_of(envelope[p], arc.edges) for p in set(needed)})
        fill(edges)
        envelope, slowest = _envelope(arc, cache, needed + edges)

        step = grid.refine_step(slews, loads, {p: _tables_of(envelope[p], arc.edges) for p in set(needed + edges)})
        probe = {index: cache[index][probe_point] for index in range(len(arc.states))}
        if step.converged:
            tables = {name: [[_tables_of(envelope[(x, y)], arc.edges)[name] for y in loads] for x in slews]
                      for name in tables_for(arc.edges)}
            write_slowest(runner.run_dir / f"{label}_slowest.csv", arc, slews, loads, slowest)
            return ArcResult(arc, slews, loads, tables, step.worst, _checks(arc, slews, loads, envelope),
                             slowest, rounds, True, probe)
        if step.xs == slews and step.ys == loads:
            return ArcResult(arc, slews, loads, None, max(step.misses, key=grid.score),
                             _checks(arc, slews, loads, envelope), slowest, rounds, False, probe)
        slews, loads = step.xs, step.ys


def _envelope(arc, cache, points):
    """Per point and output edge, the side state with the largest delay, with its transition.

    States whose delays lie within TIE of the largest count as equally slow, and of those the one with the
    largest transition is taken, so that solver noise in near-equal delays can't switch the transition table
    between states from point to point.
    """
    envelope, slowest = {}, {}
    for point in set(points):
        merged = {}
        for edge in arc.edges:
            delays = [cache[i][point][f"delay_{edge}"] for i in range(len(arc.states))]
            tied = [i for i, delay in enumerate(delays) if delay >= max(delays) - TIE * abs(max(delays))]
            index = max(tied, key=lambda i: (cache[i][point][f"transition_{edge}"], -i))
            merged[f"delay_{edge}"] = cache[index][point][f"delay_{edge}"]
            merged[f"transition_{edge}"] = cache[index][point][f"transition_{edge}"]
            slowest[(point, edge)] = index
        envelope[point] = merged
    return envelope, slowest


def write_slowest(path, arc, slews, loads, slowest):
    """The side state each table point was taken from, one row a grid point and output edge."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["slew_ns", "load_pf", "edge", "state", "when"])
        for slew in slews:
            for load in loads:
                for edge in arc.edges:
                    index = slowest[((slew, load), edge)]
                    writer.writerow([f"{slew * 1e9:.7g}", f"{load * 1e12:.7g}", edge, index,
                                     state_name(arc.states[index])])


def _checks(arc, slews, loads, envelope):
    """Every between-point comparison of the final grid, for the error histograms."""
    names = tables_for(arc.edges)
    tables = {name: [[_tables_of(envelope[(x, y)], arc.edges)[name] for y in loads] for x in slews]
              for name in names}
    rows = []
    for x, y, _, _ in grid.check_points(slews, loads):
        for name in names:
            simulated = _tables_of(envelope[(x, y)], arc.edges)[name]
            rows.append(grid.Miss(name, x, y, simulated, grid.bilinear(slews, loads, tables[name], x, y)))
    return rows
