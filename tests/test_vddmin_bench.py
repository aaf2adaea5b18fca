# VDDmin bench, FO4 table and their ngspice runs

import copy
import dataclasses
import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from helvchar import cellview, netlist
from helvchar.characterise import spice
from helvchar.characterise.combinational import subckt_ports
from helvchar.vddmin import bench, samples, search, stimulus
from helvchar.vddmin.bench import BenchError, Fo4

import plainspice
import vddmin_setup

TOP = 1.8
SEEDS = range(1, 21)
# relative agreement of two clock-to-Q delays taken as equal
SAME_DELAY = 1e-4
FO4_SHARE = 0.01


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    return vddmin_setup.library_setup("hd", ["nand3_1", "dfxtp_1", "dfrtp_4"], tmp_path_factory.mktemp("hd"))


@pytest.fixture(scope="module")
def hdll(tmp_path_factory):
    return vddmin_setup.library_setup("hdll", ["nand3_1"], tmp_path_factory.mktemp("hdll"))


class Probed:
    """A session whose transient runs also print chosen nodes at chosen times, before the circuit is destroyed."""

    def __init__(self, session, probes):
        self.session = session
        self.probes = probes
        self.seen = {}

    def values(self, lines, expected):
        cut = lines.index("destroy all")
        extra = []
        for key, node, time in self.probes:
            extra += [f"meas tran hv_p{key} find {node} at={time:.6e}", f'echo "{spice.TAG} p{key} $&hv_p{key}"']
        values = self.session.values(lines[:cut] + extra + lines[cut:],
                                     [*expected, *(f"p{key}" for key, _, _ in self.probes)])
        self.seen = {key: values[f"p{key}"] for key, _, _ in self.probes}
        return values


def end_time(index, window):
    return (index + 1 - bench.END_SHARE) * window


# Wrappers keep drivers and loads free of mismatch

@pytest.mark.slow
def test_drivers_and_loads_draw_no_mismatch(hd, tmp_path):
    supply = 0.4
    design = hd.design("nand3_1", transient=True, run_dir=tmp_path / "netlists")
    fo4 = Fo4.read(hd.fo4)
    window = bench.WINDOW_FO4 * fo4.delay(supply)
    count = len(design.pattern.windows)

    # probe every driver stage, each load inverter, an extra load on a driver output, and the cell output
    nodes = {f"d{pin}{stage}": f"v(xhv_d_{pin}.hv_n{stage})" for pin in design.pattern.inputs for stage in (1, 2, 3)}
    nodes |= {f"i{pin}": f"v(hv_i_{pin})" for pin in design.pattern.inputs}
    nodes |= {f"l{number}": f"v(xhv_l_Y.hv_l{number})" for number in (1, 2, 3, 4)}
    nodes |= {"spare": "v(xhv_l_spare.hv_l1)", "out": "v(hv_o_Y)"}
    probes = [(f"{name}_{index}", node, end_time(index, window)) for index in range(count)
              for name, node in nodes.items()]

    # Run seeds 1 and 2 in one session with a spare load on the driver output of A. The cell's own load
    # follows the cell output, which differs between seeds, so the spare load carries the seed comparison.
    seen = {}
    with bench.Session(tmp_path / "session", "wrapper") as session:
        for seed in (1, 2):
            text = bench.deck(design, seed, vdd=supply)
            text = text[:text.rindex("\n.end")] + "\nXhv_l_spare hv_i_A hv_vdd hv_load\n.end\n"
            session.load(text, f"bench{seed}")
            probed = Probed(session, probes)
            outcome = bench.Judge(probed, design, fo4).run(supply)
            print(f"seed {seed} at {supply} V: passed={outcome.passed} cause={outcome.cause}")
            seen[seed] = probed.seen

    # compare the driver nodes and the spare load between seeds
    for name in [name for name in nodes if name.startswith(("d", "i"))] + ["spare"]:
        for index in range(count):
            first, second = seen[1][f"{name}_{index}"], seen[2][f"{name}_{index}"]
            print(f"window {index} {nodes[name]}: seed 1 {first:.6g}, seed 2 {second:.6g}")
            assert first == second, f"{nodes[name]} differs between seeds in window {index}"

    # compare the four inverters of the cell's load, which share one input
    for seed in (1, 2):
        for index in range(count):
            levels = [seen[seed][f"l{number}_{index}"] for number in (1, 2, 3, 4)]
            print(f"seed {seed} window {index} load outputs hv_l1..hv_l4: {' '.join(f'{v:.6g}' for v in levels)}")
            assert len(set(levels)) == 1, f"seed {seed}: the load inverters disagree in window {index}"

    # show the cell output and its load output, which follows it, between seeds
    differing = []
    for index in range(count):
        first, second = seen[1][f"out_{index}"], seen[2][f"out_{index}"]
        print(f"window {index} ({design.pattern.windows[index].label}): v(hv_o_Y) {first:.6g} against {second:.6g}, "
              f"v(xhv_l_Y.hv_l1) {seen[1][f'l1_{index}']:.6g} against {seen[2][f'l1_{index}']:.6g}")
        if first != second:
            differing.append(index)
    print(f"cell output differs between seeds in windows {differing}")
    assert differing, "the cell under test draws the same mismatch at seeds 1 and 2"


# Wrapper parameters against the kit's mismatch models

def flip_flop_deck(design, include, seed, parameters, supply=1.8):
    cell = design.view["name"]
    nodes = {"CLK": "hv_clk", "D": "hv_d", "Q": "hv_q"}
    kinds = {pin["name"]: pin["pg_type"] for pin in design.view["pg_pins"]}
    ports = [nodes.get(port) or ("hv_vdd" if kinds[port] in bench.POWER else "0") for port in design.ports]
    half = supply / 2
    return f"""* {cell} in a wrapper, {include.stem}, seed {seed}
.include "{include}"
.include "{design.cell_netlist}"
.temp 25
.option method=gear seed={seed}
.subckt hv_wrap hv_clk hv_d hv_q hv_vdd params: {parameters}
X1 {" ".join(ports)} {cell}
.ends hv_wrap
Vhv_vdd hv_vdd 0 {supply}
Vhv_clk hv_clk 0 pulse(0 {supply} 2n 50p 50p 1.95n 4n)
Vhv_d hv_d 0 pwl(0 0 3n 0 3.05n {supply} 7n {supply} 7.05n 0)
Xhv_cell hv_clk hv_d hv_q hv_vdd hv_wrap
Chv_q hv_q 0 5f
.control
tran 1p 12n
meas tran hv_r trig v(hv_clk) val={half} td=5n rise=1 targ v(hv_q) val={half} td=5n rise=1
meas tran hv_f trig v(hv_clk) val={half} td=9n rise=1 targ v(hv_q) val={half} td=9n fall=1
echo "{spice.TAG} rise $&hv_r"
echo "{spice.TAG} fall $&hv_f"
.endc
.end
"""


def clock_to_q(folder, text):
    return spice.parse(plainspice.run(folder, text), ["rise", "fall"], deck=folder)


def relative(first, second):
    return abs(first - second) / abs(second)


@pytest.mark.slow
def test_wrapper_parameters_silence_flip_flop_mismatch(hd, tmp_path):
    design = hd.design("dfxtp_1", section="tt_mm", run_dir=tmp_path / "netlists")
    both = "mismatch_factor=0 MC_MM_SWITCH=0"
    nominal = clock_to_q(tmp_path / "nominal", flip_flop_deck(design, hd.models / "tt.spice", 1, both))
    print(f"tt include: clock to Q rise {nominal['rise']:.6e} s, fall {nominal['fall']:.6e} s")

    # compare both parameters at seeds 1 and 2 with the nominal include
    for seed in (1, 2):
        delays = clock_to_q(tmp_path / f"both{seed}", flip_flop_deck(design, hd.models / "tt_mm.spice", seed, both))
        for edge in ("rise", "fall"):
            share = relative(delays[edge], nominal[edge])
            print(f"{both}, seed {seed}: {edge} {delays[edge]:.6e} s against nominal {nominal[edge]:.6e} s "
                  f"({share:.2e} relative, bound {SAME_DELAY})")
            assert share <= SAME_DELAY

    # compare mismatch_factor=0 alone between seeds
    alone = {seed: clock_to_q(tmp_path / f"factor{seed}",
                              flip_flop_deck(design, hd.models / "tt_mm.spice", seed, "mismatch_factor=0"))
             for seed in (1, 2)}
    shares = {}
    for edge in ("rise", "fall"):
        shares[edge] = relative(alone[1][edge], alone[2][edge])
        print(f"mismatch_factor=0 alone: {edge} seed 1 {alone[1][edge]:.6e} s, seed 2 {alone[2][edge]:.6e} s, "
              f"{100 * shares[edge]:.3f} % apart")
    assert max(shares.values()) > SAME_DELAY


# DC judging refused for held values and disabled outputs

def three_state_views(hd, folder):
    """A copy of the views with the nand3_1 output made three-state when C is low."""
    views = Path(folder)
    shutil.copytree(hd.views, views)
    path = views / "sky130_fd_sc_hd__nand3_1.json"
    view = json.loads(path.read_text())
    (output,) = [pin for pin in view["pins"] if pin["direction"] == "output"]
    output["three_state"] = "!C"
    path.write_text(json.dumps(view, indent=1))
    return views


def test_dc_judging_refuses_flip_flop_and_three_state(hd, tmp_path):
    fo4 = Fo4.read(hd.fo4)

    # accept the intact nand3_1
    plain = hd.design("nand3_1", transient=False, run_dir=tmp_path / "plain")
    bench.Judge(None, plain, fo4)
    print(f"nand3_1 DC design accepted: transient={plain.transient}")

    # refuse the flip-flop in the design and in the judge
    with pytest.raises(BenchError, match="ff group") as refused:
        hd.design("dfxtp_1", transient=False, run_dir=tmp_path / "ff")
    print(f"design of dfxtp_1: {refused.value}")
    flip_flop = dataclasses.replace(hd.design("dfxtp_1", transient=True, run_dir=tmp_path / "ff"), transient=False)
    with pytest.raises(BenchError, match="ff group") as refused:
        bench.Judge(None, flip_flop, fo4)
    print(f"judge of dfxtp_1: {refused.value}")

    # refuse the three-state view in the design and in the judge
    views = three_state_views(hd, tmp_path / "views")
    with pytest.raises((BenchError, stimulus.StimulusError), match="output Y is three-state") as refused:
        bench.design(views, hd.netlists, "hd", "nand3_1", "tt", hd.models / "tt.spice", 25.0, transient=False,
                     run_dir=tmp_path / "three")
    print(f"design of three-state nand3_1 ({type(refused.value).__name__}): {refused.value}")
    view = cellview.load_view(views / "sky130_fd_sc_hd__nand3_1.json")
    three_state = dataclasses.replace(plain, view=view)
    with pytest.raises(BenchError, match="output Y is three-state") as refused:
        bench.Judge(None, three_state, fo4)
    print(f"judge of three-state nand3_1: {refused.value}")


# DC and transient benches agree sample by sample

def search_seed(design, fo4, nominal, seed, folder):
    with bench.Session(folder, "sample") as session:
        session.load(bench.deck(design, seed), f"bench{seed}")
        return search.search(bench.Judge(session, design, fo4), nominal, TOP)


@pytest.mark.slow
@pytest.mark.parametrize("short", ["hd", "hdll"])
def test_dc_and_transient_benches_give_the_same_vdda(short, request, tmp_path):
    library = request.getfixturevalue(short)
    fo4 = Fo4.read(library.fo4)
    nominal, _ = samples.nominal(library.study("nand3_1", tmp_path / "study", transient=False))
    print(f"{short} nand3_1 nominal VDDa {nominal.vdda:.4f} V ({nominal.cause})")
    designs = {transient: library.design("nand3_1", transient=transient, run_dir=tmp_path / f"netlists{transient}")
               for transient in (False, True)}

    # search every seed with each bench, each in its own session, two at a time
    tasks = [(seed, transient) for seed in SEEDS for transient in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(tasks, pool.map(
            lambda task: search_seed(designs[task[1]], fo4, nominal.vdda, task[0],
                                     tmp_path / f"seed{task[0]}_{'tran' if task[1] else 'dc'}"), tasks)))

    # compare VDDa seed by seed
    print("seed  DC VDDa  transient VDDa  causes")
    missed = []
    for seed in SEEDS:
        dc, transient = results[(seed, False)], results[(seed, True)]
        print(f"{seed:4d}  {dc.vdda:.4f}   {transient.vdda:.4f}          {dc.cause}/{transient.cause}")
        if abs(dc.vdda - transient.vdda) > 1e-9:
            missed.append(seed)
    print(f"{short}: {len(SEEDS) - len(missed)} of {len(SEEDS)} seeds agree; differing seeds {missed}")
    assert not missed


# One sample repeated in one session

@pytest.mark.slow
def test_a_sample_repeats_in_one_session(hd, tmp_path):
    design = hd.design("nand3_1", transient=True, run_dir=tmp_path / "netlists")
    fo4 = Fo4.read(hd.fo4)
    with bench.Session(tmp_path / "session", "repeat") as session:
        session.load(bench.deck(design, 3), "bench3")
        first = search.search(bench.Judge(session, design, fo4), samples.NOMINAL_GUESS, TOP)
        second = search.search(bench.Judge(session, design, fo4), samples.NOMINAL_GUESS, TOP)
    for label, result in (("first", first), ("second", second)):
        trials = " ".join(f"{trial.supply:.4f}{'+' if trial.passed else '-'}" for trial in result.trials)
        print(f"{label} search: vdda {result.vdda:.4f} V, cause {result.cause}, trials [{trials}]")
    assert first.vdda == second.vdda
    assert first.trials == second.trials


# FO4 table lookup

HAND = Fo4([0.2, 0.3, 0.5, 0.9], [1e-3, 1e-4, 1e-6, 1e-9])


@pytest.mark.parametrize("supply, expected", [
    (0.4, 1e-5),
    (0.3, 1e-4),
    (0.7, math.sqrt(1e-6 * 1e-9)),
    (0.9, 1e-9),
    (0.15, 10 ** -2.5),
    (bench.FLOOR, 1e-2),
])
def test_fo4_delay_on_a_hand_table(supply, expected):
    delay = HAND.delay(supply)
    print(f"{supply} V: {delay:.6e} s against hand value {expected:.6e} s")
    assert delay == pytest.approx(expected, rel=1e-9)


def test_fo4_delay_between_committed_points():
    table = Fo4.read(vddmin_setup.FO4_TABLES["hd"])
    supply = 0.31
    index = max(number for number, value in enumerate(table.supplies) if value <= supply)
    low, high = table.supplies[index], table.supplies[index + 1]
    share = (supply - low) / (high - low)
    expected = table.delays[index] * (table.delays[index + 1] / table.delays[index]) ** share
    print(f"hd {supply} V between {low} and {high} V: {table.delay(supply):.6e} s against {expected:.6e} s")
    assert table.delay(supply) == pytest.approx(expected, rel=1e-9)
    assert table.delays[index + 1] < table.delay(supply) < table.delays[index]


@pytest.mark.parametrize("supply", [bench.FLOOR - 1e-6, 0.9 + 1e-6, 0.05, 1.0])
def test_fo4_delay_refuses_outside_the_table(supply):
    with pytest.raises(BenchError, match="outside the FO4 table") as refused:
        HAND.delay(supply)
    print(f"{supply} V: {refused.value}")


GOOD = {"format": "helvchar-fo4/1", "library": "sky130_fd_sc_hd", "section": "tt", "temp": 25.0,
        "generated_by": "test", "supplies_v": [0.2, 0.3, 0.5], "delays_s": [1e-3, 1e-4, 1e-6]}


def garbled(case):
    data = copy.deepcopy(GOOD)
    if case == "bad JSON":
        return json.dumps(data)[:-3]
    if case == "wrong format tag":
        data["format"] = "helvchar-fo4/2"
    elif case == "decreasing supplies":
        data["supplies_v"] = [0.2, 0.5, 0.3]
    elif case == "repeated supply":
        data["supplies_v"] = [0.2, 0.3, 0.3]
    elif case == "negative delay":
        data["delays_s"][1] = -1e-4
    elif case == "zero delay":
        data["delays_s"][1] = 0.0
    elif case == "non-finite delay":
        return json.dumps(data).replace("0.0001", "Infinity")
    elif case == "not-a-number delay":
        return json.dumps(data).replace("0.0001", "NaN")
    elif case == "unequal lengths":
        data["delays_s"].pop()
    elif case == "one point":
        data["supplies_v"], data["delays_s"] = [0.2], [1e-3]
    elif case == "no delays":
        del data["delays_s"]
    return json.dumps(data)


def test_fo4_table_reads_the_good_case(tmp_path):
    path = tmp_path / "fo4.json"
    path.write_text(json.dumps(GOOD))
    table = Fo4.read(path)
    print(f"good table: {table.supplies} V, {table.delays} s")
    assert table.supplies == GOOD["supplies_v"] and table.delays == GOOD["delays_s"]


@pytest.mark.parametrize("case", ["missing file", "bad JSON", "wrong format tag", "decreasing supplies",
                                  "repeated supply", "negative delay", "zero delay", "non-finite delay",
                                  "not-a-number delay", "unequal lengths", "one point", "no delays"])
def test_fo4_table_refuses_garbled(case, tmp_path):
    path = tmp_path / "fo4.json"
    if case != "missing file":
        path.write_text(garbled(case))
    with pytest.raises(BenchError) as refused:
        Fo4.read(path)
    print(f"{case}: {refused.value}")


# FO4 table measured again

def inverter_inputs(library, folder):
    """What `helvchar fo4` passes to measure_fo4 for the library's inverter."""
    full = f"sky130_fd_sc_{library.short}__{bench.INVERTER}"
    view = cellview.load_view(library.views / f"{full}.json")
    written = netlist.write_run_netlist(library.netlists / f"{full}.spice", full, folder / f"{full}.nom.spice")
    ports = subckt_ports(written.read_text(), full)
    return view, ports, written.resolve(), library.models / "tt.spice", 25.0, "tt"


def compare_with_committed(library, measured):
    committed = Fo4.read(library.fo4)
    for supply, delay in zip(measured.supplies, measured.delays):
        share = relative(delay, committed.delay(supply))
        print(f"{library.short} {supply} V: measured {delay:.6e} s, committed {committed.delay(supply):.6e} s, "
              f"{100 * share:.3f} % apart")
        assert share <= FO4_SHARE, f"{library.fo4} is stale at {supply} V"


@pytest.mark.slow
def test_fo4_remeasured_at_two_supplies(hd, tmp_path):
    measured = bench.measure_fo4(inverter_inputs(hd, tmp_path), tmp_path / "fo4", supplies=(0.9, 0.3))
    compare_with_committed(hd, measured)


@pytest.mark.slow
@pytest.mark.parametrize("short", ["hd", "hdll"])
def test_fo4_remeasured_down_a_ladder(short, request, tmp_path):
    library = request.getfixturevalue(short)
    supplies = (0.9, 0.6, 0.45, 0.35, 0.3)
    measured = bench.measure_fo4(inverter_inputs(library, tmp_path), tmp_path / "fo4", supplies=supplies)
    print(f"{short}: measured at {measured.supplies} V")
    assert measured.supplies == sorted(supplies)
    compare_with_committed(library, measured)


# Weakened clear of a flip-flop

def weaken_clear(source, folder, cell, factor=20):
    """Copy the netlists with every device gated by RESET_B in the cell made longer by a factor."""
    folder.mkdir(parents=True)
    for path in Path(source).iterdir():
        shutil.copy(path, folder / path.name)
    path = folder / f"{cell}.spice"
    weakened, lines = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[2] == "RESET_B":
            line = re.sub(r"\bl=(\S+)", lambda match: f"l={float(match.group(1)) * factor:g}", line)
            weakened.append(line)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return weakened


@pytest.mark.slow
def test_weak_clear_fails_in_a_clear_window(hd, tmp_path):
    supply = 0.5
    cell = "sky130_fd_sc_hd__dfrtp_4"
    weakened = weaken_clear(hd.netlists, tmp_path / "weak", cell)
    for line in weakened:
        print(f"weakened: {line}")
    assert weakened, f"no device of {cell} has RESET_B on its gate"

    # judge the intact and the weakened cell at the nominal section
    fo4 = Fo4.read(hd.fo4)
    outcomes = {}
    for name, folder in (("intact", None), ("weakened", tmp_path / "weak")):
        design = hd.design("dfrtp_4", section="tt", run_dir=tmp_path / f"{name}_netlists", netlists=folder)
        with bench.Session(tmp_path / name, name) as session:
            session.load(bench.deck(design), "bench")
            outcome = bench.Judge(session, design, fo4).run(supply)
        label = "" if outcome.window is None else design.pattern.windows[outcome.window].label
        print(f"{name} at {supply} V: passed={outcome.passed} cause={outcome.cause} window={outcome.window} "
              f"({label}) output={outcome.output}")
        outcomes[name] = (outcome, label)

    assert outcomes["intact"][0].passed
    outcome, label = outcomes["weakened"]
    assert not outcome.passed
    assert "clear asserted" in label or "clear released" in label
