# Cell views: what the kit's reference Liberty says about a cell, without its numbers
#
# A view keeps names, functions, templates and index grids; no table value
# (delay, transition, constraint, power, leakage, capacitance) is read.  The
# timing sense and side states of each arc come from the pin function through
# helvchar.logic; the kit's own timing_sense is kept only to compare against.

import json
import os
import re
import tempfile
from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit

from . import logic
from .kit import REFERENCE_CORNER, KitError, library

FORMAT = "helvchar-cellview/1"

UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(
    f"{name}_{edge}"
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
DELAY_TABLES = TIMING_TABLES[:4]
POWER_TABLES = ("rise_power", "fall_power")
COMBINATIONAL = ("combinational", "combinational_rise", "combinational_fall")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
LOAD_VARIABLE = "total_output_net_capacitance"
SCALAR = "scalar"
PG_PIN_KEYS = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
PIN_KEYS = ("direction", "function", "three_state", "related_power_pin", "related_ground_pin", "power_down_function")

# cell names as the kits write them, read from the text before any parse
LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)

# the other library of the shared cell list
TWIN = {"hd": "hdll", "hdll": "hd"}


class CellViewError(ValueError):
    pass


# Liberty values to plain JSON values

def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, ArithExpression):
        return value.value
    if isinstance(value, (NameBitSelection, WithUnit)):
        return str(value)
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


def _single(group, key, where, required):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise CellViewError(f"{where}: '{key}' is given {len(values)} times")
    if not values:
        if required:
            raise CellViewError(f"{where}: no '{key}'")
        return None
    return _plain(values[0])


def _text(group, key, where, required=False):
    value = _single(group, key, where, required)
    if value is None:
        return None

    # technology("cmos") and the like come as a one-item list
    if isinstance(value, list) and len(value) == 1:
        value = value[0]
    if not isinstance(value, str):
        raise CellViewError(f"{where}: '{key}' should be text, got {value!r}")
    return value


def _number(group, key, where, required=False):
    value = _single(group, key, where, required)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellViewError(f"{where}: '{key}' should be a number, got {value!r}")
    return float(value)


def _name(group) -> str:
    if not group.args:
        raise CellViewError(f"a '{group.group_name}' group has no name")
    return str(_plain(group.args[0]))


def _floats(text, where) -> list[float]:
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise CellViewError(f"{where}: cannot read '{text}' as numbers") from None


def _index(group, key, where):
    # one index_n("a, b, c") line as an ascending list of numbers
    values = group.get_attributes(key)
    if not values:
        return None
    if len(values) > 1:
        raise CellViewError(f"{where}: '{key}' is given {len(values)} times")
    rows = _plain(values[0])
    if not isinstance(rows, list) or len(rows) != 1 or not isinstance(rows[0], str):
        raise CellViewError(f"{where}: '{key}' should be one quoted list, got {rows!r}")
    points = _floats(rows[0], f"{where} {key}")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise CellViewError(f"{where}: '{key}' is not strictly ascending: {points}")
    return points


# Library header

def _template(group, where) -> dict:
    name = _name(group)
    where = f"{where} {group.group_name} {name}"
    variables = []
    for position in (1, 2, 3):
        variable = _text(group, f"variable_{position}", where)
        if variable is None:
            break
        variables.append(variable)
    entry = {"name": name, "variables": variables}
    for position in (1, 2, 3):
        entry[f"index_{position}"] = _index(group, f"index_{position}", where)
    if len(variables) != sum(entry[f"index_{p}"] is not None for p in (1, 2, 3)):
        raise CellViewError(f"{where}: {len(variables)} variables but a different number of indices")
    return entry


def _driver_waveform(group, where) -> dict:
    where = f"{where} normalized_driver_waveform"
    rows = _plain(group.get_attribute("values"))
    if not isinstance(rows, list) or not rows or not all(isinstance(row, str) for row in rows):
        raise CellViewError(f"{where}: no readable values")
    index_1 = _index(group, "index_1", where)
    index_2 = _index(group, "index_2", where)
    if index_1 is None or index_2 is None:
        raise CellViewError(f"{where}: needs index_1 and index_2")
    values = [_floats(row, f"{where} values") for row in rows]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CellViewError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    return {
        "template": _name(group),
        "driver_waveform_name": _text(group, "driver_waveform_name", where),
        "index_1": index_1,
        "index_2": index_2,
        "values": values,
    }


def _header(top, lib, liberty_path) -> dict:
    where = f"{lib.name} {REFERENCE_CORNER}"
    units = {key: _text(top, key, where, required=True) for key in UNITS}
    load_unit = _plain(top.get_attributes("capacitive_load_unit"))
    if len(load_unit) != 1 or len(load_unit[0]) != 2 or not isinstance(load_unit[0][1], str):
        raise CellViewError(f"{where}: capacitive_load_unit should be given once as (number, unit)")
    units["capacitive_load_unit"] = {"number": float(load_unit[0][0]), "unit": load_unit[0][1]}

    defaults = {}
    for attribute in top.attributes:
        if attribute.name.startswith("default_"):
            defaults[attribute.name] = _plain(attribute.value)

    voltage_map = []
    for entry in _plain(top.get_attributes("voltage_map")):
        if len(entry) != 2 or not isinstance(entry[0], str) or isinstance(entry[1], str):
            raise CellViewError(f"{where}: cannot read voltage_map {entry!r}")
        # the voltage is the corner's; only whether it is a ground is kept
        voltage_map.append({"name": entry[0], "ground": float(entry[1]) == 0.0})
    if not voltage_map:
        raise CellViewError(f"{where}: no voltage_map")

    templates = [_template(group, where) for group in top.get_groups("lu_table_template")]
    if not templates:
        raise CellViewError(f"{where}: no lu_table_template")

    return {
        "format": FORMAT,
        "kind": "header",
        "library": lib.name,
        "short": lib.short,
        "corner": REFERENCE_CORNER,
        "liberty": str(liberty_path),
        "kit_library_name": _name(top),
        "technology": _text(top, "technology", where, required=True),
        "delay_model": _text(top, "delay_model", where, required=True),
        "bus_naming_style": _text(top, "bus_naming_style", where),
        "units": units,
        "thresholds": {key: _number(top, key, where, required=True) for key in THRESHOLDS},
        "slew_derate_from_library": _number(top, "slew_derate_from_library", where, required=True),
        "defaults": defaults,
        "defines": [{"attribute": d.attribute_name, "group": d.group_name, "type": d.attribute_type} for d in top.defines],
        "library_features": [item for entry in _plain(top.get_attributes("library_features")) for item in entry],
        "driver_model": _text(top, "driver_model", where),
        "normalized_driver_waveforms": [_driver_waveform(group, where)
                                        for group in top.get_groups("normalized_driver_waveform")],
        "in_place_swap_mode": _text(top, "in_place_swap_mode", where),
        "voltage_map": voltage_map,
        "lu_table_templates": templates,
        "power_lut_templates": [_template(group, where) for group in top.get_groups("power_lut_template")],
        "nom_names": [attribute.name for attribute in top.attributes if attribute.name.startswith("nom_")],
    }


# Cells

def _tables(group, kinds, where) -> dict:
    tables = {}
    for kind in kinds:
        found = group.get_groups(kind)
        if len(found) > 1:
            raise CellViewError(f"{where}: {len(found)} {kind} tables")
        if found:
            table = found[0]
            tables[kind] = {
                "template": _name(table),
                "index_1": _index(table, "index_1", f"{where} {kind}"),
                "index_2": _index(table, "index_2", f"{where} {kind}"),
            }
    return tables


def _timing(group, where) -> dict:
    return {
        "related_pin": _text(group, "related_pin", where),
        # an absent timing_type is combinational, as in Liberty
        "timing_type": _text(group, "timing_type", where) or "combinational",
        # the kit's sense: kept to compare, never used for the arcs
        "timing_sense": _text(group, "timing_sense", where),
        "when": _text(group, "when", where),
        "tables": _tables(group, TIMING_TABLES, where),
        # the kit's criterion for its timing checks, kept as the criterion of the project's own
        "violation_delay_degrade_pct": _number(group, "violation_delay_degrade_pct", where),
    }


def _internal_power(group, where) -> dict:
    return {
        "related_pin": _text(group, "related_pin", where),
        "when": _text(group, "when", where),
        "tables": _tables(group, POWER_TABLES, where),
    }


def _pin(group, where) -> dict:
    name = _name(group)
    where = f"{where} pin {name}"
    entry = {"name": name}
    for key in PIN_KEYS:
        entry[key] = _text(group, key, where, required=key == "direction")
    clock = _text(group, "clock", where)
    if clock not in (None, "true", "false"):
        raise CellViewError(f"{where}: clock should be true or false, got {clock!r}")
    # an absent clock attribute is false, as in Liberty
    entry["clock"] = clock == "true"
    entry["timing"] = [_timing(timing, f"{where} timing {number}")
                       for number, timing in enumerate(group.get_groups("timing"))]
    entry["internal_power"] = [_internal_power(power, f"{where} internal_power {number}")
                               for number, power in enumerate(group.get_groups("internal_power"))]
    return entry


def _storage(group, where) -> dict:
    # ff or latch: its state names and the functions that drive them
    where = f"{where} {group.group_name}"
    entry = {"names": [str(_plain(arg)) for arg in group.args]}
    for attribute in group.attributes:
        value = _plain(attribute.value)
        if not isinstance(value, str):
            raise CellViewError(f"{where}: '{attribute.name}' should be text, got {value!r}")
        entry[attribute.name] = value
    return entry


def _max_capacitance_index(pin, load_axes, where):
    # the kit's max_capacitance is the last load point of the pin's grids: read that point
    points = set()
    for timing in pin["timing"]:
        for kind, table in timing["tables"].items():
            # a "scalar" table (Liberty's built-in template) has no grid
            if kind not in DELAY_TABLES or table["template"] == SCALAR:
                continue
            axis = load_axes.get(table["template"])
            if axis is None:
                raise CellViewError(f"{where}: {kind} uses template {table['template']}, "
                                    f"which has no {LOAD_VARIABLE} axis")
            index = table[f"index_{axis}"]
            if index is None:
                raise CellViewError(f"{where}: {kind} has no index_{axis}")
            points.add(index[-1])
    if not points:
        return None
    if len(points) > 1:
        raise CellViewError(f"{where}: the timing tables end at different loads {sorted(points)}")
    return points.pop()


def _grid(groups, where):
    grids = {(table["template"], tuple(table["index_1"] or ()), tuple(table["index_2"] or ()))
             for timing in groups for kind, table in timing["tables"].items()
             if kind in DELAY_TABLES and table["template"] != SCALAR}
    if not grids:
        raise CellViewError(f"{where}: the kit gives no delay table")
    if len(grids) > 1:
        raise CellViewError(f"{where}: the kit's delay tables use {len(grids)} different grids")
    template, index_1, index_2 = grids.pop()
    return template, list(index_1), list(index_2)


def _kit_when(timing, state, where):
    # does the kit's when hold in this side state?
    try:
        return logic.parse(timing["when"]).evaluate(state) == 1
    except logic.LogicError as error:
        raise CellViewError(f"{where}: kit when '{timing['when']}': {error}") from None


def _arcs(pin, inputs, where):
    function = pin["function"]
    if function is None:
        return None
    try:
        expr = logic.parse(function)
        three_state = None if pin["three_state"] is None else logic.parse(pin["three_state"])
    except logic.LogicError as error:
        raise CellViewError(f"{where}: {error}") from None
    # a function of flip-flop or latch state (IQ) has no combinational arcs
    if any(name not in inputs for name in expr.variables()):
        return None
    if three_state is not None and any(name not in inputs for name in three_state.variables()):
        raise CellViewError(f"{where}: three_state '{pin['three_state']}' names pins that are not inputs")
    kit = [timing for timing in pin["timing"] if timing["timing_type"] in COMBINATIONAL]
    arcs = []
    for arc in logic.arcs(expr, inputs, three_state):
        arc_where = f"{where} arc from {arc.related_pin} ({arc.timing_sense})"
        matching = [timing for timing in kit if timing["related_pin"] == arc.related_pin]
        if not matching:
            raise CellViewError(f"{arc_where}: the kit has no combinational timing from {arc.related_pin}")
        kit_whens = []
        used = []
        for state in arc.side_states:
            # the kit writes either no when for the pin, or one per side state
            if all(timing["when"] is None for timing in matching):
                kit_whens.append(None)
                continue
            hits = [timing for timing in matching
                    if timing["when"] is not None and _kit_when(timing, state, arc_where)]
            if len(hits) != 1:
                raise CellViewError(f"{arc_where}: {len(hits)} kit when strings hold in side state "
                                    f"{logic.when_string(state)}")
            kit_whens.append(hits[0]["when"])
            used.append(hits[0])
        template, index_1, index_2 = _grid(used or matching, arc_where)
        arcs.append({
            "related_pin": arc.related_pin,
            "timing_sense": arc.timing_sense,
            "side_states": arc.side_states,
            "when": arc.whens,
            "kit_when": kit_whens,
            "template": template,
            "index_1": index_1,
            "index_2": index_2,
        })
    return arcs


def _cell(group, lib, load_axes) -> dict:
    name = _name(group)
    where = f"{lib.name} {REFERENCE_CORNER} {name}"
    pg_pins = []
    for pg in group.get_groups("pg_pin"):
        pg_where = f"{where} pg_pin {_name(pg)}"
        pg_pins.append({"name": _name(pg),
                        **{key: _text(pg, key, pg_where, required=key == "pg_type") for key in PG_PIN_KEYS}})
    pins = [_pin(pin, where) for pin in group.get_groups("pin")]
    buses = [_pin(bus, where) for bus in group.get_groups("bus")]
    for bus, source in zip(buses, group.get_groups("bus")):
        bus["bus_type"] = _text(source, "bus_type", f"{where} bus {bus['name']}")
    inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
    for pin in pins:
        if pin["direction"] in ("output", "inout"):
            pin_where = f"{where} pin {pin['name']}"
            pin["max_capacitance_index"] = _max_capacitance_index(pin, load_axes, pin_where)
            pin["arcs"] = _arcs(pin, inputs, pin_where)
    return {
        "format": FORMAT,
        "kind": "cell",
        "library": lib.name,
        "corner": REFERENCE_CORNER,
        "name": name,
        "area": _number(group, "area", where, required=True),
        "cell_footprint": _text(group, "cell_footprint", where),
        "pg_pins": pg_pins,
        "pins": pins,
        "buses": buses,
        "inputs": inputs,
        "ff": [_storage(ff, where) for ff in group.get_groups("ff")],
        "latch": [_storage(latch, where) for latch in group.get_groups("latch")],
        "leakage_when": [_text(leakage, "when", f"{where} leakage_power")
                         for leakage in group.get_groups("leakage_power")],
    }


# Files

def write_text(path, text) -> bool:
    """Write a file unless it already holds the text; True when written.

    An unchanged file keeps its time stamp, so make rebuilds nothing that depends on it. The text goes
    beside the target first and is then renamed, so a reader never sees half a file.
    """
    path = Path(path)
    try:
        if path.read_text() == text:
            return False
    except (FileNotFoundError, UnicodeDecodeError):
        pass
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; these are ordinary files
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return True


def _write_json(path: Path, data) -> bool:
    return write_text(path, json.dumps(data, indent=1) + "\n")


def _missing_twin(lib, cell):
    """The reason why the kit lacks a listed cell that its twin library has; any other absence is an error."""
    base = lib.base(cell)
    try:
        netlist_text = lib.netlist.read_text()
    except OSError as error:
        raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)} has no cell {cell}, and the netlist that would tell "
                            f"a missing twin from a wrong name cannot be read: {error}") from None
    if cell in SUBCKT.findall(netlist_text):
        raise CellViewError(f"{cell} is in the netlist {lib.netlist} but not in {lib.liberty(REFERENCE_CORNER)}")

    # the same cell in the other library
    twin_lib = library(TWIN[lib.short])
    twin = f"{twin_lib.name}__{base}"
    try:
        twin_cells = set(LIBERTY_CELL.findall(twin_lib.read_liberty_text(REFERENCE_CORNER)))
    except KitError as error:
        raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)} has no cell {cell}, and the twin library "
                            f"cannot be read: {error}") from None
    if twin not in twin_cells:
        raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)} has no cell {cell}, and {twin_lib.name} has no "
                            f"{twin} either")
    return f"the {lib.name} kit has no {base}"


def write_views(library_short: str, cells: list[str], out_dir) -> dict:
    """Write header.json and one view a listed cell; returns the views by cell name.

    A listed cell that this kit lacks and its twin library has gets a view of kind "missing".
    """
    lib = library(library_short)
    if isinstance(cells, str) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise CellViewError(f"{lib.name}: give a list of one or more cell names, got {cells!r}")
    listed = list(dict.fromkeys(lib.cell(cell) for cell in cells))

    # tell missing twins from wrong names before the long parse
    text = lib.read_liberty_text(REFERENCE_CORNER)
    liberty_cells = set(LIBERTY_CELL.findall(text))
    twins = {name: _missing_twin(lib, name) for name in listed if name not in liberty_cells}
    wanted = [name for name in listed if name not in twins]

    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: str(_plain(name)) in wanted)
    try:
        top = parser.parse_liberty(text)
    except Exception as error:
        raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)}: liberty-parser fails: {error}") from None
    if top.group_name != "library":
        raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)}: the top group is '{top.group_name}', not library")

    found = {}
    for group in top.get_groups("cell"):
        name = _name(group)
        if name in found:
            raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)}: cell {name} is given twice")
        found[name] = group
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CellViewError(f"{lib.liberty(REFERENCE_CORNER)} has no cell {', '.join(missing)}")

    # build everything before writing anything
    header = _header(top, lib, lib.liberty(REFERENCE_CORNER))
    # template name -> which index (1, 2, 3) is the output load
    load_axes = {template["name"]: template["variables"].index(LOAD_VARIABLE) + 1
                 for template in header["lu_table_templates"] if LOAD_VARIABLE in template["variables"]}
    views = {}
    for name in listed:
        if name in twins:
            views[name] = {"format": FORMAT, "kind": "missing", "library": lib.name, "name": name,
                           "reason": twins[name]}
            continue

        # a cell whose view can't be built is refused alone, and the rest of the list goes on
        try:
            views[name] = _cell(found[name], lib, load_axes)
        except (CellViewError, logic.LogicError) as error:
            views[name] = {"format": FORMAT, "kind": "refused", "library": lib.name, "name": name,
                           "reason": str(error)}

    # write the views that changed, and drop those of cells no longer listed
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    _write_json(out_dir / "header.json", header)
    for name, view in views.items():
        _write_json(out_dir / f"{name}.json", view)
    for stale in out_dir.glob(f"{lib.name}__*.json"):
        if stale.stem not in views:
            stale.unlink()
    return views


def _load(path, *kinds) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise CellViewError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CellViewError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or data.get("kind") not in kinds:
        raise CellViewError(f"{path}: not a {FORMAT} {' or '.join(kinds)} file")
    return data


def load_header(path) -> dict:
    return _load(path, "header")


def load_view(path) -> dict:
    """A cell's view, or a view of kind "missing" or "refused" with the reason the cell is not built."""
    return _load(path, "cell", "missing", "refused")
