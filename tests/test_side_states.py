# Side states of multi-input arcs

import csv
import re
from types import SimpleNamespace

import pytest
from test_cellview import fixture_text, make_pdk

from helvchar import cellview, models, netlist
from helvchar.characterise import cell, combinational as comb
from helvchar.corner import make_corner
from helvchar.kit import library

NS = 1e-9
PS = 1e-12
PF = 1e-12
FF = 1e-15
CORNER = make_corner("tt", 1.8, 25.0)
CELL = "sky130_fd_sc_hd__a21oi_2"

# one rectangle of the kit grid: its first two slews and loads
SLEWS = [0.01 * NS, 0.0230506 * NS]
LOADS = [0.0005 * PF, 0.00126022 * PF]

# Two states count as unequal where their delays differ by more than this. The decks repeat a delay to
# about 0.01% (reltol 1e-4, output edge resolved at a tenth of its transition), far below it.
UNEQUAL = 0.005

# Gate oxide and overlap of the two device models the cell uses, from the nominal bins of the kit's
# continuous models: toxe, and cgso = cgdo per metre of width.
EPSILON_OX = 3.9 * 8.854e-12
DEVICES = {"sky130_fd_pr__nfet_01v8": {"toxe": 4.148e-9, "overlap": 2.449068e-10},
           "sky130_fd_pr__pfet_01v8_hvt": {"toxe": 4.23e-9, "overlap": 5.93202e-11}}
# Charge over swing and the hand figure differ by bias dependence of the channel charge and by Miller
# charge of the drain overlap; both are well inside 25%, while a factor of 2 is 50 to 100% off.
HAND_BOUND = 0.25


# Scripted rail check

@pytest.mark.parametrize("sense, low, high, moves", [
    ("negative_unate", 0.9, 0.0, True),
    ("negative_unate", 0.8999, 0.0, False),
    ("negative_unate", 1.0, 0.1, True),
    ("negative_unate", 1.0, 0.1001, False),
    ("positive_unate", 0.0, 0.9, True),
    ("positive_unate", 0.0, 0.8999, False),
    ("positive_unate", 0.1, 1.0, True),
    ("positive_unate", 0.1001, 1.0, False),
    ("positive_unate", 1.0, 0.0, False),
    ("negative_unate", 0.0, 1.0, False),
])
def test_rail_levels_limits(sense, low, high, moves):
    print(f"{sense}: output {low} V with the input low, {high} V with it high, 1 V supply")
    assert comb.rail_levels(sense, low, high, 1.0) is moves


# Scripted slowest-state selection

class Scripted:
    """Stands in for comb.Runner: values from a function of the state, the slew and the load."""

    def __init__(self, figures, run_dir):
        self.figures = figures
        self.run_dir = run_dir
        self.bench = SimpleNamespace(thresholds=comb.Thresholds())
        self.runs = 0

    def values(self, state, point):
        return self.figures[tuple(sorted(state.items()))](*point)

    def check_states(self, arc, label):
        pass

    def pilot(self, arc, state, slews, loads, label):
        corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
        return {point: self.values(state, point) for point in corners}

    def simulate(self, arc, state, points, windows, label, charge_points=()):
        self.runs += 1
        return {point: self.values(state, point) for point in points}


def linear(base, per_slew, per_load):
    def figure(slew, load):
        delay = base + per_slew * slew + per_load * load
        return {"delay_rise": delay, "delay_fall": 0.8 * delay, "transition_rise": 0.5 * delay + 1 * PS,
                "transition_fall": 0.4 * delay + 2 * PS, "charge_rise": 1 * FF, "charge_fall": 1 * FF}
    return figure


# state A2 is slower at the small corner of the grid, A1 at the large one
CROSSING = {(("A1", 0), ("A2", 1)): linear(15 * PS, 0.2, 1.0e3),
            (("A1", 1), ("A2", 0)): linear(10 * PS, 0.5, 2.0e3)}
KIT_SLEWS = [value * NS for value in (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5)]
KIT_LOADS = [value * PF for value in (0.0005, 0.00126022, 0.00317632, 0.00800574, 0.0201780, 0.0508576, 0.128184)]


def scripted_arc(tmp_path, figures, states, order):
    # characterise B1 to Y of a21oi over the kit grid from scripted figures, states in either order
    states = list(states) if order == "kit" else list(reversed(states))
    arc = comb.Arc("Y", "B1", "negative_unate", states)
    runner = Scripted(figures, tmp_path)
    result = comb.characterise_arc(runner, arc, KIT_SLEWS, KIT_LOADS, "B1_Y_negative", (KIT_SLEWS[3], KIT_LOADS[3]))
    print(f"{order}: {result.rounds} rounds, {len(result.slews)} by {len(result.loads)}, converged {result.converged}")
    assert result.converged
    return runner, result


@pytest.mark.parametrize("order", ["kit", "reversed"])
def test_slowest_state_changes_across_the_grid(tmp_path, order):
    states = [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    runner, result = scripted_arc(tmp_path, CROSSING, states, order)

    # every point holds the larger delay and that state's transition
    for row, slew in enumerate(result.slews):
        for column, load in enumerate(result.loads):
            slow = max((runner.values(state, (slew, load)) for state in states), key=lambda v: v["delay_rise"])
            assert result.tables["cell_rise"][row][column] == slow["delay_rise"]
            assert result.tables["cell_fall"][row][column] == slow["delay_fall"]
            assert result.tables["rise_transition"][row][column] == slow["transition_rise"]
            assert result.tables["fall_transition"][row][column] == slow["transition_fall"]

    # the run folder names both states
    with open(tmp_path / "B1_Y_negative_slowest.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 2 * len(result.slews) * len(result.loads)
    used = {row["when"] for row in rows}
    print(f"{order}: slowest states {sorted(used)}")
    assert used == {"!A1&A2", "A1&!A2"}
    small = [row["when"] for row in rows if float(row["slew_ns"]) == 0.01 and float(row["load_pf"]) == 0.0005]
    assert small == ["!A1&A2", "!A1&A2"]


def edges_apart(rise_delay, fall_delay, rise_transition, fall_transition):
    # each figure its own base in ps, growing with slew and load
    def figure(slew, load):
        grow = 0.3 * slew + 1.5e3 * load
        return {"delay_rise": rise_delay * PS + grow, "delay_fall": fall_delay * PS + grow,
                "transition_rise": rise_transition * PS + grow, "transition_fall": fall_transition * PS + grow,
                "charge_rise": 1 * FF, "charge_fall": 1 * FF}
    return figure


# state A1 high is the slower on the rising output, A2 high on the falling one; each slower state has the
# smaller transition on its own edge
APART = {(("A1", 1), ("A2", 0)): edges_apart(20, 10, 5, 30),
         (("A1", 0), ("A2", 1)): edges_apart(15, 12, 25, 8)}


@pytest.mark.parametrize("order", ["kit", "reversed"])
def test_each_edge_takes_its_own_slowest_state(tmp_path, order):
    rise_state, fall_state = {"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}
    runner, result = scripted_arc(tmp_path, APART, [rise_state, fall_state], order)
    for row, slew in enumerate(result.slews):
        for column, load in enumerate(result.loads):
            rise, fall = runner.values(rise_state, (slew, load)), runner.values(fall_state, (slew, load))
            assert result.tables["cell_rise"][row][column] == rise["delay_rise"]
            assert result.tables["rise_transition"][row][column] == rise["transition_rise"]
            assert result.tables["cell_fall"][row][column] == fall["delay_fall"]
            assert result.tables["fall_transition"][row][column] == fall["transition_fall"]
    with open(tmp_path / "B1_Y_negative_slowest.csv") as stream:
        used = {(row["edge"], row["when"]) for row in csv.DictReader(stream)}
    print(f"{order}: slowest states {sorted(used)}")
    assert used == {("rise", "A1&!A2"), ("fall", "!A1&A2")}



def scaled(delay_factor, transition_factor):
    # figures in proportion, so that two states keep one relative delay difference over the grid
    def figure(slew, load):
        base = 20 * PS + 0.3 * slew + 1.5e3 * load
        return {"delay_rise": delay_factor * base, "delay_fall": delay_factor * 0.8 * base,
                "transition_rise": transition_factor * 0.5 * base, "transition_fall": transition_factor * 0.4 * base,
                "charge_rise": 1 * FF, "charge_fall": 1 * FF}
    return figure


# the second state is slower by a share of its delay and has the smaller transition
TIE_CASES = {"tied": 0.5 * comb.TIE, "just_past": 1.1 * comb.TIE}


@pytest.mark.parametrize("order", ["kit", "reversed"])
@pytest.mark.parametrize("case", TIE_CASES)
def test_near_equal_delays_take_the_largest_transition(tmp_path, case, order):
    faster, slower = {"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}
    figures = {(("A1", 1), ("A2", 0)): scaled(1.0, 1.05),
               (("A1", 0), ("A2", 1)): scaled(1.0 + TIE_CASES[case], 1.0)}
    runner, result = scripted_arc(tmp_path, figures, [faster, slower], order)

    # tied: the faster state's larger transition, with its own delay; past the tie: the slower state's own
    taken = faster if case == "tied" else slower
    for row, slew in enumerate(result.slews):
        for column, load in enumerate(result.loads):
            values = runner.values(taken, (slew, load))
            for edge, (delay_table, transition_table) in comb.EDGE_TABLES.items():
                assert result.tables[delay_table][row][column] == values[f"delay_{edge}"]
                assert result.tables[transition_table][row][column] == values[f"transition_{edge}"]
    print(f"{case} {order}: the tables hold {comb.state_name(taken)}")

# ngspice runs of hd a21oi_2

class Recording(comb.Runner):
    """A runner that keeps every simulated point by side state."""

    def __init__(self, bench, run_dir):
        super().__init__(bench, run_dir)
        self.seen = {}

    def simulate(self, arc, state, points, windows, label, charge_points=()):
        results = super().simulate(arc, state, points, windows, label, charge_points)
        for point, values in results.items():
            self.seen[(comb.state_name(state), point)] = values
        return results


@pytest.fixture(scope="module")
def a21oi(tmp_path_factory):
    work = tmp_path_factory.mktemp("side_states")
    root = make_pdk(work / "pdk", {"hd": fixture_text("hd")})
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(root))
        cellview.write_views("hd", [CELL], work / "views")
    header = cellview.load_header(work / "views" / "header.json")
    view = cellview.load_view(work / "views" / f"{CELL}.json")
    include = models.write_include("tt", False, work / "models")
    arcs = {arc.related_pin: (arc, slews, loads) for _, arc, slews, loads in cell.arcs_of(view)}

    # the kit's schematic, whose gate areas the capacitance test below turns into its oxide estimate
    source = netlist.write_cell_netlist(library("hd"), CELL, work / "netlist" / f"{CELL}.spice")

    def runner(name):
        folder = work / name
        bench = cell.bench_for("hd", CELL, CORNER, header, view, include, folder, source)
        return Recording(bench, folder)

    return SimpleNamespace(arcs=arcs, runner=runner, work=work)


@pytest.fixture(scope="module")
def b1_runs(a21oi):
    arc, _, _ = a21oi.arcs["B1"]
    assert [comb.state_name(state) for state in arc.states] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    runs = {}
    for order in ("kit", "reversed"):
        states = list(arc.states) if order == "kit" else list(reversed(arc.states))
        ordered = comb.Arc(arc.pin, arc.related_pin, arc.sense, states)
        runner = a21oi.runner(f"b1_{order}")
        result = comb.characterise_arc(runner, ordered, SLEWS, LOADS, "B1_Y_negative", (SLEWS[0], LOADS[0]))
        print(f"B1 {order}: {runner.runs} ngspice runs, {len(result.slews)} by {len(result.loads)}")
        runs[order] = (ordered, runner, result)
    return runs


@pytest.mark.slow
@pytest.mark.parametrize("order", ["kit", "reversed"])
def test_b1_table_holds_the_slowest_state(b1_runs, order):
    arc, runner, result = b1_runs[order]
    assert result.converged
    table_of = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
    for row, slew in enumerate(result.slews):
        for column, load in enumerate(result.loads):
            for edge, (delay_table, transition_table) in table_of.items():
                delays = {comb.state_name(state): runner.seen[(comb.state_name(state), (slew, load))]
                          for state in arc.states}
                ranked = sorted(delays, key=lambda name: delays[name][f"delay_{edge}"])
                figures = ", ".join(f"{name} {delays[name][f'delay_{edge}'] / PS:.3f}" for name in ranked)
                print(f"{order} {slew / NS:.4g} ns {load / PF:.4g} pF {edge}: {figures} ps")

                # the three states are unequal
                values = [delays[name][f"delay_{edge}"] for name in ranked]
                gaps = [(later - earlier) / later for earlier, later in zip(values, values[1:])]
                assert min(gaps) > UNEQUAL, (edge, slew, load, figures)

                # the table holds the slowest, with its own transition
                slowest = delays[ranked[-1]]
                assert result.tables[delay_table][row][column] == slowest[f"delay_{edge}"]
                assert result.tables[transition_table][row][column] == slowest[f"transition_{edge}"]


@pytest.mark.slow
def test_b1_table_does_not_depend_on_the_state_order(b1_runs):
    _, _, kit = b1_runs["kit"]
    _, _, turned = b1_runs["reversed"]
    assert (kit.slews, kit.loads) == (turned.slews, turned.loads)
    for name in comb.TABLES:
        for row_kit, row_turned in zip(kit.tables[name], turned.tables[name]):
            assert row_kit == pytest.approx(row_turned, rel=1e-6), name
    print("kit order and reversed order give the same tables")


@pytest.mark.slow
@pytest.mark.parametrize("order", ["bad_last", "bad_first"])
def test_state_that_does_not_sensitise_fails(a21oi, order):
    arc, _, _ = a21oi.arcs["B1"]
    states = [arc.states[1], {"A1": 1, "A2": 1}]
    if order == "bad_first":
        states.reverse()
    wrong = comb.Arc(arc.pin, arc.related_pin, arc.sense, states)
    runner = a21oi.runner(f"wrong_{order}")
    with pytest.raises(comb.CharacteriseError, match=r"side state A1&A2 does not sensitise") as caught:
        comb.characterise_arc(runner, wrong, SLEWS, LOADS, "B1_Y_negative", (SLEWS[0], LOADS[0]))
    print(caught.value)

    # the levels deck stops it before any transient
    assert runner.runs == 1 and not runner.seen


def gate_area_capacitance(pin):
    """Oxide capacitance of every gate on the pin plus both overlaps, from the kit's SPICE of the cell."""
    text = library("hd").netlist.read_text()
    body = re.search(rf"^\.subckt {CELL} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    total, devices = 0.0, 0
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or fields[2] != pin:
            continue
        model = DEVICES[fields[5]]
        sizes = dict(field.split("=") for field in fields[6:])
        # widths are written in microns scaled by 1e-6 ("650000u" is 0.65 um)
        width = float(sizes["w"].rstrip("u")) * 1e-12
        length = float(sizes["l"].rstrip("u")) * 1e-12
        total += EPSILON_OX / model["toxe"] * width * length + 2 * model["overlap"] * width
        devices += 1
    return total, devices


@pytest.mark.slow
def test_b1_capacitance_against_gate_area(a21oi):
    arc, slews, loads = a21oi.arcs["B1"]
    runner = a21oi.runner("capacitance")
    probe = (slews[len(slews) // 2], loads[len(loads) // 2])

    # charge of each side state at the kit grid's middle, windows as characterise_arc sets them
    states = {}
    for index, state in enumerate(arc.states):
        model = comb.window_model(runner.pilot(arc, state, slews, loads, f"pilot_s{index}"), slews, loads)
        window = comb._window(model, probe[0], runner.bench.thresholds.ramp(probe[0], "rise"), probe[1])
        states[index] = runner.simulate(arc, state, [probe], [window], f"probe_s{index}", charge_points={probe})[probe]
    measured = cell.input_capacitance([("B1", states)], CORNER.vdd)["B1"]

    hand, devices = gate_area_capacitance("B1")
    print(f"B1: hand figure {hand / FF:.3f} fF from {devices} gates; measured rise {measured['rise'] / FF:.3f} fF, "
          f"fall {measured['fall'] / FF:.3f} fF")
    assert devices == 4
    for edge in ("rise", "fall"):
        assert abs(measured[edge] - hand) / hand < HAND_BOUND, (edge, measured[edge], hand)
