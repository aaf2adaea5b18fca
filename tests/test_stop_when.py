# Delay runs that end once the output has settled

import json
import re
import resource
from pathlib import Path

import jinja2
import pytest

from helvchar import models
from helvchar.characterise import cell, spice
from helvchar.characterise import combinational as comb
from helvchar.characterise import sequential as seq
from helvchar.corner import make_corner
from helvchar.kit import library

from kitcut import write_cut_views
from netlists import extracted_cell

pytestmark = pytest.mark.slow

NS = 1e-9
PS = 1e-12
FF = 1e-15
CORNER = make_corner("tt", 1.8, 25.0)
# written by helvchar views hd for sky130_fd_sc_hd__dfrtp_4
VIEW = json.loads((Path(__file__).parent / "cases" / "sky130_fd_sc_hd__dfrtp_4.json").read_text())
FLOP_PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

# the output first: ngspice breaks its time steps at a first condition on time
STOP = re.compile(r"^stop when v\((?P<node>\S+)\) (?P<sign>[<>]) (?P<level>\S+) when time > (?P<after>\S+)$")
ECHO = re.compile(r'^echo "HVC (\S+) ', re.M)
RESULT = re.compile(r"^HVC (\S+) (\S+)$", re.M)
MEASURE_LINE = re.compile(r"^hv_\w+\s+=.*$", re.M)
STOPPED = re.compile(r"^\d+ : condition met: stop\b", re.M)


# Point blocks of a rendered deck

def points_of(deck):
    """Key, tran stop time and stop line (None without one) of each point of a deck, in order."""
    points = []
    for block in re.split(r"^\* point ", deck, flags=re.M)[1:]:
        key = block.split(":", 1)[0]
        stop = float(re.search(r"^tran \S+ (\S+)", block, re.M).group(1))
        lines = [STOP.match(line) for line in block.splitlines() if line.startswith("stop ")]
        assert len(lines) <= 1 and all(lines), f"point {key}: garbled stop lines {lines}"
        points.append((key, stop, lines[0] if lines else None))
    return points


def without_stop(deck):
    lines = deck.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("stop when ") and line.strip() != "delete all"]
    return "".join(kept)


def with_end_times(deck):
    """The deck with the last time point of each run echoed before it is destroyed."""
    lines, key = [], None
    for line in deck.splitlines(keepends=True):
        if line.startswith("* point "):
            key = line.split()[2].rstrip(":")
        if line.strip() == "destroy all":
            lines.append("let hv_end = time[length(time)-1]\n")
            lines.append(f'echo "HVC {key}:end_time $&hv_end"\n')
        lines.append(line)
    return "".join(lines)


def cpu_run(deck, folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return output, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def compare_with_and_without(deck, folder, label):
    """Run the deck as rendered and with its stop lines removed; every printed measurement must agree."""
    points = points_of(deck)
    expected = ECHO.findall(deck)
    ends = [f"{key}:end_time" for key, _, _ in points]
    runs = {}
    for name, text in (("with", with_end_times(deck)), ("without", with_end_times(without_stop(deck)))):
        output, cpu = cpu_run(text, folder, f"{label}_{name}")
        spice.parse(output, expected + ends, deck=folder / f"{label}_{name}.sp")
        runs[name] = dict(RESULT.findall(output)), MEASURE_LINE.findall(output), output
        print(f"{label} {name} the stop: {cpu:.2f} s CPU, {len(STOPPED.findall(output))} runs stopped")

    # every printed result, digit for digit
    (stopped, stopped_lines, stopped_output), (whole, whole_lines, whole_output) = runs["with"], runs["without"]
    differ = []
    for key in expected:
        same = stopped[key] == whole[key]
        print(f"{label} {key}: with the stop {stopped[key]}, without {whole[key]}{'' if same else '  DIFFERENT'}")
        if not same:
            differ.append(key)
    assert not differ, f"{label}: results that change with the stop: {differ}"

    # ngspice's own report of each measurement, with its trigger and target times
    print(f"{label}: {len(stopped_lines)} measurement reports with the stop, {len(whole_lines)} without")
    assert stopped_lines == whole_lines
    assert len(whole_lines) == sum(1 for line in deck.splitlines() if line.startswith("meas tran "))

    # the stop ended each run that has one well before its stop time, and no other
    stops = [point for point in points if point[2] is not None]
    assert len(STOPPED.findall(stopped_output)) == len(stops)
    assert not STOPPED.findall(whole_output)
    for key, tran_stop, line in points:
        short, full = float(stopped[f"{key}:end_time"]), float(whole[f"{key}:end_time"])
        print(f"{label} {key}: run ends at {short / NS:.5f} ns with the stop and {full / NS:.5f} ns without, "
              f"stop time {tran_stop / NS:.5f} ns, "
              + (f"stop after {float(line['after']) / NS:.5f} ns" if line else "no stop"))
        assert full == pytest.approx(tran_stop, rel=1e-5)
        if line is None:
            assert short == full
        else:
            after = float(line["after"])
            assert after < short < (after + tran_stop) / 2
    return stopped


# Stop lines, with ngspice stood in for

class Recorded:
    """Stands in for spice.run: keeps each deck and prints a plausible value for every echoed result."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.decks = []

    def value(self, key):
        name = key.split(":", 1)[1]
        if name == "before_fall":
            return self.vdd
        if name in ("before_rise", "start"):
            return 0.0
        if name == "charge_rise":
            return -1e-15
        return 1e-15 if name == "charge_fall" else 1e-10

    def __call__(self, deck, run_dir, name="deck"):
        self.decks.append(deck)
        return "".join(f"HVC {key} {self.value(key):.6E}\n" for key in ECHO.findall(deck))


def fake_bench(thresholds=None, ports=FLOP_PORTS):
    supplies = {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    return comb.Bench("sky130_fd_sc_hd__dfrtp_4", ports, supplies, Path("/models/tt.spice"), Path("/run/cell.spice"),
                      "tt_025C_1v80", 1.8, 25.0, thresholds or comb.Thresholds())


def test_plain_points_stop_and_charge_points_run_to_their_end(tmp_path, monkeypatch):
    recorded = Recorded(1.8)
    monkeypatch.setattr(spice, "run", recorded)
    bench = fake_bench(ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])
    arc = comb.Arc("Y", "A", "negative_unate", [{"B": 1}])
    points = [(0.05 * NS, 2 * FF), (0.3 * NS, 20 * FF)]
    comb.Runner(bench, tmp_path).simulate(arc, arc.states[0], points, [(1 * NS, 1 * PS), (2 * NS, 2 * PS)],
                                          "point", charge_points={points[0]})
    (deck,) = recorded.decks
    (charge_key, _, charge_stop), (plain_key, _, plain_stop) = points_of(deck)
    print(f"{charge_key}: {charge_stop}; {plain_key}: {plain_stop.group(0)}")
    assert charge_stop is None
    node, sign, level, after = plain_stop.groups()

    # after the second edge's start, which its measurements take as td, past the 80 % level of a rising Y
    (second,) = set(re.findall(r"td=(\S+)", deck.split("* point p1")[1]))
    assert (after, node, sign, float(level)) == (second, "Y", ">", 0.8 * 1.8)
    assert deck.count("\ndelete all\n") == 1


@pytest.mark.parametrize("sense, thresholds, sign, level", [
    # a rising last output edge stops past the highest measured level, a falling one past the lowest
    ("negative_unate", comb.Thresholds(), ">", 0.8),
    ("negative_unate", comb.Thresholds(output_rise=0.9), ">", 0.9),
    ("positive_unate", comb.Thresholds(), "<", 0.2),
    ("positive_unate", comb.Thresholds(output_fall=0.1), "<", 0.1),
])
def test_stop_level_is_the_farthest_measured_level(tmp_path, monkeypatch, sense, thresholds, sign, level):
    recorded = Recorded(1.8)
    monkeypatch.setattr(spice, "run", recorded)
    bench = fake_bench(thresholds, ports=["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    arc = comb.Arc("Y", "A", sense, [{}])
    comb.Runner(bench, tmp_path).simulate(arc, {}, [(0.1 * NS, 5 * FF)], [(1 * NS, 1 * PS)], "point")
    ((_, _, stop),) = points_of(recorded.decks[0])
    print(f"{sense} with {thresholds}: {stop.group(0)}")
    assert (stop["sign"], float(stop["level"])) == (sign, pytest.approx(level * 1.8))


def flop_runner(view=VIEW):
    storage = seq.storage_of(view)
    return seq.SequentialRunner(fake_bench(), Path("unused"), storage, 0.01 * NS), storage


def test_flip_flop_stop_follows_the_latest_measured_edge():
    runner, storage = flop_runner()
    clock, clear, _ = seq.delay_arcs(storage, "Q")
    _, measured, _ = runner._sequence(clock, clock.states[0], 0.1 * NS, 1 * NS)
    assert len(measured) == 2
    # the same stop whichever order the edges come in
    halts = [runner._measures(clock, order)[1] for order in (measured, measured[::-1])]
    print(f"clock arc edges at {[edge[0] for edge in measured]}: {halts}")
    assert halts[0] == halts[1]
    assert halts[0] == dict(after=f"{max(edge[0] for edge in measured):.9e}", pin="Q", sign="<", level="0.36")

    _, measured, _ = runner._sequence(clear, clear.states[0], 0.1 * NS, 1 * NS, 2 * NS)
    _, halt = runner._measures(clear, measured)
    print(f"clear arc edge at {measured[0][0]}: {halt}")
    assert halt == dict(after=f"{measured[0][0]:.9e}", pin="Q", sign="<", level="0.36")

    # an output that the clear drives high stops past the upper level
    view = json.loads(json.dumps(VIEW))
    view["ff"][0]["clear"] = "RESET_B"
    view["pins"] = [dict(pin, function="IQ_N") if pin["name"] == "Q" else pin for pin in view["pins"]]
    runner, storage = flop_runner(view)
    _, clear, _ = seq.delay_arcs(storage, "Q")
    _, measured, _ = runner._sequence(clear, clear.states[0], 0.1 * NS, 1 * NS, 2 * NS)
    _, halt = runner._measures(clear, measured)
    print(f"clear driving Q high: {halt}")
    assert (halt["sign"], halt["level"]) == (">", "1.44")


def test_input_charge_deck_has_no_stop(tmp_path, monkeypatch):
    recorded = Recorded(1.8)
    monkeypatch.setattr(spice, "run", recorded)
    storage = seq.storage_of(VIEW)
    seq.capacitance(fake_bench(), storage, tmp_path, 0.1 * NS, 5 * FF, 1 * NS)
    (deck,) = recorded.decks
    print(f"input charge deck: {len(points_of(deck))} points, {deck.count('stop when')} stop lines")
    assert len(points_of(deck)) == 12
    assert "stop when" not in deck and "delete all" not in deck


def test_missing_edge_or_stop_fails():
    runner, storage = flop_runner()
    clock, _, _ = seq.delay_arcs(storage, "Q")
    with pytest.raises(comb.CharacteriseError, match="no measured edge") as caught:
        runner._measures(clock, [])
    print(caught.value)

    # a delay point must say whether it stops
    point = dict(key="p0", slew=1e-10, load=1e-15, pwl="0 0 1 0", second=1e-9, stop=2e-9, end=2e-9, step=1e-12,
                 start=0.0, charge=False)
    edges = [dict(input="rise", output="fall", input_level=0.9, output_level=0.9, slew_start=1.44, slew_end=0.36)]
    with pytest.raises(jinja2.UndefinedError, match="halt") as caught:
        spice.render("delay.sp.j2", cell="c", related_pin="A", pin="Y", sense="negative_unate", corner="tt",
                     models="m", netlist="n", temp=25, options="", vdd=1.8, supplies=[], side=[], ports=["A", "Y"],
                     edges=edges, points=[point], tag=spice.TAG)
    print(caught.value)


# Decks with and without the stop, run by ngspice

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("stop_when")


@pytest.fixture(scope="module")
def include(work):
    return models.write_include("tt", False, work / "models")


def bench_of(name, work, include):
    header, view = write_cut_views("hd", name, work)
    source = extracted_cell("hd", name, work / f"netlist_{name}")
    bench = cell.bench_for("hd", library("hd").cell(name), CORNER, header, view, include, work / name, source)
    return bench, view


def window_for(runner, arc, slews, loads, label, point):
    # the window characterisation gives the point, from the pilot of the arc's first state
    pilot = runner.pilot(arc, arc.states[0], slews, loads, f"{label}_pilot")
    model = comb.window_model(pilot, slews, loads, arc.edges)
    ramp = runner.bench.thresholds.ramp
    setup = comb._window(model, slews[0], ramp(slews[0], "rise"), loads[-1])[0]
    return (*comb._window(model, point[0], ramp(point[0], "rise"), point[1]), setup)


def test_nand2_charge_and_plain_points_print_the_same_with_the_stop(work, include):
    bench, view = bench_of("nand2_1", work, include)
    ((_, arc, slews, loads),) = [item for item in cell.arcs_of(view) if item[1].related_pin == "A"]
    runner = comb.Runner(bench, work / "nand2_1")
    plain, charge = (slews[4], loads[4]), (slews[2], loads[2])
    windows = [window_for(runner, arc, slews, loads, label, point)
               for label, point in (("plain", plain), ("charge", charge))]
    runner.simulate(arc, arc.states[0], [plain, charge], windows, "pair", charge_points={charge})
    (path,) = (work / "nand2_1").glob("pair_*.sp")
    deck = path.read_text()

    values = compare_with_and_without(deck, work / "nand2_1_pair", "nand2_1")
    assert {"p1:charge_rise", "p1:charge_fall"} <= set(values)

    # the plain point stopped and the charge point after it ran whole
    assert [stop is None for _, _, stop in points_of(deck)] == [False, True]


def test_dfrtp_4_clock_and_clear_points_print_the_same_with_the_stop(work, include):
    bench, view = bench_of("dfrtp_4", work, include)
    storage = seq.storage_of(view)
    found = cell.sequential_arcs_of(view, storage)
    data_slew = found[0][2][0]
    clock = [item for item in found if item[1].timing_type == "rising_edge"]
    clear = [item for item in found if item[1].timing_type == "clear" and item[1].when == "CLK"]
    for label, ((_, arc, slews, loads),) in (("clock", clock), ("clear", clear)):
        runner = seq.SequentialRunner(bench, work / f"dfrtp_4_{label}", storage, data_slew)
        point = (slews[3], loads[3])
        window = window_for(runner, arc, slews, loads, label, point)
        measured = runner.simulate(arc, arc.states[0], [point], [window], "point")[point]
        print(f"dfrtp_4 {label} at {point[0] / NS:.4g} ns, {point[1] / FF:.4g} fF: {measured}")
        (path,) = (work / f"dfrtp_4_{label}").glob("point_*.sp")
        deck = path.read_text()
        assert all(stop is not None for _, _, stop in points_of(deck))
        compare_with_and_without(deck, work / f"dfrtp_4_{label}_pair", f"dfrtp_4 {label}")
