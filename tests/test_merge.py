# Merged fingers against per-finger netlists

import re
import resource
import time
from dataclasses import dataclass

import numpy as np
import pytest

from helvchar import models, netlist
from helvchar.kit import library

import plainspice
from netlists import extracted_cell
from test_independent import crossing

NS = 1e-9
PS = 1e-12
FF = 1e-15
VDD = 1.8
TEMP = 25.0
STEP = 0.1 * PS
RAMP = 60 * PS
CLOCK_RAMP = 80 * PS
BOUND = 0.001
TIMING = ("delay_rise", "delay_fall", "transition_rise", "transition_fall")

NFET = netlist.PRIMITIVE_PREFIX + "nfet_01v8"
NFET_LVT = netlist.PRIMITIVE_PREFIX + "nfet_01v8_lvt"

# inv_8: input rises at 0.05 ns and falls at 1.05 ns, each edge settling within a nanosecond
INV_LOAD = 50 * FF
INV_RISE = 0.05 * NS
INV_FALL = 1.05 * NS
INV_STOP = 2.05 * NS

# dfrtp_4: the clock edge at 0.5 ns loads D=1 from an unknown power-up state, the one at 2.5 ns
# loads D=0 and the one at 4.5 ns loads D=1 again. D changes 1 ns away from every rising edge.
FLOP_LOAD = 20 * FF
CLOCK_RISES = (0.5 * NS, 2.5 * NS, 4.5 * NS)
CLOCK_FALLS = (1.5 * NS, 3.5 * NS)
DATA_FALL = 1.5 * NS
DATA_RISE = 3.5 * NS
FLOP_STOP = 5.5 * NS


# Hand-written subckts

def parsed(*lines):
    text = "\n".join([".subckt cell A B Y VGND VNB", *lines, ".ends cell"]) + "\n"
    return netlist.parse_cell(text, "cell", "test")


def number(device, key):
    return netlist.spice_value(device.name, device.line(), key, device.get(key))


def on_node(device, node, pair):
    # the area or perimeter of a merged device on one of its two channel nodes
    drain, _, source, _ = device.nodes
    assert node in (drain, source), (node, device.nodes)
    return number(device, pair[0] if node == drain else pair[1])


@pytest.mark.parametrize("second", [
    f"X2 Y A VGND VNB {NFET} w=0.42 l=0.15",
    f"X2 Y B VGND VNB {NFET} w=0.65 l=0.15",
    f"X2 Y A VGND VNB {NFET_LVT} w=0.65 l=0.15",
], ids=["width", "gate", "model"])
def test_different_fingers_stay_apart(second):
    subckt = parsed(f"X1 Y A VGND VNB {NFET} w=0.65 l=0.15", second)
    merged = netlist.merge_fingers(subckt)
    print(f"X1 and {second}: {len(merged.devices)} instances")
    assert merged.devices == subckt.devices


@pytest.mark.parametrize("reversed_first", [False, True], ids=["reversed_last", "reversed_first"])
def test_reversed_finger_merges_with_its_areas_exchanged(reversed_first):
    # Exchanged, Y holds areas 0.1 and 0.9. Left as written, it would hold 0.1 and 0.5.
    lines = [f"X1 Y A VGND VNB {NFET} w=0.65 l=0.15 ad=0.1 as=0.3 pd=1 ps=3",
             f"X2 VGND A Y VNB {NFET} w=0.65 l=0.15 ad=0.5 as=0.9 pd=5 ps=9"]
    if reversed_first:
        lines.reverse()
    (device,) = netlist.merge_fingers(parsed(*lines)).devices
    print(f"merged: {device.line()}")

    area, perimeter = netlist.MOS_AREAS
    assert sorted((device.nodes[0], device.nodes[2])) == ["VGND", "Y"]
    assert device.nodes[1] == "A" and device.nodes[3] == "VNB"
    assert on_node(device, "Y", area) == pytest.approx(0.5)
    assert on_node(device, "VGND", area) == pytest.approx(0.4)
    assert on_node(device, "Y", perimeter) == pytest.approx(5.0)
    assert on_node(device, "VGND", perimeter) == pytest.approx(4.0)
    assert number(device, "m") == 2 and number(device, "mult") == 2


def test_unequal_finger_counts_weight_the_areas():
    subckt = parsed(f"X1 Y A VGND VNB {NFET} w=0.65 l=0.15 ad=0.1 as=0.2 pd=1 ps=4 m=2 mult=2",
                    f"X2 Y A VGND VNB {NFET} w=0.65 l=0.15 ad=0.4 as=0.5 pd=4 ps=5")
    (device,) = netlist.merge_fingers(subckt).devices
    print(f"merged: {device.line()}")
    assert number(device, "m") == 3 and number(device, "mult") == 3
    assert number(device, "ad") == pytest.approx(0.2)
    assert number(device, "as") == pytest.approx(0.3)
    assert number(device, "pd") == pytest.approx(2.0)
    assert number(device, "ps") == pytest.approx(13 / 3)


def test_capacitor_is_kept():
    line = "Cw0 Y VGND 1.5e-16"
    subckt = parsed(f"X1 Y A VGND VNB {NFET} w=0.65 l=0.15",
                    f"X2 Y A VGND VNB {NFET} w=0.65 l=0.15", line)
    merged = netlist.merge_fingers(subckt)
    print(merged.text("merged"), end="")
    assert len(merged.devices) == 1
    assert merged.capacitors == subckt.capacitors
    assert line in merged.text("merged").splitlines()


# Plain decks

def pwl(level, edges):
    # a waveform from a start level through (start, target, ramp) edges
    points = [(0.0, level)]
    for start, target, ramp in edges:
        points += [(start, level), (start + ramp, target)]
        level = target
    return "PWL(" + " ".join(f"{time_:.6e} {value:g}" for time_, value in points) + ")"


def deck(name, ports, netlist_path, include, sources, load_node, load, stop, vectors):
    lines = [f"* {name}, merged against per-finger netlists",
             f'.include "{include}"',
             f'.include "{netlist_path}"',
             ".option num_threads=1",
             f".temp {TEMP:g}",
             f"VPWR VPWR 0 {VDD:g}", f"VPB VPB 0 {VDD:g}", "VGND VGND 0 0", "VNB VNB 0 0"]
    lines += [f"V{node} {node} 0 {source}" for node, source in sources.items()]
    lines += [f"XDUT {' '.join(ports)} {name}",
              f"CLOAD {load_node} 0 {load:.6e}",
              f".tran {STEP:.3e} {stop:.3e} 0 {STEP:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata waves.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    figures: dict
    text: str
    wall: float
    cpu: float


def timed_run(folder, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    plainspice.run(folder, text)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if not (folder / "waves.txt").is_file():
        pytest.fail(f"{folder}/deck.sp: ngspice wrote no waves.txt")
    return np.loadtxt(folder / "waves.txt", skiprows=1), wall, cpu


def edge(times, related, related_rising, output, rising, after):
    # 50-50 % delay and 20-80 % transition of the first output edge after a time
    delay = (crossing(times, output, VDD / 2, rising, after)
             - crossing(times, related, VDD / 2, related_rising, after))
    low = crossing(times, output, 0.2 * VDD, rising, after)
    high = crossing(times, output, 0.8 * VDD, rising, after)
    return delay, abs(high - low)


# inv_8

def inverter_run(folder, name, ports, netlist_path, include, load):
    source = pwl(0.0, [(INV_RISE, VDD, RAMP), (INV_FALL, 0.0, RAMP)])
    text = deck(name, ports, netlist_path, include, {"A": source}, "Y", load, INV_STOP,
                ["v(a)", "v(y)", "i(va)"])
    data, wall, cpu = timed_run(folder, text)
    times, a, y, current = data.T

    # check each edge settles before the next
    first = times < INV_FALL
    assert abs(y[first][-1]) < 1e-3 and abs(y[-1] - VDD) < 1e-3, (y[first][-1], y[-1])

    # delays, transitions and input charge of each edge
    figures = {}
    figures["delay_fall"], figures["transition_fall"] = edge(times, a, True, y, False, INV_RISE)
    figures["delay_rise"], figures["transition_rise"] = edge(times, a, False, y, True, INV_FALL)
    figures["charge_rise"] = -np.trapezoid(current[first], times[first])
    figures["charge_fall"] = np.trapezoid(current[~first], times[~first])
    return Run(figures, text, wall, cpu)


# dfrtp_4

def flop_run(folder, name, ports, netlist_path, include, load):
    clock = sorted([(start, VDD, CLOCK_RAMP) for start in CLOCK_RISES]
                   + [(start, 0.0, CLOCK_RAMP) for start in CLOCK_FALLS])
    sources = {"CLK": pwl(0.0, clock),
               "D": pwl(VDD, [(DATA_FALL, 0.0, RAMP), (DATA_RISE, VDD, RAMP)]),
               "RESET_B": f"{VDD:g}"}
    text = deck(name, ports, netlist_path, include, sources, "Q", load, FLOP_STOP, ["v(clk)", "v(q)"])
    data, wall, cpu = timed_run(folder, text)
    times, clk, q = data.T

    # check Q is high before the second edge, low before the third and high at the end
    settled = [float(q[np.searchsorted(times, at)]) for at in CLOCK_RISES[1:]] + [float(q[-1])]
    assert abs(settled[0] - VDD) < 1e-3 and abs(settled[1]) < 1e-3 and abs(settled[2] - VDD) < 1e-3, settled

    # clock-to-Q delays and transitions
    figures = {}
    figures["delay_fall"], figures["transition_fall"] = edge(times, clk, True, q, False, CLOCK_RISES[1])
    figures["delay_rise"], figures["transition_rise"] = edge(times, clk, True, q, True, CLOCK_RISES[2])
    return Run(figures, text, wall, cpu)


# Both forms of one cell

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("merge")


@pytest.fixture(scope="module")
def include(work):
    return models.write_include("tt", False, work / "models")


def both_forms(cell, run, load, work, include):
    name = library("hd").cell(cell)
    extracted = extracted_cell("hd", cell, work / f"netlist_{cell}")
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", extracted.read_text(), re.M | re.I).group(1).split()
    subckt = netlist.read_cell(extracted, name)
    merged_subckt = netlist.merge_fingers(subckt)
    merged = work / f"merged_{cell}" / f"{name}.spice"
    merged.parent.mkdir(parents=True, exist_ok=True)
    merged.write_text(merged_subckt.text(f"from {extracted}, fingers merged"))
    print(f"hd {cell}: ports {' '.join(ports)}; {len(subckt.devices)} instances as extracted, "
          f"{len(merged_subckt.devices)} merged")

    # Run the merged deck first, so that a cold file cache counts against it.
    runs = {"merged": run(work / f"run_merged_{cell}", name, ports, merged, include, load),
            "fingers": run(work / f"run_fingers_{cell}", name, ports, extracted, include, load)}

    # check the decks differ only in the netlist they include
    assert runs["merged"].text.replace(str(merged), str(extracted)) == runs["fingers"].text

    for form, label in (("merged", "merged    "), ("fingers", "per finger")):
        print(f"hd {cell} {label}: wall {runs[form].wall:.2f} s, cpu {runs[form].cpu:.2f} s")
    print(f"hd {cell}: merged/per finger cpu {runs['merged'].cpu / runs['fingers'].cpu:.3f}, "
          f"wall {runs['merged'].wall / runs['fingers'].wall:.3f}")
    return runs, merged, name, ports


@pytest.fixture(scope="module")
def inv_8(work, include):
    return both_forms("inv_8", inverter_run, INV_LOAD, work, include)


@pytest.fixture(scope="module")
def dfrtp_4(work, include):
    return both_forms("dfrtp_4", flop_run, FLOP_LOAD, work, include)


def compare(cell, runs, keys):
    failures = []
    for key in keys:
        unit, scale = ("fC", FF) if key.startswith("charge") else ("ps", PS)
        merged, fingers = runs["merged"].figures[key], runs["fingers"].figures[key]
        difference = (merged - fingers) / fingers
        print(f"hd {cell} {key:15s} merged {merged / scale:10.4f} {unit}  per finger {fingers / scale:10.4f} {unit}"
              f"  difference {100 * difference:+.5f} %")
        if abs(difference) > BOUND:
            failures.append(key)
    return failures


# Simulation tests


@pytest.mark.slow
def test_inv_8_merged_matches_fingers(inv_8):
    runs = inv_8[0]
    failures = compare("inv_8", runs, TIMING + ("charge_rise", "charge_fall"))
    assert not failures, f"outside {100 * BOUND:g} %: {failures}"


@pytest.mark.slow
def test_dfrtp_4_merged_matches_fingers(dfrtp_4):
    runs = dfrtp_4[0]
    failures = compare("dfrtp_4", runs, TIMING)
    assert not failures, f"outside {100 * BOUND:g} %: {failures}"


@pytest.mark.slow
def test_larger_load_falls_outside_the_bound(inv_8, work, include):
    runs, merged, name, ports = inv_8
    heavier = inverter_run(work / "run_heavier_inv_8", name, ports, merged, include, 1.05 * INV_LOAD)
    for key in ("delay_rise", "delay_fall"):
        shift = (heavier.figures[key] - runs["merged"].figures[key]) / runs["merged"].figures[key]
        print(f"hd inv_8 {key} with a 5 % larger load: {100 * shift:+.3f} % (bound {100 * BOUND:g} %)")
        assert abs(shift) > BOUND, (key, shift)
