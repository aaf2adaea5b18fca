# Flip-flop clock arc against an independent deck, one point

import re
import time

import numpy as np
import pytest

from helvchar import models
from helvchar.characterise import cell, combinational as comb, sequential as seq
from helvchar.kit import library

import plainspice
from kitcut import write_cut_views
from netlists import extracted_cell
from test_independent import CORNER, FF, NS, PS, crossing, full_ramp, kit_header, relative

pytestmark = pytest.mark.slow

CELL = "dfxtp_1"
# kit's third CLK slew and fifth load of CLK to Q (0.0531329 ns, 0.0235923 pF), where Q's rise and fall
# delays lie far enough apart for a swapped edge to show
SLEW_INDEX = 2
LOAD_INDEX = 4
KIT_POINT = (0.0531329 * NS, 23.5923 * FF)

# 2 % is about 8 ps of clock-to-Q and 2 ps of the Q fall transition, against the independent deck's
# 0.1 ps step.
BOUND = 0.02

# independent deck: clock rises at each of these, the first only to write a known 0
CLOCK_RISES = (0.1 * NS, 2.1 * NS, 4.1 * NS)
HIGH_TIME = 1.0 * NS
# data moves in the middle of the clock's low plateau, far from either clock edge
DATA_RISE_AT = 1.6 * NS
DATA_FALL_AT = 3.6 * NS
DATA_RAMP = 20 * PS
STOP = 5.6 * NS
STEP = 0.1 * PS

FIGURES = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")


def clock_pwl(ramp, vdd):
    corners = [(0.0, 0.0)]
    for rise in CLOCK_RISES:
        corners += [(rise, 0.0), (rise + ramp, vdd), (rise + HIGH_TIME, vdd), (rise + HIGH_TIME + ramp, 0.0)]
    return " ".join(f"{moment:.6e} {level:g}" for moment, level in corners)


def independent_deck(ramp, load, include, cell_netlist):
    name = library("hd").cell(CELL)
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", cell_netlist.read_text(), re.M | re.I).group(1).split()
    vdd = CORNER.vdd
    data = (f"0 0 {DATA_RISE_AT:.6e} 0 {DATA_RISE_AT + DATA_RAMP:.6e} {vdd} "
            f"{DATA_FALL_AT:.6e} {vdd} {DATA_FALL_AT + DATA_RAMP:.6e} 0")
    return f"""* {name} clock to Q, netlist mode
.include "{include}"
.include "{cell_netlist}"
.option num_threads=1
.temp {CORNER.temp}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VCLK CLK 0 PWL({clock_pwl(ramp, vdd)})
VD D 0 PWL({data})
XDUT {" ".join(ports)} {name}
CLOAD Q 0 {load:.6e}
.tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(q)
quit
.endc
.end
"""


def independent_figures(slew, load, include, folder, cell_netlist):
    definition = kit_header("hd")
    ramp = full_ramp(definition, slew)
    plainspice.run(folder, independent_deck(ramp, load, include, cell_netlist))
    if not (folder / "waves.txt").is_file():
        pytest.fail(f"{folder}/deck.sp: ngspice wrote no waves.txt")
    data = np.loadtxt(folder / "waves.txt", skiprows=1)
    times, clock, q = data[:, 0], data[:, 1], data[:, 2]
    vdd = CORNER.vdd

    # check Q holds 0, then 1, before the measured edges and ends at 0
    _, rise_at, fall_at = CLOCK_RISES
    levels = [float(np.interp(moment, times, q)) for moment in (rise_at, fall_at, STOP)]
    print(f"hd {CELL}: independent Q at {rise_at / NS:g} ns, {fall_at / NS:g} ns and the end: "
          + ", ".join(f"{level:.4f} V" for level in levels))
    assert abs(levels[0]) < 1e-3 and abs(levels[1] - vdd) < 1e-3 and abs(levels[2]) < 1e-3, levels

    # clock-to-Q and slew-threshold times of each Q edge
    middle_in, middle_out = definition["input"] * vdd, definition["output"] * vdd
    figures = {}
    for edge, start in (("rise", rise_at), ("fall", fall_at)):
        rising = edge == "rise"
        figures[f"delay_{edge}"] = (crossing(times, q, middle_out, rising, start)
                                    - crossing(times, clock, middle_in, True, start))
        lower, upper = (definition["lower"], definition["upper"]) if rising else \
            (definition["lower_fall"], definition["upper_fall"])
        span = abs(crossing(times, q, upper * vdd, rising, start) - crossing(times, q, lower * vdd, rising, start))
        figures[f"transition_{edge}"] = span / definition["derate"]
    figures.update(ramp=ramp, samples=times.size)
    return figures


def helvchar_figures(include, work, source):
    header, view = write_cut_views("hd", CELL, work)
    run_dir = work / "helvchar"
    bench = cell.bench_for("hd", library("hd").cell(CELL), CORNER, header, view, include, run_dir, source)
    storage = seq.storage_of(view)
    (arc, slews, loads), = [(arc, slews, loads) for pin, arc, slews, loads in cell.sequential_arcs_of(view, storage)
                            if pin == "Q" and arc.timing_type == "rising_edge"]
    point = (slews[SLEW_INDEX], loads[LOAD_INDEX])
    assert all(relative(value, kit) < 1e-6 for value, kit in zip(point, KIT_POINT)), point

    # data slew and window as the characterise step sets them
    runner = seq.SequentialRunner(bench, run_dir, storage, slews[0])
    pilot = runner.pilot(arc, arc.states[0], slews, loads, "pilot")
    model = comb.window_model(pilot, slews, loads, arc.edges)
    window = comb._window(model, point[0], bench.thresholds.ramp(point[0], "rise"), point[1])
    measured = runner.simulate(arc, arc.states[0], [point], [window], "point")[point]
    return {**measured, "ramp": bench.thresholds.ramp(point[0], "rise"), "window": window}, point


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    work = tmp_path_factory.mktemp("independent_flipflop")
    include = models.write_include("tt", False, work / "models")

    # both decks simulate the cell as drawn, from the same extracted file
    source = extracted_cell("hd", CELL, work / "netlist")
    started = time.perf_counter()
    ours, (slew, load) = helvchar_figures(include, work, source)
    print(f"\nhd {CELL}: kit point CLK slew {slew / NS:.7g} ns, load {load / FF:.6g} fF")
    print(f"hd {CELL}: helvchar ramp {ours['ramp'] / PS:.3f} ps, half period {ours['window'][0] / NS:.3f} ns, "
          f"step {ours['window'][1] / PS:.3f} ps ({time.perf_counter() - started:.1f} s)")
    started = time.perf_counter()
    theirs = independent_figures(slew, load, include, work / "independent", source)
    print(f"hd {CELL}: independent ramp {theirs['ramp'] / PS:.3f} ps, {theirs['samples']} samples "
          f"({time.perf_counter() - started:.1f} s)")
    return ours, theirs


# Tests

def test_clock_to_q_and_transition(both):
    ours, theirs = both
    failures = []
    for name in FIGURES:
        difference = (ours[name] - theirs[name]) / theirs[name]
        print(f"hd {CELL} Q {name:16s} helvchar {ours[name] / PS:9.4f} ps  independent {theirs[name] / PS:9.4f} ps  "
              f"difference {100 * difference:+.3f} % (bound {100 * BOUND:.0f} %)")
        if abs(difference) > BOUND:
            failures.append(name)
    assert not failures, f"outside {100 * BOUND:.0f} %: {failures}"

    # check a swapped edge falls outside the bound
    for rise, fall in (("delay_rise", "delay_fall"), ("transition_rise", "transition_fall")):
        gap = relative(ours[rise], theirs[fall])
        print(f"hd {CELL} helvchar {rise} against independent {fall}: {100 * gap:.1f} % apart")
        assert gap > BOUND, (rise, fall, ours[rise], theirs[fall])
