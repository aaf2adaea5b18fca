# One cell at one corner

import json
import sys
import time
from functools import partial
from pathlib import Path

from .. import netlist
from ..cellview import CONSTRAINT_TYPES, load_header, load_view
from ..corner import Corner
from ..kit import library
from . import combinational as comb
from . import constraint, grid, pool
from . import sequential as seq

NS = 1e-9
PF = 1e-12


def bench_for(library_short, cell, corner: Corner, header, view, models, run_dir, source):
    """The bench of one cell; source is its netlist as the netlist step keeps it, run with merged fingers."""
    if not cell.startswith(library(library_short).name + "__"):
        raise comb.CharacteriseError(f"{cell} is not a cell of {library(library_short).name}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist_path = netlist.write_run_netlist(source, cell, run_dir / f"{cell}.spice")
    ports = comb.subckt_ports(netlist_path.read_text(), cell)
    thresholds = comb.Thresholds.from_header({**header["thresholds"],
                                              "slew_derate_from_library": header["slew_derate_from_library"]})
    supplies = comb.supply_levels(view["pg_pins"], corner.vdd)
    return comb.Bench(cell, ports, supplies, Path(models).resolve(), netlist_path.resolve(), corner.name,
                      corner.vdd, corner.temp, thresholds)


def arcs_of(view):
    """(output pin, arc, kit slews, kit loads) for every derived arc of the cell."""
    found = []
    for pin in view["pins"]:
        if pin["direction"] != "output" or not pin.get("arcs"):
            continue
        for arc in pin["arcs"]:
            states = [dict(state) for state in arc["side_states"]]
            found.append((pin["name"], comb.Arc(pin["name"], arc["related_pin"], arc["timing_sense"], states),
                          [value * NS for value in arc["index_1"]], [value * PF for value in arc["index_2"]]))
    return found


def _label(pin, arc):
    if arc.timing_type != "combinational":
        level = "" if arc.when is None else "_" + arc.when.replace("!", "not_")
        return f"{arc.related_pin}_{pin}_{arc.timing_type}{level}"
    return f"{arc.related_pin}_{pin}_{arc.sense.split('_')[0]}"


def sequential(view):
    return bool(view.get("ff") or view.get("latch"))


def _kit_grid(view, pin, related_pin, timing_type):
    """Index values of the kit's delay tables of one flip-flop arc; every group of the arc must agree."""
    grids = set()
    for entry in view["pins"]:
        if entry["name"] != pin:
            continue
        for timing in entry["timing"]:
            if timing["related_pin"] == related_pin and timing["timing_type"] == timing_type:
                for table in timing["tables"].values():
                    grids.add((tuple(table["index_1"]), tuple(table["index_2"])))
    if len(grids) != 1:
        raise comb.CharacteriseError(f"{view['name']}: the kit gives {len(grids)} grids for {timing_type} "
                                     f"{related_pin} to {pin}")
    slews, loads = grids.pop()
    return [value * NS for value in slews], [value * PF for value in loads]


def sequential_arcs_of(view, storage):
    found = []
    for pin in sorted(storage.outputs):
        for arc in seq.delay_arcs(storage, pin):
            slews, loads = _kit_grid(view, pin, arc.related_pin, arc.timing_type)
            found.append((pin, arc, slews, loads))
    return found


def constraint_checks(view):
    """Each constraint table of the kit's view, with its index values and degrade criterion."""
    checks = []
    for pin in view["pins"]:
        for timing in pin["timing"]:
            if timing["timing_type"] not in CONSTRAINT_TYPES:
                continue
            if timing["when"] is not None:
                raise comb.Refused(f"{view['name']}: conditional {timing['timing_type']} on {pin['name']} "
                                   "is not built")
            degrade = timing["violation_delay_degrade_pct"]
            if degrade is None or degrade <= 0:
                raise comb.CharacteriseError(f"{view['name']}: {timing['timing_type']} on {pin['name']} gives no "
                                             "violation_delay_degrade_pct")
            for name, table in sorted(timing["tables"].items()):
                related = [value * NS for value in table["index_1"]]
                constrained = None if table["index_2"] is None else [value * NS for value in table["index_2"]]
                checks.append((constraint.Check(timing["timing_type"], pin["name"], timing["related_pin"], name,
                                                related, constrained), degrade))
    return checks


def refuse_unbuilt(view):
    """Refuse a cell of a kind whose arcs are not built, before anything is simulated."""
    three_state = [pin["name"] for pin in view["pins"] if pin.get("three_state")]
    if three_state:
        raise comb.Refused(f"{view['name']}: three-state output {', '.join(three_state)}; enable and disable "
                           "arcs and the disabled output's capacitance are not built")


def _bench(view_dir, netlist_dir, library_short, cell, corner, models, run_dir):
    view_dir = Path(view_dir)
    header = load_header(view_dir / "header.json")
    view = load_view(view_dir / f"{cell}.json")
    refuse_unbuilt(view)
    source = Path(netlist_dir) / f"{cell}.spice"
    return view, bench_for(library_short, cell, corner, header, view, models, run_dir, source)


def reach(view_dir, netlist_dir, library_short, cell, corner: Corner, models, run_dir):
    """Largest output transition of the cell at its largest kit slew and load, for the corner's slew axis."""
    started = time.time()
    view, bench = _bench(view_dir, netlist_dir, library_short, cell, corner, models, run_dir)

    if sequential(view):
        storage = seq.storage_of(view)
        found = sequential_arcs_of(view, storage)
        make_runner = partial(seq.SequentialRunner, storage=storage, data_slew=found[0][2][0])
    else:
        found = arcs_of(view)
        make_runner = comb.Runner

    # one task and one run folder an arc
    def arc_reach(pin, arc, slews, loads):
        arc_started = time.time()
        label = _label(pin, arc)
        runner = make_runner(bench, Path(run_dir) / label)
        runner.check_states(arc, label)
        largest = 0.0
        for index, state in enumerate(arc.states):
            pilot = runner.pilot(arc, state, slews, loads, f"{label}_s{index}")
            largest = max(largest, comb.transition_ceiling(pilot, slews, loads, arc.edges))
        return {"transition_s": largest, "runs": runner.runs, "seconds": time.time() - arc_started}

    arcs = pool.run_all([partial(arc_reach, *item) for item in found])
    return {"cell": cell, "corner": corner.name,
            "transition_s": max([arc["transition_s"] for arc in arcs], default=0.0),
            "runs": sum(arc["runs"] for arc in arcs),
            "seconds": round(sum(arc["seconds"] for arc in arcs), 1),
            "wall_s": round(time.time() - started, 1)}


def characterise(view_dir, netlist_dir, library_short, cell, corner: Corner, models, run_dir, ceiling_s):
    """Every arc of the cell on its refined grid, and its input capacitances."""
    started = time.time()
    view, bench = _bench(view_dir, netlist_dir, library_short, cell, corner, models, run_dir)
    if sequential(view):
        return characterise_sequential(view, bench, library_short, corner, run_dir, ceiling_s, started)

    arc_task = partial(_arc_tables, bench, run_dir, ceiling_s, comb.Runner)
    arcs = pool.run_all([partial(arc_task, *found) for found in arcs_of(view)])

    capacitance = input_capacitance([(result.arc.related_pin, result.probe) for result, _ in arcs], corner.vdd)
    return {
        "cell": cell, "library": library_short, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "ceiling_s": ceiling_s,
        "runs": sum(cost["runs"] for _, cost in arcs),
        "seconds": round(sum(cost["seconds"] for _, cost in arcs), 1),
        "wall_s": round(time.time() - started, 1), "capacitance_f": capacitance,
        "arcs": [{**_arc_record(result), **cost} for result, cost in arcs],
    }


def progress(bench, what, grid_text, runs, seconds, transients=None):
    """One line as an arc or a check finishes, so that a long cell shows how far it has come."""
    counted = f"{runs} ngspice run{'' if runs == 1 else 's'}"
    if transients is not None:
        counted += f", {transients} transients"
    print(f"helvchar: {bench.cell} at {bench.corner}: {what} done on {grid_text}, {counted}, {seconds:.1f} s",
          file=sys.stderr, flush=True)


def _arc_tables(bench, run_dir, ceiling_s, make_runner, pin, arc, kit_slews, kit_loads):
    """One arc on its refined grid, in its own run folder, as one task."""
    started = time.time()
    label = _label(pin, arc)
    runner = make_runner(bench, Path(run_dir) / label)
    slews = grid.extend_axis(kit_slews, ceiling_s)
    probe = (kit_slews[len(kit_slews) // 2], kit_loads[len(kit_loads) // 2])
    result = comb.characterise_arc(runner, arc, slews, kit_loads, label, probe)
    seconds = round(time.time() - started, 1)
    shape = f"{len(result.slews)} x {len(result.loads)}" + ("" if result.converged else " (not converged)")
    progress(bench, f"{arc.related_pin} to {pin} {arc.timing_type}" + (f" when {arc.when}" if arc.when else ""),
             shape, runner.runs, seconds)
    return result, {"runs": runner.runs, "seconds": seconds}


def input_capacitance(probes, vdd):
    """Charge over swing of each input, in the side state that draws most, each edge apart.

    probes: (related pin, {side state index: measured values}) for every arc.
    """
    charges = {}
    for pin, states in probes:
        for values in states.values():
            rise, fall = charges.get(pin, (0.0, 0.0))
            charges[pin] = (max(rise, values["charge_rise"]), max(fall, values["charge_fall"]))
    return {pin: {"rise": rise / vdd, "fall": fall / vdd} for pin, (rise, fall) in charges.items()}


def _arc_record(result: comb.ArcResult):
    miss = result.worst
    return {
        "pin": result.arc.pin, "related_pin": result.arc.related_pin, "timing_sense": result.arc.sense,
        "timing_type": result.arc.timing_type, "when": result.arc.when,
        "side_states": result.arc.states, "converged": result.converged, "rounds": result.rounds,
        "index_1_s": result.slews, "index_2_f": result.loads, "tables": result.tables,
        "worst": None if miss is None else {"table": miss.table, "slew_s": miss.x, "load_f": miss.y,
                                            "simulated_s": miss.simulated, "interpolated_s": miss.interpolated,
                                            "relative": miss.relative},
        "checks": [[m.table, m.x, m.y, m.simulated, m.interpolated] for m in result.checks],
    }


def save(record, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def _settle(results, pin, slew, load):
    """Latest settling time (delay plus transition) of the arcs from pin, at one slew and load."""
    latest = 0.0
    for result in results:
        if result.arc.related_pin != pin:
            continue
        x = min(max(slew, result.slews[0]), result.slews[-1])
        y = min(max(load, result.loads[0]), result.loads[-1])
        for edge in result.arc.edges:
            delay, transition = comb.EDGE_TABLES[edge]
            latest = max(latest, grid.bilinear(result.slews, result.loads, result.tables[delay], x, y)
                         + grid.bilinear(result.slews, result.loads, result.tables[transition], x, y))
    if latest <= 0:
        raise comb.CharacteriseError(f"no settled delay arc from {pin}")
    return latest


def characterise_sequential(view, bench, library_short, corner, run_dir, ceiling_s, started):
    """Delay arcs first; their tables then set the windows of the timing checks and the input charge."""
    storage = seq.storage_of(view)
    found = sequential_arcs_of(view, storage)
    data_slew = found[0][2][0]

    make_runner = partial(seq.SequentialRunner, storage=storage, data_slew=data_slew)
    arc_task = partial(_arc_tables, bench, run_dir, ceiling_s, make_runner)
    arcs = pool.run_all([partial(arc_task, *item) for item in found])
    record = {
        "cell": bench.cell, "library": library_short, "corner": corner.name, "vdd": corner.vdd,
        "temp": corner.temp, "extrapolated": corner.extrapolated, "ceiling_s": ceiling_s,
        "arcs": [{**_arc_record(result), **cost} for result, cost in arcs],
        "constraints": [], "capacitance_f": {},
    }
    costs = [cost for _, cost in arcs]

    # timing checks need settled delay arcs to size their windows
    results = [result for result, _ in arcs]
    if all(result.converged for result in results):
        output = sorted(storage.outputs)[0]
        kit_loads = found[0][3]
        load = kit_loads[len(kit_loads) // 2]
        probe_slew = found[0][2][len(found[0][2]) // 2]

        def settle(pin, slew):
            return _settle(results, pin, slew, load)

        def check_task(check, degrade):
            check_started = time.time()
            label = f"{check.timing_type}_{check.pin}_{check.table}"
            table, resolution, transients = constraint.run_check(bench, check, storage, output, load, data_slew,
                                                                 settle, Path(run_dir) / label, label,
                                                                 degrade=degrade)
            entry = {"pin": check.pin, "related_pin": check.related_pin, "timing_type": check.timing_type,
                     "table": check.table, "index_1_s": check.related_slews,
                     "index_2_s": check.constrained_slews, "values_s": table, "degrade_pct": degrade,
                     "resolution_s": resolution, "load_f": load, "transients": transients}
            seconds = round(time.time() - check_started, 1)
            shape = f"{len(check.related_slews)}" + (f" x {len(check.constrained_slews)}"
                                                     if check.constrained_slews else "")
            progress(bench, f"{check.timing_type} {check.pin} {check.table}", shape, 1, seconds, transients)
            return entry, {"runs": 1, "seconds": seconds}

        def charge_task():
            charge_started = time.time()
            half = 1.2 * bench.thresholds.ramp(probe_slew, "rise") + 3 * settle(storage.clock, probe_slew)
            values = seq.capacitance(bench, storage, Path(run_dir) / "capacitance", probe_slew, load, half)
            seconds = round(time.time() - charge_started, 1)
            progress(bench, "input capacitance", f"{len(storage.inputs())} pins", 1, seconds)
            return values, {"runs": 1, "seconds": seconds}

        checks = constraint_checks(view)
        done = pool.run_all([partial(check_task, *item) for item in checks] + [charge_task])
        record["constraints"] = _constraint_groups([entry for entry, _ in done[:-1]])
        record["capacitance_f"] = done[-1][0]
        costs += [cost for _, cost in done]

    record.update(runs=sum(cost["runs"] for cost in costs), seconds=round(sum(cost["seconds"] for cost in costs), 1),
                  wall_s=round(time.time() - started, 1))
    return record


def _constraint_groups(entries):
    """One record entry a timing group, holding its rise and fall tables."""
    groups = {}
    for entry in entries:
        key = (entry["pin"], entry["related_pin"], entry["timing_type"])
        group = groups.setdefault(key, {
            "pin": entry["pin"], "related_pin": entry["related_pin"], "timing_type": entry["timing_type"],
            "index_1_s": entry["index_1_s"], "index_2_s": entry["index_2_s"], "degrade_pct": entry["degrade_pct"],
            "load_f": entry["load_f"], "tables": {}, "resolution_s": {}, "transients": {}})
        if group["index_1_s"] != entry["index_1_s"] or group["index_2_s"] != entry["index_2_s"]:
            raise comb.CharacteriseError(f"{key}: the rise and fall tables of one group have different grids")
        group["tables"][entry["table"]] = entry["values_s"]
        group["resolution_s"][entry["table"]] = entry["resolution_s"]
        group["transients"][entry["table"]] = entry["transients"]
    return list(groups.values())
