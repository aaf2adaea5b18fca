# One cell at one corner

import json
import time
from functools import partial
from pathlib import Path

from .. import netlist
from ..cellview import load_header, load_view
from ..corner import Corner
from ..kit import library
from . import combinational as comb
from . import grid, pool

NS = 1e-9
PF = 1e-12


def bench_for(library_short, cell, corner: Corner, header, view, models, run_dir):
    lib = library(library_short)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist_path = netlist.write_cell_netlist(lib, cell, run_dir / f"{cell}.spice")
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
    return f"{arc.related_pin}_{pin}_{arc.sense.split('_')[0]}"


def _bench(view_dir, library_short, cell, corner, models, run_dir):
    view_dir = Path(view_dir)
    header = load_header(view_dir / "header.json")
    view = load_view(view_dir / f"{cell}.json")
    return view, bench_for(library_short, cell, corner, header, view, models, run_dir)


def reach(view_dir, library_short, cell, corner: Corner, models, run_dir):
    """Largest output transition of the cell at its largest kit slew and load, for the corner's slew axis."""
    started = time.time()
    view, bench = _bench(view_dir, library_short, cell, corner, models, run_dir)

    # one task and one run folder an arc
    def arc_reach(pin, arc, slews, loads):
        arc_started = time.time()
        label = _label(pin, arc)
        runner = comb.Runner(bench, Path(run_dir) / label)
        runner.check_states(arc, label)
        largest = 0.0
        for index, state in enumerate(arc.states):
            pilot = runner.pilot(arc, state, slews, loads, f"{label}_s{index}")
            largest = max(largest, comb.transition_ceiling(pilot, slews, loads))
        return {"transition_s": largest, "runs": runner.runs, "seconds": time.time() - arc_started}

    arcs = pool.run_all([partial(arc_reach, *found) for found in arcs_of(view)])
    return {"cell": cell, "corner": corner.name,
            "transition_s": max([arc["transition_s"] for arc in arcs], default=0.0),
            "runs": sum(arc["runs"] for arc in arcs),
            "seconds": round(sum(arc["seconds"] for arc in arcs), 1),
            "wall_s": round(time.time() - started, 1)}


def characterise(view_dir, library_short, cell, corner: Corner, models, run_dir, ceiling_s):
    """Every arc of the cell on its refined grid, and its input capacitances."""
    started = time.time()
    view, bench = _bench(view_dir, library_short, cell, corner, models, run_dir)

    # one task and one run folder an arc
    def arc_tables(pin, arc, kit_slews, kit_loads):
        arc_started = time.time()
        label = _label(pin, arc)
        runner = comb.Runner(bench, Path(run_dir) / label)
        slews = grid.extend_axis(kit_slews, ceiling_s)
        probe = (kit_slews[len(kit_slews) // 2], kit_loads[len(kit_loads) // 2])
        result = comb.characterise_arc(runner, arc, slews, kit_loads, label, probe)
        return result, {"runs": runner.runs, "seconds": round(time.time() - arc_started, 1)}

    arcs = pool.run_all([partial(arc_tables, *found) for found in arcs_of(view)])

    capacitance = input_capacitance([(result.arc.related_pin, result.probe) for result, _ in arcs], corner.vdd)
    return {
        "cell": cell, "library": library_short, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "ceiling_s": ceiling_s,
        "runs": sum(cost["runs"] for _, cost in arcs),
        "seconds": round(sum(cost["seconds"] for _, cost in arcs), 1),
        "wall_s": round(time.time() - started, 1), "capacitance_f": capacitance,
        "arcs": [{**_arc_record(result), **cost} for result, cost in arcs],
    }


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
