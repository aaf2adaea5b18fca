# Delay deck against an independent deck, one point

import re
import time

import numpy as np
import pytest

from helvchar import models
from helvchar.characterise import cell, combinational as comb
from helvchar.corner import make_corner
from helvchar.kit import REFERENCE_CORNER, library

import plainspice
from kitcut import write_cut_views
from netlists import extracted_cell

pytestmark = pytest.mark.slow

NS = 1e-9
PF = 1e-12
FF = 1e-15
PS = 1e-12
CORNER = make_corner("tt", 1.8, 25.0)
SLEW = 0.1224745 * NS
LOAD = 0.0095206 * PF
CELL = "inv_1"

# independent deck: input rises at RISE_AT and falls at FALL_AT, each edge settling within a nanosecond
RISE_AT = 0.05 * NS
FALL_AT = 1.05 * NS
STOP = 2.05 * NS
STEP = 0.1 * PS

# Both decks resolve these edges to well under 1 ps, so 1 % is far above their numerical error, while a
# factor of 2 is 50 to 100 % off and a swapped edge at least 37 % off (rise exceeds fall by 59 to 94 % here).
DELAY_BOUND = 0.01
# Both integrate the source current over an edge between settled states, so the charge, Miller part
# included, depends only on the end states and the two time grids; a factor of 2 is 50 to 100 % off.
CHARGE_BOUND = 0.01
# slew_derate_from_library the hdll check relies on
HDLL_DERATE = 0.75

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# Kit header, read without helvchar

def kit_header(short):
    text = library(short).read_liberty_text(REFERENCE_CORNER)
    header = text[:text.index("\n    cell (")]

    def attribute(name):
        (value,) = re.findall(rf"^\s*{name}\s*:\s*([-+.\deE]+)\s*;", header, re.M)
        return float(value)

    return {"lower": attribute("slew_lower_threshold_pct_rise") / 100,
            "upper": attribute("slew_upper_threshold_pct_rise") / 100,
            "lower_fall": attribute("slew_lower_threshold_pct_fall") / 100,
            "upper_fall": attribute("slew_upper_threshold_pct_fall") / 100,
            "input": attribute("input_threshold_pct_rise") / 100,
            "output": attribute("output_threshold_pct_rise") / 100,
            "derate": attribute("slew_derate_from_library")}


def full_ramp(definition, slew):
    return slew * definition["derate"] / (definition["upper"] - definition["lower"])


# Independent netlist-mode deck

def independent_deck(short, ramp, include, cell_netlist):
    name = library(short).cell(CELL)
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", cell_netlist.read_text(), re.M | re.I).group(1).split()
    vdd = CORNER.vdd
    return f"""* {name} edge pair, netlist mode
.include "{include}"
.include "{cell_netlist}"
.option num_threads=1
.temp {CORNER.temp}
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
VIN A 0 PWL(0 0 {RISE_AT:.6e} 0 {RISE_AT + ramp:.6e} {vdd} {FALL_AT:.6e} {vdd} {FALL_AT + ramp:.6e} 0)
XDUT {" ".join(ports)} {name}
CLOAD Y 0 {LOAD:.6e}
.tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(a) v(y) i(vin)
quit
.endc
.end
"""


def run_independent(deck, folder):
    plainspice.run(folder, deck)
    if not (folder / "waves.txt").is_file():
        pytest.fail(f"{folder}/deck.sp: ngspice wrote no waves.txt")
    data = np.loadtxt(folder / "waves.txt", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def crossing(times, wave, level, rising, after):
    # first crossing of level in the given direction after a time, interpolated between samples
    side = wave >= level if rising else wave <= level
    start = int(np.searchsorted(times, after))
    found = np.flatnonzero(side[start + 1:] & ~side[start:-1])
    if not found.size:
        pytest.fail(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after:.3e} s")
    index = start + 1 + found[0]
    segment = slice(index - 1, index + 1)
    if rising:
        return float(np.interp(level, wave[segment], times[segment]))
    return float(np.interp(level, wave[segment][::-1], times[segment][::-1]))


def independent_figures(short, slew, include, folder, cell_netlist):
    definition = kit_header(short)
    ramp = full_ramp(definition, slew)
    times, a, y, current = run_independent(independent_deck(short, ramp, include, cell_netlist), folder)
    vdd = CORNER.vdd

    # check each edge settles before the next
    before_fall = times < FALL_AT
    assert abs(y[before_fall][-1]) < 1e-3 and abs(y[-1] - vdd) < 1e-3, (y[before_fall][-1], y[-1])

    # delays and 20-80 times of each output edge
    middle_in, middle_out = definition["input"] * vdd, definition["output"] * vdd
    fall_delay = crossing(times, y, middle_out, False, RISE_AT) - crossing(times, a, middle_in, True, RISE_AT)
    rise_delay = crossing(times, y, middle_out, True, FALL_AT) - crossing(times, a, middle_in, False, FALL_AT)
    fall_span = (crossing(times, y, definition["lower_fall"] * vdd, False, RISE_AT)
                 - crossing(times, y, definition["upper_fall"] * vdd, False, RISE_AT))
    rise_span = (crossing(times, y, definition["upper"] * vdd, True, FALL_AT)
                 - crossing(times, y, definition["lower"] * vdd, True, FALL_AT))

    # input charge over each half of the run
    rising = times < FALL_AT
    charge_rise = -np.trapezoid(current[rising], times[rising])
    charge_fall = np.trapezoid(current[~rising], times[~rising])

    return {"cell_rise": rise_delay, "cell_fall": fall_delay,
            "rise_transition": rise_span / definition["derate"], "fall_transition": fall_span / definition["derate"],
            "capacitance_rise": charge_rise / vdd, "capacitance_fall": charge_fall / vdd,
            "ramp": ramp, "derate": definition["derate"], "samples": times.size}


# helvchar's figures

def helvchar_figures(short, include, work, source):
    header, view = write_cut_views(short, CELL, work)
    run_dir = work / f"helvchar_{short}"
    bench = cell.bench_for(short, library(short).cell(CELL), CORNER, header, view, include, run_dir, source)
    runner = comb.Runner(bench, run_dir)
    ((pin, arc, slews, loads),) = cell.arcs_of(view)
    assert (pin, arc.related_pin, arc.sense, arc.states) == ("Y", "A", "negative_unate", [{}])

    # window from the pilot, as characterise_arc sets it
    pilot = runner.pilot(arc, arc.states[0], slews, loads, "pilot")
    model = comb.window_model(pilot, slews, loads)
    point = (SLEW, LOAD)
    window = comb._window(model, SLEW, bench.thresholds.ramp(SLEW, "rise"), LOAD)
    measured = runner.simulate(arc, arc.states[0], [point], [window], "point", charge_points={point})[point]

    return {"cell_rise": measured["delay_rise"], "cell_fall": measured["delay_fall"],
            "rise_transition": measured["transition_rise"], "fall_transition": measured["transition_fall"],
            "capacitance_rise": measured["charge_rise"] / CORNER.vdd,
            "capacitance_fall": measured["charge_fall"] / CORNER.vdd,
            "ramp": bench.thresholds.ramp(SLEW, "rise"), "derate": bench.thresholds.derate, "window": window}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("independent")


@pytest.fixture(scope="module")
def include(work):
    return models.write_include("tt", False, work / "models")


def both(short, include, work):
    # both decks simulate the cell as drawn, from the same extracted file
    source = extracted_cell(short, CELL, work / f"netlist_{short}")
    started = time.perf_counter()
    ours = helvchar_figures(short, include, work, source)
    print(f"{short} {CELL}: helvchar ramp {ours['ramp'] / PS:.3f} ps, derate {ours['derate']}, "
          f"window {ours['window'][0] / NS:.3f} ns, step {ours['window'][1] / PS:.3f} ps "
          f"({time.perf_counter() - started:.1f} s)")
    started = time.perf_counter()
    theirs = independent_figures(short, SLEW, include, work / f"independent_{short}", source)
    print(f"{short} {CELL}: independent ramp {theirs['ramp'] / PS:.3f} ps, derate {theirs['derate']}, "
          f"{theirs['samples']} samples ({time.perf_counter() - started:.1f} s)")
    return ours, theirs, source


@pytest.fixture(scope="module")
def hd(include, work):
    return both("hd", include, work)


@pytest.fixture(scope="module")
def hdll(include, work):
    return both("hdll", include, work)


def compare(short, ours, theirs, names, unit, scale, bound):
    failures = []
    for name in names:
        difference = (ours[name] - theirs[name]) / theirs[name]
        print(f"{short} {CELL} {name:16s} helvchar {ours[name] / scale:9.4f} {unit}  "
              f"independent {theirs[name] / scale:9.4f} {unit}  difference {100 * difference:+.3f} % "
              f"(bound {100 * bound:.0f} %)")
        if abs(difference) > bound:
            failures.append(name)
    return failures


def relative(a, b):
    return abs(a - b) / b


# Tests

def test_hd_delay_and_transition(hd):
    ours, theirs, _ = hd
    failures = compare("hd", ours, theirs, TABLES, "ps", PS, DELAY_BOUND)
    assert not failures, f"outside {100 * DELAY_BOUND:.0f} %: {failures}"

    # check a swapped edge falls outside the bound
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        gap = relative(ours[rise], theirs[fall])
        print(f"hd {CELL} helvchar {rise} against independent {fall}: {100 * gap:.1f} % apart")
        assert gap > DELAY_BOUND, (rise, fall, ours[rise], theirs[fall])


def test_hd_input_capacitance(hd):
    # Integrate the charge rather than take an AC admittance: a small-signal capacitance leaves out
    # the Miller charge of the switching output, which helvchar's figure holds.
    ours, theirs, _ = hd
    failures = compare("hd", ours, theirs, ("capacitance_rise", "capacitance_fall"), "fF", FF, CHARGE_BOUND)
    assert not failures, f"outside {100 * CHARGE_BOUND:.0f} %: {failures}"


def test_hdll_delay_and_derate(hdll, include, work):
    ours, theirs, source = hdll
    assert theirs["derate"] == HDLL_DERATE and ours["derate"] == HDLL_DERATE
    failures = compare("hdll", ours, theirs, TABLES, "ps", PS, DELAY_BOUND)
    assert not failures, f"outside {100 * DELAY_BOUND:.0f} %: {failures}"

    # check the derate turned over (ramp slew / derate / 0.6) falls outside the bound
    flipped = independent_figures("hdll", SLEW / HDLL_DERATE ** 2, include, work / "independent_hdll_flipped", source)
    print(f"hdll {CELL}: flipped-derate ramp {flipped['ramp'] / PS:.3f} ps")
    for name in ("cell_rise", "cell_fall"):
        gap = relative(ours[name], flipped[name])
        print(f"hdll {CELL} helvchar {name} against flipped-derate deck: {100 * gap:.1f} % apart")
        assert gap > DELAY_BOUND, (name, ours[name], flipped[name])
