# Flip-flop clock-to-Q under two model libraries

import time

import pytest
from liberty.parser import LibertyParser

from helvchar import kit, models
from helvchar.characterise import cell, combinational as comb, sequential as seq
from helvchar.corner import make_corner
from helvchar.kit import REFERENCE_CORNER, library

from kitcut import cut_to_cell, write_cut_views
from netlists import extracted_cell

pytestmark = pytest.mark.slow

NS = 1e-9
PF = 1e-12
FF = 1e-15
SHORT = "hdll"
CELL = "dfrtp_4"
CORNER = make_corner("tt", 1.8, 25.0)
# kit's third CLK slew and its third and fifth loads of CLK to Q
SLEW_INDEX = 2
LOAD_INDICES = (2, 4)
OLDER_SECTION = "tt"
TABLES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall"}


def older_library():
    return kit.pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice"


# Kit tables, read with liberty-parser

def kit_tables():
    lib = library(SHORT)
    text = cut_to_cell(lib.read_liberty_text(REFERENCE_CORNER), lib.cell(CELL))
    (group,) = LibertyParser().parse_liberty(text).get_groups("cell")
    tables = {}
    for pin in group.get_groups("pin"):
        if str(pin.args[0]).strip('"') != "Q":
            continue
        for timing in pin.get_groups("timing"):
            if (str(timing["related_pin"]).strip('"'), str(timing["timing_type"]).strip('"')) != \
                    ("CLK", "rising_edge"):
                continue
            for table in timing.groups:
                if table.group_name in TABLES:
                    tables[table.group_name] = ([float(value) for value in table.get_array("index_1")[0]],
                                                [float(value) for value in table.get_array("index_2")[0]],
                                                [[float(value) for value in row] for row in table.get_array("values")])
    if sorted(tables) != sorted(TABLES):
        pytest.fail(f"{lib.liberty(REFERENCE_CORNER)}: CLK to Q of {CELL} gives tables {sorted(tables)}")
    return tables


# helvchar's clock-to-Q

def clock_to_q(bench, view, run_dir):
    storage = seq.storage_of(view)
    (arc, slews, loads), = [(arc, slews, loads) for pin, arc, slews, loads in cell.sequential_arcs_of(view, storage)
                            if pin == "Q" and arc.timing_type == "rising_edge"]
    points = [(slews[SLEW_INDEX], loads[index]) for index in LOAD_INDICES]

    # data slew, pilot and windows as characterise_sequential and characterise_arc set them
    runner = seq.SequentialRunner(bench, run_dir, storage, slews[0])
    pilot = runner.pilot(arc, arc.states[0], slews, loads, "pilot")
    model = comb.window_model(pilot, slews, loads, arc.edges)
    ramp = bench.thresholds.ramp
    setup = comb._window(model, slews[0], ramp(slews[0], "rise"), loads[-1])[0]
    windows = [(*comb._window(model, slew, ramp(slew, "rise"), load), setup) for slew, load in points]
    measured = runner.simulate(arc, arc.states[0], points, windows, "point")
    return points, windows, measured, runner.runs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert CORNER.name == REFERENCE_CORNER, CORNER.name
    work = tmp_path_factory.mktemp("model_release")
    header, view = write_cut_views(SHORT, CELL, work)
    source = extracted_cell(SHORT, CELL, work / "netlist")
    print(f"\n{SHORT} {CELL}: extracted netlist {source}")
    print(f"each run starts from the kit's initialisation {kit.spinit()}")

    # model files: helvchar's include of the combined library, and section tt of the older one
    combined = models.write_include(CORNER.process, False, work / "combined")
    older = work / "older" / "models.spice"
    older.parent.mkdir(parents=True)
    older.write_text(f'.lib "{older_library()}" {OLDER_SECTION}\n')

    results = {}
    for label, include in (("combined", combined), ("older", older)):
        run_dir = work / label
        bench = cell.bench_for(SHORT, library(SHORT).cell(CELL), CORNER, header, view, include, run_dir, source)
        print(f"{label}: models {bench.models}, netlist {bench.netlist}")

        started = time.perf_counter()
        points, windows, measured, count = clock_to_q(bench, view, run_dir)
        seconds = time.perf_counter() - started
        for point, (half, step, setup) in zip(points, windows):
            print(f"{label}: CLK slew {point[0] / NS:.7g} ns, load {point[1] / FF:.6g} fF, half period "
                  f"{half / NS:.4f} ns, step {step * 1e12:.3f} ps, set-up half {setup / NS:.4f} ns")
        print(f"{label}: {count} ngspice runs in {seconds:.1f} s")
        results[label] = dict(points=points, measured=measured)
    return results


# Tests

def test_older_models_follow_the_kit_fall(runs):
    tables = kit_tables()

    # check both runs sat on the kit's grid
    for label, result in runs.items():
        for name, (slews, loads, _) in tables.items():
            grid = [slews[SLEW_INDEX] * NS] + [loads[index] * PF for index in LOAD_INDICES]
            ours = [result["points"][0][0]] + [point[1] for point in result["points"]]
            print(f"{label} points against the kit's {name} grid: "
                  + ", ".join(f"{a:.7g} and {b:.7g}" for a, b in zip(ours, grid)))
            assert all(abs(a - b) <= 1e-6 * abs(b) for a, b in zip(ours, grid)), (label, name, ours, grid)

    # ratios to the kit's table at each load
    ratios = {}
    for index, load_index in enumerate(LOAD_INDICES):
        for name, key in TABLES.items():
            slews, loads, values = tables[name]
            kit_value = values[SLEW_INDEX][load_index] * NS
            for label, result in runs.items():
                point = result["points"][index]
                simulated = result["measured"][point][key]
                ratios[(label, name, load_index)] = simulated / kit_value
                print(f"{SHORT} {CELL} {name:9s} slew {slews[SLEW_INDEX]:.7g} ns load {loads[load_index]:.7g} pF "
                      f"{label:8s} {simulated / NS:.5f} ns  kit {kit_value / NS:.5f} ns  "
                      f"ratio {simulated / kit_value:.4f}")

    # older models' cell_fall lies nearer the kit than the combined models'
    failures = []
    for load_index in LOAD_INDICES:
        older, combined = ratios[("older", "cell_fall", load_index)], ratios[("combined", "cell_fall", load_index)]
        nearer = abs(older - 1) < abs(combined - 1)
        print(f"cell_fall at index_2[{load_index}]: older {older:.4f} against combined {combined:.4f}, "
              f"older {'nearer' if nearer else 'not nearer'} to 1")
        if not nearer:
            failures.append((load_index, older, combined))
    assert not failures, f"older models' cell_fall not nearer the kit at (load index, older, combined) {failures}"
