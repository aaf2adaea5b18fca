# Deck names against the kits' pin names

import math
import re
from pathlib import Path

import pytest

import helvchar
from helvchar import models
from helvchar.characterise import cell, combinational as comb, constraint, spice
from helvchar.corner import make_corner
from helvchar.kit import REFERENCE_CORNER, library

from kitcut import write_cut_views
from netlists import extracted_cell

NS = 1e-9
PS = 1e-12
PF = 1e-12
DECKS = Path(helvchar.__file__).parent / "decks"
TEMPLATES = ("bisect.j2", "constraint.sp.j2", "delay.sp.j2", "levels.sp.j2", "sequence.sp.j2")

# Each kit has some 400 cells of 4 to 10 pins at the reference corner; a reader that finds fewer than
# this many pins in a kit, or fewer deck names than this over the templates, has lost most of its input.
LEAST_PINS = 1000
LEAST_NAMES = 15

# a pin, bus or pg_pin group of the Liberty, quoted or bare
PIN = re.compile(r'^\s*(pin|pg_pin|bus)\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
JINJA = re.compile(r"\{\{.*?\}\}")
# a line that defines a measurement, a vector or parameters; a Jinja expression is already a wildcard
DEFINITION = re.compile(r"^\s*(?:meas\w*\s+\w+\s+(?P<measure>[^\s=]+)|(?:let|compose)\s+(?P<vector>[^\s=\[]+)"
                        r"|\.param\s+(?P<parameters>.*))", re.I)
WILDCARD = "\0"


# Kit pins and deck names

@pytest.fixture(scope="module")
def kit_pins():
    pins = {}

    # read every pin group of each kit at the reference corner
    for short in ("hd", "hdll"):
        found = PIN.findall(library(short).read_liberty_text(REFERENCE_CORNER))
        kinds = {kind: sum(1 for k, _ in found if k == kind) for kind in ("pin", "pg_pin", "bus")}
        names = {name for _, name in found}
        print(f"{short}: {len(found)} pins ({kinds}), {len(names)} distinct names")
        pins[short] = names
        assert len(found) >= LEAST_PINS, (short, len(found))
    return pins


def name_pattern(name):
    # each Jinja expression inside a name may render as anything
    return re.compile(".*".join(re.escape(part) for part in name.split(WILDCARD)), re.I)


def defined_names(text):
    """(name as written, pattern) of every measurement, vector and parameter the template text defines."""
    names = []
    for line in JINJA.sub(WILDCARD, text).splitlines():
        match = DEFINITION.match(line)
        if not match:
            continue
        if match["parameters"] is not None:
            written = re.findall(r"([^\s=]+)\s*=", match["parameters"])
        else:
            written = [match["measure"] or match["vector"]]
        names += [(name.replace(WILDCARD, "{{...}}"), name_pattern(name)) for name in written]
    return names


@pytest.fixture(scope="module")
def deck_names():
    found = {}
    for path in sorted(DECKS.glob("*.j2")):
        names = defined_names(path.read_text())
        print(f"{path.name}: defines {', '.join(sorted({name for name, _ in names}))}")
        found[path.name] = names
    missing = [name for name in TEMPLATES if not found.get(name)]
    assert not missing, f"templates with no defined name found: {missing}"
    return found


def test_reader_finds_names_in_a_line_of_each_kind():
    text = ('meas tran d{{ loop.index }} trig v(A) val=0.9 rise=1\n  let x_pass = 1\nlet pw[{{ 2 * i }}] = 0\n'
            ".param vdd={{ vdd }} half = 2\necho \"HVC p0:delay_rise $&d1\"\nalter @V{{ port }}[pwl] = pw\n")
    names = defined_names(text)
    print(f"names read: {[name for name, _ in names]}")
    assert [name for name, _ in names] == ["d{{...}}", "x_pass", "pw", "vdd", "half"]
    assert names[0][1].fullmatch("D1") and not names[0][1].fullmatch("B1")


def test_no_kit_pin_takes_a_deck_name(kit_pins, deck_names):
    pins = sorted(set().union(*kit_pins.values()))
    distinct = {name.lower() for names in deck_names.values() for name, _ in names}
    print(f"{len(pins)} distinct pin names of both kits against {len(distinct)} deck names")
    assert len(distinct) >= LEAST_NAMES, sorted(distinct)
    for known in ("D1", "X", "M0", "VPWR"):
        assert known in pins, known

    clashes = []
    for template, names in deck_names.items():
        for name, pattern in names:
            taken = [pin for pin in pins if pattern.fullmatch(pin)]
            if taken:
                clashes.append(f"{template}: {name} is also pin {', '.join(taken)}")
    for clash in clashes:
        print(clash)
    assert not clashes


def test_python_written_names_are_deck_names(deck_names):
    # the bisected value and the pulse apex, as constraint.py writes them into the stimulus
    vdd = 1.8
    source = constraint.Source(0, vdd).pulse(constraint.Linear(2 * NS), 0.1 * NS, 1, width_first=False)
    source.pulse(constraint.Linear(4 * NS), 0.1 * NS, 0, width_first=True)
    texts = [text for time, level in source.corners for text in (time.text(), level)]
    used = {word for text in texts for word in re.findall(r"(?<![\w.])[A-Za-z_]\w*", text)}
    defined = {name.lower() for template in ("bisect.j2", "constraint.sp.j2")
               for name, _ in deck_names[template]}
    print(f"constraint.py writes {sorted(used)}; the constraint templates define {sorted(defined)}")
    assert len(used) == 2
    assert {word.lower() for word in used} <= defined


# Pilot messages, from scripted ngspice output

PORTS = ["A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y"]
SLEWS = [0.01 * NS, 1.5 * NS]
LOADS = [0.0005 * PF, 0.128 * PF]


class Scripted:
    """Stands in for spice.run: the first runs, as many as failures, fail one measurement; later ones measure."""

    def __init__(self, failures, figures=(20 * PS, 30 * PS), output="measure"):
        self.failures = failures
        self.figures = figures
        self.output = output
        self.decks = []

    def __call__(self, deck, run_dir, name="deck"):
        self.decks.append((Path(run_dir) / f"{name}.sp", deck))
        if len(self.decks) > self.failures:
            delay, transition = self.figures
            lines = [f"{spice.TAG} p{point}:{kind}_{edge} {value:.6E}" for point in range(4)
                     for kind, value in (("delay", delay), ("transition", transition)) for edge in ("rise", "fall")]
            return "Circuit: scripted\n" + "\n".join(lines) + "\nngspice-45 done\n"
        if self.output == "subckt":
            return "Circuit: scripted\nngspice-45 done\nError: unknown subckt: xdut d1 y nosuch\n"

        # the second edge's delay fails as ngspice 45 prints it: the statement, lower case, on stdout and
        # the reason on stderr, which the runner appends after stdout
        name, rest = re.search(r"^meas tran (\S+) (.*td=.*)$", deck, re.M).groups()
        statement = f"meas tran {name} {rest.lower()} failed!"
        reason = f"Error: measure  {name}  trig(TRIG) : out of interval"
        self.failed = (name, reason if self.output == "reason" else statement)
        stdout = "" if self.output == "reason" else f" {statement}\n"
        return (f"Circuit: scripted\n{spice.TAG} p0:delay_fall 2.0E-11\n{stdout}"
                f"{spice.TAG} p0:delay_rise \nngspice-45 done\n\n{reason}\nError: &{name}: no such variable.\n")

    def stops(self):
        return [float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1)) for _, deck in self.decks]


def pilot_runner(tmp_path):
    supplies = {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    bench = comb.Bench("sky130_fd_sc_hd__a2111oi_1", PORTS, supplies, Path("/models/tt.spice"),
                       Path("/run/cell.spice"), "tt_025C_1v80", 1.8, 25.0, comb.Thresholds())
    arc = comb.Arc("Y", "D1", "negative_unate", [{"A1": 0, "A2": 0, "B1": 0, "C1": 0}])
    return comb.Runner(bench, tmp_path), arc


@pytest.mark.parametrize("output", ["measure", "reason"])
def test_failed_measurement_names_itself_and_its_deck(tmp_path, monkeypatch, output):
    # the statement's line comes first where ngspice prints it, its reason where it does not
    scripted = Scripted(failures=comb.PILOT_DOUBLINGS, output=output)
    monkeypatch.setattr(spice, "run", scripted)
    runner, arc = pilot_runner(tmp_path)
    with pytest.raises(comb.CharacteriseError) as caught:
        runner.pilot(arc, arc.states[0], SLEWS, LOADS, "D1_Y_negative_s0")
    message = str(caught.value)
    print(message)

    # every window tried, each twice the one before
    stops = scripted.stops()
    print(f"{len(stops)} runs, stop times {', '.join(f'{stop / NS:.4g}' for stop in stops)} ns")
    assert len(stops) == comb.PILOT_DOUBLINGS
    assert all(1.9 < later / earlier <= 2.0 for earlier, later in zip(stops, stops[1:]))

    # the message gives the measurement, the last deck and ngspice's line, and no settling window
    name, line = scripted.failed
    last_deck = scripted.decks[-1][0]
    assert f"measurement {name} " in message
    assert str(last_deck) in message
    assert line in message
    assert "settle" not in message


@pytest.mark.parametrize("failures, passes", [(comb.PILOT_DOUBLINGS - 1, True), (comb.PILOT_DOUBLINGS, False)])
def test_short_window_doubles_up_to_the_limit(tmp_path, monkeypatch, failures, passes):
    scripted = Scripted(failures=failures)
    monkeypatch.setattr(spice, "run", scripted)
    runner, arc = pilot_runner(tmp_path)
    print(f"measurement fails in the first {failures} windows of {comb.PILOT_DOUBLINGS}")
    if passes:
        measured = runner.pilot(arc, arc.states[0], SLEWS, LOADS, "D1_Y_negative_s0")
        assert len(measured) == 4 and all(values["delay_rise"] == 20 * PS for values in measured.values())
        assert len(scripted.decks) == failures + 1
    else:
        with pytest.raises(comb.CharacteriseError) as caught:
            runner.pilot(arc, arc.states[0], SLEWS, LOADS, "D1_Y_negative_s0")
        print(caught.value)
        assert f"measurement {scripted.failed[0]} " in str(caught.value)
        assert len(scripted.decks) == comb.PILOT_DOUBLINGS


def test_other_error_stops_the_pilot_at_once(tmp_path, monkeypatch):
    scripted = Scripted(failures=comb.PILOT_DOUBLINGS, output="subckt")
    monkeypatch.setattr(spice, "run", scripted)
    runner, arc = pilot_runner(tmp_path)
    with pytest.raises(spice.SimulationError, match="unknown subckt") as caught:
        runner.pilot(arc, arc.states[0], SLEWS, LOADS, "D1_Y_negative_s0")
    print(caught.value)
    assert len(scripted.decks) == 1


def test_output_that_never_settles_says_so(tmp_path, monkeypatch):
    # every run measures, but the edges end past half of even the widest window
    scripted = Scripted(failures=0, figures=(1e-3, 1e-3))
    monkeypatch.setattr(spice, "run", scripted)
    runner, arc = pilot_runner(tmp_path)
    with pytest.raises(comb.CharacteriseError, match="did not settle") as caught:
        runner.pilot(arc, arc.states[0], SLEWS, LOADS, "D1_Y_negative_s0")
    print(caught.value)
    assert "measurement" not in str(caught.value)
    assert len(scripted.decks) == comb.PILOT_DOUBLINGS


# ngspice run of hd a2111oi_1 D1 to Y

CORNER = make_corner("tt", 1.8, 25.0)
CELL = "a2111oi_1"


@pytest.mark.slow
def test_a2111oi_d1_characterises(tmp_path_factory):
    work = tmp_path_factory.mktemp("a2111oi_d1")
    header, view = write_cut_views("hd", CELL, work)
    include = models.write_include("tt", False, work / "models")
    source = extracted_cell("hd", CELL, work / "netlist")
    name = library("hd").cell(CELL)
    run_dir = work / "run"
    bench = cell.bench_for("hd", name, CORNER, header, view, include, run_dir, source)

    # run the D1 arc alone, on the kit grid with no slew beyond it
    (pin, arc, slews, loads), = [item for item in cell.arcs_of(view) if item[1].related_pin == "D1"]
    print(f"{name} D1->{pin} ({arc.sense}): side states {[comb.state_name(state) for state in arc.states]}")
    result, cost = cell._arc_tables(bench, run_dir, slews[-1], comb.Runner, pin, arc, slews, loads)
    print(f"{cost['runs']} ngspice runs, {cost['seconds']} s, {result.rounds} rounds, converged {result.converged}")
    print(f"slews {', '.join(f'{slew / NS:.5g}' for slew in result.slews)} ns")
    print(f"loads {', '.join(f'{load / PF:.5g}' for load in result.loads)} pF")
    assert result.converged, result.worst

    for table in comb.TABLES:
        values = [value for row in result.tables[table] for value in row]
        print(f"{table}: first {values[0] / PS:.3f} ps, last {values[-1] / PS:.3f} ps, "
              f"least {min(values) / PS:.3f} ps over {len(values)} points")
        assert len(values) == len(result.slews) * len(result.loads)
        assert all(math.isfinite(value) and value > 0 for value in values), table
