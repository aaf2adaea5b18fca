# Hold checks of flip-flops by a direct search

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "src"))

from liberty.parser import LibertyParser  # noqa: E402

from helvchar import models  # noqa: E402
from helvchar.kit import REFERENCE_CORNER, library  # noqa: E402

import plainspice  # noqa: E402
from kitcut import cut_to_cell  # noqa: E402
from netlists import extracted_cell  # noqa: E402
from test_independent import full_ramp, kit_header  # noqa: E402

NS = 1e-9
PS = 1e-12
FF = 1e-15

# Time the data stands at the value that the measured edge stores, before the clock starts to rise. The
# first clock pulse, the clock's low time and the bracket scale with it as well. It is several times the
# setup time and at least four times the clock-to-Q of all three flip-flops at its supply.
BASES = {1.8: 4 * NS, 0.9: 100 * NS}
# largest time step, and the bracket width at which the search stops, as shares of that time
STEP_SHARE = 1 / 10000
RESOLUTION_SHARE = 1 / 80000
# the kit's violation_delay_degrade_pct, and the rail band of the output at the end
DEGRADE = 0.10
RAIL = 0.10
# the specification's bound on points the fit never saw: 5% or 2 ps, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR = 2 * PS

FLIPFLOPS = (("hd", "dfxtp_1"), ("hd", "dfrtp_4"), ("hdll", "dfrtp_4"))
CORNERS = {"tt_025C_1v80": 1.8, "tt_025C_0v90": 0.9}
TABLES = ("rise_constraint", "fall_constraint")


class DirectError(RuntimeError):
    pass


@dataclass
class Point:
    short: str
    name: str
    corner: str
    table: str
    clock_slew: float
    data_slew: float


# Kit and written tables

def check_load(short, name):
    """Middle load of the kit's CLK to Q grid, as every timing check of the project is loaded."""
    lib = library(short)
    text = cut_to_cell(lib.read_liberty_text(REFERENCE_CORNER), lib.cell(name))
    (group,) = LibertyParser().parse_liberty(text).get_groups("cell")
    for pin in group.get_groups("pin"):
        if str(pin.args[0]).strip('"') != "Q":
            continue
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != "CLK":
                continue
            for table in timing.groups:
                if table.group_name == "cell_rise":
                    loads = [float(value) for value in table.get_array("index_2")[0]]
                    return loads[len(loads) // 2] * 1e-12
    raise DirectError(f"{lib.liberty(REFERENCE_CORNER)}: no CLK to Q cell_rise of {name}")


def written_hold(library_path, short, name):
    """{table: (clock slews, data slews, values)} of the hold_rising group of D, in seconds."""
    library_path = Path(library_path)
    if not library_path.is_file():
        raise DirectError(f"{library_path}: no such library")
    full = library(short).cell(name)
    try:
        text = cut_to_cell(library_path.read_text(), full)
    except ValueError:
        raise DirectError(f"{library_path}: no cell {full}") from None
    (group,) = LibertyParser().parse_liberty(text).get_groups("cell")
    found = {}
    for pin in group.get_groups("pin"):
        if str(pin.args[0]).strip('"') != "D":
            continue
        for timing in pin.get_groups("timing"):
            if (str(timing["related_pin"]).strip('"'), str(timing["timing_type"]).strip('"')) != \
                    ("CLK", "hold_rising"):
                continue
            for table in timing.groups:
                if table.group_name in TABLES:
                    found[table.group_name] = (
                        [float(value) * NS for value in table.get_array("index_1")[0]],
                        [float(value) * NS for value in table.get_array("index_2")[0]],
                        [[float(value) * NS for value in row] for row in table.get_array("values")])
    if sorted(found) != sorted(TABLES):
        raise DirectError(f"{library_path}: hold_rising of {full} D has tables {sorted(found)}")
    return found


def written_value(library_path, point: Point):
    clock_slews, data_slews, values = written_hold(library_path, point.short, point.name)[point.table]
    for axis, slew in ((clock_slews, point.clock_slew), (data_slews, point.data_slew)):
        if not any(abs(value - slew) < 1e-15 for value in axis):
            raise DirectError(f"{library_path}: {point.table} has no slew {slew / NS:g} ns ({axis})")
    i = min(range(len(clock_slews)), key=lambda k: abs(clock_slews[k] - point.clock_slew))
    j = min(range(len(data_slews)), key=lambda k: abs(data_slews[k] - point.data_slew))
    return values[i][j]


# Direct bench

@dataclass
class Bench:
    """Times of one hold search; x is the time from the clock's 50% crossing to the data's."""
    vdd: float
    base: float
    clock_ramp: float
    data_ramp: float
    stored: int

    @property
    def first_rise(self):
        return self.clock_ramp + self.base / 4

    @property
    def first_fall(self):
        return self.first_rise + self.clock_ramp + self.base / 2

    @property
    def data_move(self):
        return self.first_fall + self.clock_ramp / 2 + self.data_ramp / 2 + self.base / 2

    @property
    def edge(self):
        # The data has stood at the stored value for base and one ramp when the clock starts to rise, so
        # that it can move back a quarter of base before that at the failing end.
        return self.data_move + self.data_ramp / 2 + self.base + self.data_ramp + self.clock_ramp / 2

    @property
    def pass_end(self):
        return self.clock_ramp / 2 + self.data_ramp / 2 + self.base / 2

    @property
    def fail_end(self):
        return -(self.clock_ramp / 2 + self.data_ramp / 2 + self.base / 4)

    @property
    def stop(self):
        return self.edge + self.pass_end + self.data_ramp / 2 + self.base / 4

    @property
    def step(self):
        return self.base * STEP_SHARE

    def clock(self):
        vdd, ramp = self.vdd, self.clock_ramp
        return [(0, 0), (self.first_rise - ramp / 2, 0), (self.first_rise + ramp / 2, vdd),
                (self.first_fall - ramp / 2, vdd), (self.first_fall + ramp / 2, 0), (self.edge - ramp / 2, 0),
                (self.edge + ramp / 2, vdd)]

    def data(self, x):
        vdd, ramp = self.vdd, self.data_ramp
        old, new = (1 - self.stored) * vdd, self.stored * vdd
        back = self.edge + x
        return [(0, old), (self.data_move - ramp / 2, old), (self.data_move + ramp / 2, new),
                (back - ramp / 2, new), (back + ramp / 2, old)]


def deck(bench: Bench, x, short, name, include, netlist, load, step):
    full = library(short).cell(name)
    found = re.search(rf"^\.subckt\s+{full}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not found:
        raise DirectError(f"{netlist}: no subcircuit {full}")
    ports = found.group(1).split()
    vdd = bench.vdd
    clear = f"VRESET_B RESET_B 0 {vdd}\n" if "RESET_B" in ports else ""

    def pwl(corners):
        return " ".join(f"{moment:.9e} {level:g}" for moment, level in corners)

    return f"""* {full} hold of D against CLK, direct search
.include "{include}"
.include "{netlist}"
.option num_threads=1
.temp 25
VPWR VPWR 0 {vdd}
VPB VPB 0 {vdd}
VGND VGND 0 0
VNB VNB 0 0
{clear}VCLK CLK 0 PWL({pwl(bench.clock())})
VD D 0 PWL({pwl(bench.data(x))})
XDUT {" ".join(ports)} {full}
CLOAD Q 0 {load:.6e}
.tran {step:.4e} {bench.stop:.9e} 0 {step:.4e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(q)
quit
.endc
.end
"""


def judge(times, q, bench: Bench, reference=None):
    """Clock-to-Q of the stored value, and whether the edge stored it within the degrade of a reference.

    The delay runs to the output's last 50% crossing toward the stored value after the edge. Without a
    reference, the second value says only whether the output ended within 10% of the supply of its rail.
    """
    vdd, stored = bench.vdd, bench.stored
    if times.size < 2 or times.shape != q.shape or not np.all(np.isfinite(q)):
        raise DirectError("no waveform to judge")
    after = times >= bench.edge
    moment, level = times[after], q[after]
    if moment.size < 2:
        raise DirectError("the waveform ends before the measured edge")

    # the first clock pulse must have stored the other value
    before = float(np.interp(bench.edge, times, q))
    if abs(before - (1 - stored) * vdd) > RAIL * vdd:
        raise DirectError(f"the output sits at {before:.3f} V before the measured edge")
    middle = vdd / 2
    toward = level >= middle if stored else level <= middle
    entered = np.flatnonzero(toward[1:] & ~toward[:-1])
    delay = None
    if entered.size:
        k = entered[-1]
        a, b = level[k], level[k + 1]
        delay = moment[k] + (middle - a) / (b - a) * (moment[k + 1] - moment[k]) - bench.edge
    final = level[-1]
    settled = bool(final >= (1 - RAIL) * vdd if stored else final <= RAIL * vdd)
    if reference is None:
        return delay, settled
    return delay, bool(settled and delay is not None and delay <= (1 + DEGRADE) * reference)


def simulate(bench: Bench, x, short, name, include, netlist, load, folder):
    """Times and Q of one transient that ran to its end.

    Where ngspice aborts with a time step too small at a source corner, the run is made once more with a
    largest step 10% shorter. Such aborts came where the steps met a corner within a rounding error.
    """
    for step in (bench.step, 0.9 * bench.step):
        output = plainspice.run(folder, deck(bench, x, short, name, include, netlist, load, step))
        waves = Path(folder) / "waves.txt"
        if not waves.is_file():
            raise DirectError(f"{folder}/deck.sp: ngspice wrote no waves.txt")
        data = np.loadtxt(waves, skiprows=1, ndmin=2)
        waves.unlink()
        if "Timestep too small" not in output and data[-1, 0] >= bench.stop - step:
            return data[:, 0], data[:, 1]
        print(f"{folder}/deck.sp: ngspice stopped at {data[-1, 0]:.9e} s of {bench.stop:.9e} s with a largest step "
              f"of {step:.4e} s")
    raise DirectError(f"{folder}/deck.sp: ngspice stopped before the end of the transient with both steps")


def make_bench(point: Point):
    vdd = CORNERS[point.corner]
    definition = kit_header(point.short)
    # the edge of a rise_constraint stores 0, and the data rises back after it
    stored = 0 if point.table == "rise_constraint" else 1
    return Bench(vdd, BASES[vdd], full_ramp(definition, point.clock_slew), full_ramp(definition, point.data_slew),
                 stored)


def search(point: Point, include, netlist, folder, log=print):
    """Hold limit of one point by plain halving, its reference clock-to-Q and the number of transients."""
    bench = make_bench(point)
    load = check_load(point.short, point.name)
    folder = Path(folder)

    def run(x, reference=None):
        times, q = simulate(bench, x, point.short, point.name, include, netlist, load, folder)
        return judge(times, q, bench, reference)

    reference, settled = run(bench.pass_end)
    if reference is None or not settled or reference <= 0:
        raise DirectError(f"{folder}: the generous end {bench.pass_end / PS:.1f} ps does not store {bench.stored}")
    # the data moves back at the generous end at least twice clock-to-Q after the edge
    if reference > bench.base / 4:
        raise DirectError(f"{folder}: clock-to-Q {reference / PS:.1f} ps is not small against {bench.base / PS:g} ps")
    if run(bench.fail_end, reference)[1]:
        raise DirectError(f"{folder}: the failing end {bench.fail_end / PS:.1f} ps passes")
    low, high, runs = bench.fail_end, bench.pass_end, 2
    while high - low > bench.base * RESOLUTION_SHARE:
        middle = (low + high) / 2
        if run(middle, reference)[1]:
            high = middle
        else:
            low = middle
        runs += 1
    log(f"{point.short} {point.name} {point.corner} hold {point.table} at CLK {point.clock_slew / NS:g} ns and D "
        f"{point.data_slew / NS:g} ns, load {load / FF:.2f} fF: limit {high / PS:.2f} ps, clock-to-Q "
        f"{reference / PS:.2f} ps, {runs} transients")
    return high, reference, runs


def bound(direct):
    return max(BOUND_SHARE * abs(direct), BOUND_FLOOR)


# Every hold point of a build

def _compare(args):
    point, library_path, include, netlist, folder = args
    started = time.perf_counter()
    try:
        direct, reference, runs = search(point, include, netlist, folder, log=lambda text: None)
        table = written_value(library_path, point)
    except DirectError as error:
        return point, error, time.perf_counter() - started
    return point, (table, direct, reference, runs), time.perf_counter() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description="every hold point of the flip-flops against a direct search")
    parser.add_argument("libraries", help="folder that holds the merged libraries (lib/ or a build's)")
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)
    work = Path(args.work)
    include = models.write_include("tt", False, work / "models")
    netlists = {(short, name): extracted_cell(short, name, work / f"netlist_{short}_{name}")
                for short, name in FLIPFLOPS}
    tasks = []
    for short, name in FLIPFLOPS:
        for corner in args.corners:
            path = Path(args.libraries) / f"sky130_fd_sc_{short}__{corner}.lib"
            if not path.is_file():
                path = Path(args.libraries) / short / corner / f"sky130_fd_sc_{short}__{corner}.lib"
            for table, (clock_slews, data_slews, _) in written_hold(path, short, name).items():
                for clock_slew in clock_slews:
                    for data_slew in data_slews:
                        point = Point(short, name, corner, table, clock_slew, data_slew)
                        folder = work / f"{short}_{name}_{corner}_{table}_{clock_slew / NS:g}_{data_slew / NS:g}"
                        tasks.append((point, path, include, netlists[(short, name)], folder))
    print(f"directhold: {len(tasks)} points on {args.jobs} workers")
    misses = 0
    with ProcessPoolExecutor(args.jobs) as pool:
        for point, found, seconds in pool.map(_compare, tasks):
            name = (f"{point.short} {point.name} {point.corner} {point.table} CLK {point.clock_slew / NS:g} D "
                    f"{point.data_slew / NS:g}")
            if isinstance(found, DirectError):
                misses += 1
                print(f"{name}: FAILED: {found}", flush=True)
                continue
            table, direct, reference, runs = found
            error = table - direct
            missed = abs(error) > bound(direct)
            misses += missed
            print(f"{name}: table {table / PS:9.2f} ps, direct {direct / PS:9.2f} ps, error {error / PS:+7.2f} ps "
                  f"({100 * error / abs(direct):+.1f}%), bound {bound(direct) / PS:.2f} ps{'  MISS' if missed else ''} "
                  f"(clock-to-Q {reference / PS:.1f} ps, {runs} runs, {seconds:.0f} s)", flush=True)
    print(f"directhold: {misses} of {len(tasks)} points outside the bound or not searched")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
