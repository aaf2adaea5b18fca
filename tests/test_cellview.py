# Tests for helvchar.cellview, run on small Liberty files cut from the kit
#
# tests/fixtures/*.cut.lib hold the header and three cells of each kit's
# tt_025C_1v80 Liberty, cut by cut_kit_text below (see tests/fixtures/README.md).
# The tests put them where helvchar.kit looks, under a temporary PDK_ROOT, so the
# 13 MB hd file is never parsed here; one test checks the cut against the kit.

import gzip
import json
import re
from pathlib import Path

import pytest

from helvchar import cellview
from helvchar.cellview import CellViewError, load_header, load_view, write_views
from helvchar.kit import REFERENCE_CORNER, KitError, library, pdk_root

FIXTURES = Path(__file__).parent / "fixtures"
LIBRARIES = ("hd", "hdll")
CELLS = ("a21oi_2", "mux2i_1", "nand3_1")  # kit order


def cut_kit_text(text: str, cells) -> str:
    # everything before the first cell, the named cells in kit order, the closing brace
    lines = text.split("\n")
    first = next(number for number, line in enumerate(lines) if line.startswith("    cell ("))
    blocks = []
    for number, line in enumerate(lines):
        if line.startswith("    cell (") and line.split('"')[1] in cells:
            depth = 0
            for end in range(number, len(lines)):
                depth += lines[end].count("{") - lines[end].count("}")
                if depth == 0:
                    break
            blocks.append("\n".join(lines[number:end + 1]))
    if len(blocks) != len(cells):
        raise AssertionError(f"found {len(blocks)} of the cells {cells}")
    return "\n".join(lines[:first]) + "\n" + "\n".join(blocks) + "\n}\n"


def fixture_file(short) -> Path:
    return FIXTURES / f"{library(short).name}__{REFERENCE_CORNER}.cut.lib"


def fixture_text(short) -> str:
    # a missing fixture raises here: the test errors, it is not skipped
    return fixture_file(short).read_text()


def make_pdk(root: Path, texts: dict) -> Path:
    # lay Liberty texts out where helvchar.kit looks for the reference corner
    for short, text in texts.items():
        target = root / library(short).liberty(REFERENCE_CORNER).relative_to(pdk_root())
        target.parent.mkdir(parents=True, exist_ok=True)
        if target.suffix == ".gz":
            target.write_bytes(gzip.compress(text.encode()))
        else:
            target.write_text(text)
    return root


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    # one parse of each fixture for the whole module
    root = make_pdk(tmp_path_factory.mktemp("pdk"), {short: fixture_text(short) for short in LIBRARIES})
    out = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(root))
        for short in LIBRARIES:
            out[short] = tmp_path_factory.mktemp(f"views_{short}")
            print(f"writing views of {short} from the cut fixture")
            write_views(short, list(CELLS), out[short])
    return out


def view(views, short, cell) -> dict:
    return load_view(views[short] / f"{library(short).cell(cell)}.json")


def output(data, name="Y") -> dict:
    (pin,) = [pin for pin in data["pins"] if pin["name"] == name]
    return pin


# The fixtures themselves

def test_make_pdk_uses_kit_paths(tmp_path, monkeypatch):
    print("fixture layout matches helvchar.kit")
    root = make_pdk(tmp_path, {"hd": "x", "hdll": "y"})
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert library("hd").read_liberty_text(REFERENCE_CORNER) == "x"
    assert library("hdll").read_liberty_text(REFERENCE_CORNER) == "y"


@pytest.mark.parametrize("short", LIBRARIES)
def test_fixture_is_a_verbatim_cut_of_the_kit(short, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    lib = library(short)
    print(f"{short}: comparing {fixture_file(short).name} with {lib.liberty(REFERENCE_CORNER)}")
    kit = cut_kit_text(lib.read_liberty_text(REFERENCE_CORNER), [lib.cell(cell) for cell in CELLS])
    note, rest = fixture_text(short).split("\n", 1)
    assert note.startswith("/* ") and note.endswith(" */")
    assert rest == kit


# Arcs derived from the functions, written out (see tests/test_logic.py for the reasoning)

HAND = {
    "nand3_1": ("(!A) | (!B) | (!C)", ["A", "B", "C"], [
        ("A", "negative_unate", [{"B": 1, "C": 1}]),
        ("B", "negative_unate", [{"A": 1, "C": 1}]),
        ("C", "negative_unate", [{"A": 1, "B": 1}]),
    ]),
    "a21oi_2": ("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], [
        ("A1", "negative_unate", [{"A2": 1, "B1": 0}]),
        ("A2", "negative_unate", [{"A1": 1, "B1": 0}]),
        ("B1", "negative_unate", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
    ]),
    "mux2i_1": ("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"], [
        ("A0", "negative_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
        ("A1", "negative_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
        ("S", "negative_unate", [{"A0": 0, "A1": 1}]),
        ("S", "positive_unate", [{"A0": 1, "A1": 0}]),
    ]),
}

# hdll writes one timing group per side state with a when; hd writes none
KIT_WHEN_HDLL = {
    "nand3_1": [["(B&C)"], ["(A&C)"], ["(A&B)"]],
    "a21oi_2": [["(A2&!B1)"], ["(A1&!B1)"], ["(!A1&!A2)", "(!A1&A2)", "(A1&!A2)"]],
    "mux2i_1": [["(!A1&!S)", "(A1&!S)"], ["(!A0&S)", "(A0&S)"], ["(!A0&A1)"], ["(A0&!A1)"]],
}


@pytest.mark.parametrize("short", LIBRARIES)
@pytest.mark.parametrize("cell", CELLS)
def test_arcs_match_hand_derivation(views, short, cell):
    function, inputs, expected = HAND[cell]
    data = view(views, short, cell)
    pin = output(data)
    print(f"{short} {cell}: {[(arc['related_pin'], arc['timing_sense']) for arc in pin['arcs']]}")
    assert pin["function"] == function
    assert data["inputs"] == inputs
    assert [(arc["related_pin"], arc["timing_sense"]) for arc in pin["arcs"]] == \
        [(related, sense) for related, sense, _ in expected]
    for arc, (_, _, states) in zip(pin["arcs"], expected):
        # JSON keeps the key order: pins in input order
        assert [list(state.items()) for state in arc["side_states"]] == [list(state.items()) for state in states]
        assert arc["when"] == ["&".join(name if value else f"!{name}" for name, value in state.items())
                               for state in states]


@pytest.mark.parametrize("short", LIBRARIES)
@pytest.mark.parametrize("cell", CELLS)
def test_kit_when_strings_kept(views, short, cell):
    pin = output(view(views, short, cell))
    found = [arc["kit_when"] for arc in pin["arcs"]]
    print(f"{short} {cell}: kit when {found}")
    if short == "hdll":
        assert found == KIT_WHEN_HDLL[cell]
    else:
        assert found == [[None] * len(arc["side_states"]) for arc in pin["arcs"]]


@pytest.mark.parametrize("short", LIBRARIES)
@pytest.mark.parametrize("cell", CELLS)
def test_derived_sense_agrees_with_kit(views, short, cell):
    # cross-check only: the arcs never take the kit's timing_sense
    pin = output(view(views, short, cell))
    kit = [timing for timing in pin["timing"] if timing["timing_type"] == "combinational"]
    derived = sorted((arc["related_pin"], arc["timing_sense"]) for arc in pin["arcs"])
    print(f"{short} {cell}: derived {derived}")
    assert sorted({(timing["related_pin"], timing["timing_sense"]) for timing in kit}) == derived
    for arc in pin["arcs"]:
        for kit_when in arc["kit_when"]:
            if kit_when is not None:
                (timing,) = [t for t in kit if t["related_pin"] == arc["related_pin"] and t["when"] == kit_when]
                assert timing["timing_sense"] == arc["timing_sense"]


def fixture_cell_text(short, cell) -> str:
    text = fixture_text(short)
    start = text.index(f'    cell ("{library(short).cell(cell)}")')
    return text[start:text.index("\n    }\n", start)]


def kit_lists(text, key) -> list[list[float]]:
    # each quoted row of each key("...", \ "...") attribute, as numbers
    rows = []
    for block in re.findall(rf"\b{key}\((.*?)\);", text, re.S):
        rows += [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]*)"', block)]
    return rows


@pytest.mark.parametrize("short", LIBRARIES)
@pytest.mark.parametrize("cell", CELLS)
def test_arc_grids_are_the_kits(views, short, cell):
    pin = output(view(views, short, cell))
    cell_text = fixture_cell_text(short, cell)
    y_text = cell_text[cell_text.index('pin ("Y")'):]
    timing_text = y_text[y_text.index("timing ()"):]
    # every delay table of Y in the fixture text uses one grid
    index_1 = {tuple(points) for points in kit_lists(timing_text, "index_1")}
    index_2 = {tuple(points) for points in kit_lists(timing_text, "index_2")}
    assert len(index_1) == 1 and len(index_2) == 1
    print(f"{short} {cell}: {len(pin['arcs'])} arcs on a {len(next(iter(index_1)))}x{len(next(iter(index_2)))} grid")
    for arc in pin["arcs"]:
        assert arc["template"] == "del_1_7_7"
        assert tuple(arc["index_1"]) in index_1
        assert tuple(arc["index_2"]) in index_2
    # max_capacitance_index is the last load point of the grid...
    assert pin["max_capacitance_index"] == next(iter(index_2))[-1]
    # ...which the kit's max_capacitance repeats, rounded
    kit_max = float(re.search(r"max_capacitance : ([0-9.]+);", y_text).group(1))
    assert pin["max_capacitance_index"] == pytest.approx(kit_max, rel=1e-5)


def test_grid_literals(views):
    # index points of nand3_1 Y (grid points, not table values)
    hd = output(view(views, "hd", "nand3_1"))
    hdll = output(view(views, "hdll", "nand3_1"))
    print(f"nand3_1 last load: hd {hd['max_capacitance_index']}, hdll {hdll['max_capacitance_index']}")
    assert hd["arcs"][0]["index_1"] == [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    assert hd["arcs"][0]["index_2"] == [0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494]
    assert hdll["arcs"][0]["index_2"] == [0.0005, 0.0012083, 0.0029199, 0.007056, 0.0170511, 0.0412049, 0.0995736]
    assert hd["max_capacitance_index"] == 0.146494
    assert hdll["max_capacitance_index"] == 0.0995736
    # the internal_power grid is written with more digits than the timing grid
    assert hd["internal_power"][0]["tables"]["rise_power"]["index_2"][-1] == 0.1464943


# No numbers from the kit's tables

NUMBER_KEYS = {"values", "value", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
               "max_capacitance", "cell_leakage_power", "min_capacitance", "min_transition"}


def keys_of(data, path=""):
    if isinstance(data, dict):
        for key, value in data.items():
            yield f"{path}/{key}", key
            yield from keys_of(value, f"{path}/{key}")
    elif isinstance(data, list):
        for number, value in enumerate(data):
            yield from keys_of(value, f"{path}/{number}")


def numbers_of(data, path=""):
    # (path, number) for every number, with list positions left out of the path
    if isinstance(data, bool):
        return
    if isinstance(data, (int, float)):
        yield path, float(data)
    elif isinstance(data, dict):
        for key, value in data.items():
            yield from numbers_of(value, f"{path}/{key}")
    elif isinstance(data, list):
        for value in data:
            yield from numbers_of(value, path)


INDEX_KEYS = ("index_1", "index_2", "index_3", "max_capacitance_index")


def index_lists(data, path=""):
    # (path, key, list) of every grid list in the view
    if isinstance(data, dict):
        for key, value in data.items():
            if key in INDEX_KEYS:
                yield f"{path}/{key}", key, value
            else:
                yield from index_lists(value, f"{path}/{key}")
    elif isinstance(data, list):
        for number, value in enumerate(data):
            yield from index_lists(value, f"{path}/{number}")


def kit_numbers_in(data, cell_text):
    """Where a view holds a number that is not the kit's area, a whole kit grid or a 0/1 side state."""
    found = [path for path, key in keys_of(data) if key in NUMBER_KEYS]
    numbers = list(numbers_of(data))
    found += [path for path, _ in numbers
              if not (path == "/area" or path.rsplit("/", 1)[-1] in INDEX_KEYS or "/side_states/" in path)]
    found += [path for path, number in numbers if "/side_states/" in path and number not in (0, 1)]
    kit_area = [float(value) for value in re.findall(r"^\s*area :\s*([-0-9.e]+);", cell_text, re.M)]
    if len(kit_area) != 1 or [number for path, number in numbers if path == "/area"] != kit_area:
        found.append("/area")
    kit_grids = {key: {tuple(row) for row in kit_lists(cell_text, key)} for key in ("index_1", "index_2", "index_3")}
    last_loads = {row[-1] for row in kit_grids["index_2"]}
    for path, key, value in index_lists(data):
        if value is None:
            continue
        whole = value in last_loads if key == "max_capacitance_index" else tuple(value) in kit_grids[key]
        if not whole:
            found.append(path)
    return found


@pytest.mark.parametrize("short", LIBRARIES)
@pytest.mark.parametrize("cell", CELLS)
def test_no_table_value_in_view(views, short, cell):
    data = view(views, short, cell)
    cell_text = fixture_cell_text(short, cell)
    # every number of the cell's values(...) tables and value/capacitance/transition attributes
    kit_values = {value for row in kit_lists(cell_text, "values") for value in row}
    kit_values |= {float(number) for number in re.findall(
        r"\b(?:value|capacitance|rise_capacitance|fall_capacitance|max_transition|cell_leakage_power) : ([-0-9.e]+);",
        cell_text)}
    grids = [value for _, key, value in index_lists(data) if key != "max_capacitance_index" and value is not None]
    assert len(kit_values) > 100 and len(grids) > 3
    # a grid point may equal a table value (max_transition 1.5 is the last input slew) where the whole
    # list is one of the kit's grids under the same name
    shared = {number for grid in grids for number in grid} & kit_values
    print(f"{short} {cell}: {len(grids)} grids in the view; points equal to some kit table value: {sorted(shared)}")
    assert kit_numbers_in(data, cell_text) == []


def a_table_value_as_side_state(data, cell_text):
    arc = output(data)["arcs"][0]
    arc["side_states"][0][next(iter(arc["side_states"][0]))] = kit_lists(cell_text, "values")[0][3]


def slews_and_loads_swapped(data, cell_text):
    arc = output(data)["arcs"][0]
    arc["index_1"], arc["index_2"] = arc["index_2"], arc["index_1"]


def a_grid_point_from_the_values(data, cell_text):
    output(data)["arcs"][1]["index_2"][2] = kit_lists(cell_text, "values")[1][2]


def last_load_from_the_values(data, cell_text):
    output(data)["max_capacitance_index"] = kit_lists(cell_text, "values")[0][-1]


def area_from_a_table(data, cell_text):
    data["area"] = kit_lists(cell_text, "values")[0][0]


def a_leakage_value(data, cell_text):
    data["cell_leakage_power"] = 1.0


@pytest.mark.parametrize("change", [a_table_value_as_side_state, slews_and_loads_swapped, a_grid_point_from_the_values,
                                    last_load_from_the_values, area_from_a_table, a_leakage_value],
                         ids=lambda change: change.__name__)
@pytest.mark.parametrize("short", LIBRARIES)
def test_kit_numbers_in_a_changed_view_are_found(views, short, change):
    data = view(views, short, "a21oi_2")
    cell_text = fixture_cell_text(short, "a21oi_2")
    change(data, cell_text)
    found = kit_numbers_in(data, cell_text)
    print(f"{short} a21oi_2 {change.__name__}: found at {found}")
    assert found


@pytest.mark.parametrize("short", LIBRARIES)
def test_header_has_no_table_value(views, short):
    header = load_header(views[short] / "header.json")
    paths = [path for path, key in keys_of(header) if key in NUMBER_KEYS]
    print(f"{short}: header keys with numbers {paths}")
    # the one values array kept is the input driver waveform
    assert all(path.startswith("/normalized_driver_waveforms/") for path in paths)


# Header

def test_header_hd(views):
    header = load_header(views["hd"] / "header.json")
    print("hd header")
    assert header["library"] == "sky130_fd_sc_hd"
    assert header["kit_library_name"] == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header["units"] == {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW",
                               "current_unit": "1mA", "pulling_resistance_unit": "1kohm",
                               "capacitive_load_unit": {"number": 1.0, "unit": "pf"}}
    assert header["thresholds"] == {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}
    assert header["slew_derate_from_library"] == 1.0
    assert header["delay_model"] == "table_lookup"
    assert header["technology"] == "cmos"
    assert header["bus_naming_style"] == "%s[%d]"
    assert header["driver_model"] == "ramp"
    assert header["in_place_swap_mode"] == "match_footprint"
    assert header["library_features"] == ["report_delay_calculation"]
    assert header["nom_names"] == ["nom_process", "nom_temperature", "nom_voltage"]
    assert header["voltage_map"] == [
        {"name": "VSS", "ground": True}, {"name": "KAPWR", "ground": False},
        {"name": "LOWLVPWR", "ground": False}, {"name": "VGND", "ground": True},
        {"name": "VNB", "ground": True}, {"name": "VPB", "ground": False},
        {"name": "VPWR", "ground": False}, {"name": "VPWRIN", "ground": False}]
    assert header["defines"][0] == {"attribute": "def_sim_opt", "group": "library", "type": "string"}
    assert header["defines"][-1] == {"attribute": "violation_delay_degrade_pct", "group": "timing", "type": "string"}
    assert len(header["defines"]) == 10
    assert header["defaults"]["default_max_transition"] == 1.5
    assert header["defaults"]["default_operating_conditions"] == "tt_025C_1v80"
    assert [t["name"] for t in header["lu_table_templates"]] == \
        ["constraint_3_0_1", "del_1_7_7", "driver_waveform_template", "vio_3_3_1"]
    (delay,) = [t for t in header["lu_table_templates"] if t["name"] == "del_1_7_7"]
    assert delay == {"name": "del_1_7_7", "variables": ["input_net_transition", "total_output_net_capacitance"],
                     "index_1": [1, 2, 3, 4, 5, 6, 7], "index_2": [1, 2, 3, 4, 5, 6, 7], "index_3": None}
    assert [t["name"] for t in header["power_lut_templates"]] == ["power_inputs_1", "power_outputs_1"]
    (waveform,) = header["normalized_driver_waveforms"]
    assert waveform["template"] == "driver_waveform_template"
    assert waveform["driver_waveform_name"] == "ramp"
    assert waveform["index_1"] == [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5]
    assert waveform["index_2"] == [0.0, 0.5, 1.0]
    assert len(waveform["values"]) == 8 and all(len(row) == 3 for row in waveform["values"])


def test_header_hdll_differs(views):
    header = load_header(views["hdll"] / "header.json")
    print("hdll header")
    assert header["slew_derate_from_library"] == 0.75
    assert header["driver_model"] == "snps_predriver"
    assert header["normalized_driver_waveforms"] == []
    assert header["voltage_map"] == [{"name": "VPWR", "ground": False}, {"name": "VGND", "ground": True},
                                     {"name": "VNB", "ground": True}, {"name": "VPB", "ground": False}]
    assert [t["name"] for t in header["lu_table_templates"]] == ["constraint_3_0_1", "del_1_7_7", "vio_3_3_1"]
    assert {"attribute": "violation_delay_degrade_pct", "group": "timing", "type": "float"} in header["defines"]
    assert len(header["defines"]) == 11


# Cells

def test_nand3_view(views):
    data = view(views, "hd", "nand3_1")
    print("hd nand3_1 view")
    assert data["name"] == "sky130_fd_sc_hd__nand3_1"
    assert data["area"] == 5.0048
    assert data["cell_footprint"] == "sky130_fd_sc_hd__nand3"
    assert data["pg_pins"] == [
        {"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB",
         "physical_connection": None},
        {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB", "related_bias_pin": None,
         "physical_connection": "device_layer"},
        {"name": "VPB", "pg_type": "nwell", "voltage_name": "VPB", "related_bias_pin": None,
         "physical_connection": "device_layer"},
        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB",
         "physical_connection": None}]
    assert [(p["name"], p["direction"], p["clock"], p["related_power_pin"], p["related_ground_pin"])
            for p in data["pins"]] == [("A", "input", False, "VPWR", "VGND"), ("B", "input", False, "VPWR", "VGND"),
                                       ("C", "input", False, "VPWR", "VGND"), ("Y", "output", False, "VPWR", "VGND")]
    y = output(data)
    assert y["power_down_function"] == "(!VPWR + VGND)"
    assert y["three_state"] is None
    assert [(t["related_pin"], t["timing_type"], t["timing_sense"], t["when"]) for t in y["timing"]] == [
        ("A", "combinational", "negative_unate", None), ("B", "combinational", "negative_unate", None),
        ("C", "combinational", "negative_unate", None)]
    assert sorted(y["timing"][0]["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert [p["related_pin"] for p in y["internal_power"]] == ["A", "B", "C"]
    assert data["pins"][0]["internal_power"][0]["tables"]["fall_power"]["template"] == "power_inputs_1"
    assert data["pins"][0]["internal_power"][0]["tables"]["fall_power"]["index_2"] is None
    assert data["leakage_when"] == ["!A&!B&C", "!A&!B&!C", "!A&B&C", "!A&B&!C",
                                    "A&!B&C", "A&!B&!C", "A&B&C", "A&B&!C"]
    assert data["ff"] == [] and data["latch"] == [] and data["buses"] == []


# Failures

@pytest.fixture
def kit_from(tmp_path, monkeypatch):
    # point PDK_ROOT at a copy of the fixtures, changed by the caller
    def make(short, change=None):
        text = fixture_text(short)
        if change is not None:
            text = change(text)
        monkeypatch.setenv("PDK_ROOT", str(make_pdk(tmp_path / "pdk", {short: text})))
        return tmp_path / "out"
    return make


def replace_once(old, new, count=1):
    def change(text):
        assert text.count(old) == count, f"expected {count} of {old!r}, found {text.count(old)}"
        return text.replace(old, new, 1)
    return change


def test_unknown_cell_fails_and_writes_nothing(kit_from):
    out = kit_from("hd")
    print("made-up cell nocell_9")
    with pytest.raises(CellViewError, match="sky130_fd_sc_hd__nocell_9"):
        write_views("hd", ["nand3_1", "nocell_9"], out)
    assert not out.exists()


def test_cell_from_the_other_library_fails(kit_from):
    out = kit_from("hdll")
    print("hd cell name asked of hdll")
    with pytest.raises(CellViewError, match="sky130_fd_sc_hdll__sky130_fd_sc_hd__nand3_1"):
        write_views("hdll", ["sky130_fd_sc_hd__nand3_1"], out)


def test_wrong_kit_fails(tmp_path):
    print("library nokit")
    with pytest.raises(KitError, match="nokit"):
        write_views("nokit", ["nand3_1"], tmp_path)


def test_missing_liberty_fails(tmp_path, monkeypatch):
    print("empty PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(KitError, match="tt_025C_1v80"):
        write_views("hdll", ["nand3_1"], tmp_path / "out")


@pytest.mark.parametrize("cells", [[], "nand3_1", None, ["nand3_1", None], ["nand3_1", ""]])
def test_cells_must_be_a_list(kit_from, cells):
    out = kit_from("hd")
    print(f"cells {cells!r}")
    with pytest.raises(CellViewError):
        write_views("hd", cells, out)


def test_full_and_base_names_and_repeats(kit_from):
    out = kit_from("hdll")
    print("full name, base name, repeat")
    write_views("hdll", ["sky130_fd_sc_hdll__nand3_1", "nand3_1", "mux2i_1"], out)
    assert sorted(path.name for path in out.iterdir()) == \
        ["header.json", "sky130_fd_sc_hdll__mux2i_1.json", "sky130_fd_sc_hdll__nand3_1.json"]


def refused(views, short, match):
    """A cell whose kit entry is garbled is refused alone with the reason; the other listed cell keeps its view."""
    prefix = f"sky130_fd_sc_{short}__"
    view = views[prefix + "nand3_1"]
    print("refused:", view.get("reason"))
    assert view["kind"] == "refused"
    assert re.search(match, view["reason"])
    assert views[prefix + "a21oi_2"]["kind"] == "cell"


def test_garbled_kit_function_fails(kit_from):
    out = kit_from("hd", replace_once('function : "(!A) | (!B) | (!C)";', 'function : "(!A) | (!B) |";'))
    print("garbled function in nand3_1")
    refused(write_views("hd", ["nand3_1", "a21oi_2"], out), "hd", "sky130_fd_sc_hd__nand3_1")


def test_unparsable_liberty_fails(kit_from):
    out = kit_from("hd", lambda text: text[:text.rindex("}")])
    print("Liberty without its closing brace")
    with pytest.raises(CellViewError, match="liberty-parser"):
        write_views("hd", ["nand3_1"], out)


HD_NAND3_LOADS = "0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, "


@pytest.mark.parametrize("last", ["0.1464950000", "0.1464930000"])
def test_tables_ending_at_different_loads_fail(kit_from, last):
    # one nand3_1 table ends a little above, or a little below, the other eleven
    out = kit_from("hd", replace_once(f'index_2("{HD_NAND3_LOADS}0.1464940000")',
                                      f'index_2("{HD_NAND3_LOADS}{last}")', count=12))
    print(f"one table ends at {last}")
    refused(write_views("hd", ["nand3_1", "a21oi_2"], out), "hd", "different loads")


def test_index_not_ascending_fails(kit_from):
    # just past the limit: two equal points
    out = kit_from("hd", replace_once(f'index_2("{HD_NAND3_LOADS}0.1464940000")',
                                      'index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, '
                                      '0.0220565000, 0.0220565000, 0.1464940000")', count=12))
    print("index with a repeated point")
    refused(write_views("hd", ["nand3_1", "a21oi_2"], out), "hd", "ascending")


def test_index_with_garbled_number_fails(kit_from):
    out = kit_from("hd", replace_once(f'index_2("{HD_NAND3_LOADS}0.1464940000")',
                                      f'index_2("{HD_NAND3_LOADS}0.14649x0000")', count=12))
    print("index with a garbled number")
    refused(write_views("hd", ["nand3_1", "a21oi_2"], out), "hd", "")


def test_kit_when_holding_in_no_side_state_fails(kit_from):
    # hdll nand3_1: the A arc's when (B&C) and its internal_power twin; turn the timing one into B&!C
    def change(text):
        start = text.index('cell ("sky130_fd_sc_hdll__nand3_1")')
        timing = text.index("timing ()", start)
        at = text.index('when : "(B&C)";', timing)
        return text[:at] + 'when : "(B&!C)";' + text[at + len('when : "(B&C)";'):]
    out = kit_from("hdll", change)
    print("kit when that no side state meets")
    refused(write_views("hdll", ["nand3_1", "a21oi_2"], out), "hdll", "arc from A")


def test_kit_without_the_arc_fails(kit_from):
    # hd nand3_1 with the timing group from C relabelled as from B: the kit has no arc from C
    def change(text):
        start = text.index('cell ("sky130_fd_sc_hd__nand3_1")')
        timing = text.index("timing ()", start)
        at = text.index('related_pin : "C";', timing)
        return text[:at] + 'related_pin : "B";' + text[at + len('related_pin : "C";'):]
    out = kit_from("hd", change)
    print("kit lacking the arc from C")
    refused(write_views("hd", ["nand3_1", "a21oi_2"], out), "hd", "no combinational timing from C")


# Loading

def test_load_round_trip(views):
    print("load_header and load_view")
    path = views["hd"] / "sky130_fd_sc_hd__mux2i_1.json"
    assert load_view(path) == json.loads(path.read_text())
    assert load_header(views["hd"] / "header.json")["kind"] == "header"


def test_load_refuses_missing_garbled_or_wrong_kind(views, tmp_path):
    print("load failures")
    with pytest.raises(CellViewError, match="no such file"):
        load_view(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"format": "helvchar-cellview/1", "kind": ')
    with pytest.raises(CellViewError, match="not valid JSON"):
        load_view(garbled)
    with pytest.raises(CellViewError):
        load_view(views["hd"] / "header.json")
    with pytest.raises(CellViewError):
        load_header(views["hd"] / "sky130_fd_sc_hd__nand3_1.json")
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"format": "something-else/1", "kind": "cell"}))
    with pytest.raises(CellViewError):
        load_view(other)


def test_format_name():
    print("format tag")
    assert cellview.FORMAT == "helvchar-cellview/1"
