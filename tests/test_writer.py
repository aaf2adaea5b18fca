# Liberty text from characterisation records

import re
import shutil
import subprocess

import pytest
from liberty.parser import LibertyParser

from helvchar.cellview import load_header, load_view, write_views
from helvchar.characterise import grid
from helvchar.corner import make_corner
from helvchar.kit import library
from helvchar.liberty import abc, writer
from helvchar.liberty.writer import LibertyError
from test_cellview import fixture_text, make_pdk

NS = 1e-9
PF = 1e-12
CELLS = ("nand3_1", "a21oi_2", "mux2i_1")

# rows and columns of each arc's tables: two 9 by 7 arcs, one 8 by 7, the rest the kit's 7 by 7
SHAPES = {("nand3_1", "A"): (9, 7), ("nand3_1", "C"): (9, 7), ("a21oi_2", "B1"): (8, 7)}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    root = make_pdk(tmp_path_factory.mktemp("pdk"), {"hd": fixture_text("hd")})
    out = tmp_path_factory.mktemp("views")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(root))
        print("writing hd views of nand3_1, a21oi_2 and mux2i_1 from the cut fixture")
        write_views("hd", list(CELLS), out)
    header = load_header(out / "header.json")
    cells = {cell: load_view(out / f"{library('hd').cell(cell)}.json") for cell in CELLS}
    return header, cells


def table(slews, loads, intrinsic, per_slew, per_load):
    # a smooth made-up table in seconds, growing along both axes
    return [[(intrinsic + per_slew * slew / NS + per_load * load / PF) * NS for load in loads] for slew in slews]


def arc_record(cell, view_arc, pin="Y"):
    rows, columns = SHAPES.get((cell, view_arc["related_pin"]), (7, 7))

    # extend the kit's slews at their own last ratio
    slews = [value * NS for value in view_arc["index_1"]]
    while len(slews) < rows:
        slews = grid.extend_axis(slews, slews[-1] * 1.001)
    loads = [value * PF for value in view_arc["index_2"]][:columns]
    assert (len(slews), len(loads)) == (rows, columns)
    return {
        "pin": pin, "related_pin": view_arc["related_pin"], "timing_sense": view_arc["timing_sense"],
        "side_states": view_arc["side_states"], "converged": True, "rounds": 2,
        "index_1_s": slews, "index_2_f": loads,
        "tables": {"cell_rise": table(slews, loads, 0.03, 0.4, 6.0), "cell_fall": table(slews, loads, 0.02, 0.3, 4.0),
                   "rise_transition": table(slews, loads, 0.02, 0.8, 9.0),
                   "fall_transition": table(slews, loads, 0.01, 0.6, 5.0)},
        "worst": {"table": "cell_rise", "slew_s": slews[0], "load_f": loads[0], "simulated_s": 0.05 * NS,
                  "interpolated_s": 0.0505 * NS, "relative": 0.01},
        "checks": [],
    }


def cell_record(cell, view, corner):
    # the shape helvchar.characterise.cell.characterise returns
    (output,) = [pin for pin in view["pins"] if pin["direction"] == "output"]
    return {
        "cell": view["name"], "library": "hd", "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "extrapolated": corner.extrapolated, "ceiling_s": 1.5 * NS, "runs": 12, "seconds": 3.4,
        "capacitance_f": {name: {"rise": 1.7e-15 + 0.1e-15 * number, "fall": 1.6e-15 + 0.1e-15 * number}
                          for number, name in enumerate(view["inputs"])},
        "arcs": [arc_record(cell, arc, output["name"]) for arc in output["arcs"]],
    }


def records_of(views, corner, change=None):
    records = {cell: cell_record(cell, views[1][cell], corner) for cell in CELLS}
    if change is not None:
        change(records)
    return records


def library_of(views, corner, change=None, records=None):
    header, cells = views
    records = records or records_of(views, corner, change)
    name = f"sky130_fd_sc_hd__{corner.name}"
    return writer.library_text(header, corner, name, [(cells[cell], records[cell]) for cell in CELLS])


def groups(text, kind):
    # (name, body) of every flat group of this kind; tables and templates hold no nested braces
    return re.findall(rf'^\s*{kind} \("([^"]*)"\) \{{\n(.*?)\n\s*\}}', text, re.M | re.S)


def index_length(body, number):
    (found,) = re.findall(rf'index_{number}\("([^"]*)"\)', body)
    return len(found.split(","))


def attribute(text, key):
    (found,) = re.findall(rf"^\s*{key} : ([^;]*);", text, re.M)
    return found


# Templates

def test_one_template_per_shape(views):
    text = library_of(views, make_corner("tt", 1.8, 25))
    templates = groups(text, "lu_table_template")
    names = [name for name, _ in templates if name.startswith("del_1_")]
    print(f"templates {names}")
    assert names == ["del_1_7_7", "del_1_8_7", "del_1_9_7"]
    for name, body in templates:
        if name.startswith("del_1_"):
            rows, columns = map(int, name.split("_")[2:])
            assert (index_length(body, 1), index_length(body, 2)) == (rows, columns), name
            assert 'variable_1 : "input_net_transition"' in body
            assert 'variable_2 : "total_output_net_capacitance"' in body


def test_every_table_names_its_own_shape(views):
    text = library_of(views, make_corner("tt", 1.8, 25))
    used = set()
    count = 0
    for kind in writer.TABLE_ORDER:
        for name, body in groups(text, kind):
            rows, columns = index_length(body, 1), index_length(body, 2)
            values = re.findall(r'"([^"]*)"', body.split("values(", 1)[1])
            assert name == f"del_1_{rows}_{columns}", (kind, name, rows, columns)
            assert len(values) == rows and all(len(row.split(",")) == columns for row in values)
            used.add(name)
            count += 1
    arcs = sum(len(pin["arcs"] or []) for view in views[1].values() for pin in view["pins"] if "arcs" in pin)
    print(f"{count} tables of {arcs} arcs use {sorted(used)}")
    assert count == arcs * len(writer.TABLE_ORDER)
    assert used == {"del_1_7_7", "del_1_8_7", "del_1_9_7"}


# Values read back

def fall_above_rise(records):
    # one input whose fall capacitance is the larger, beside inputs whose rise is
    records["a21oi_2"]["capacitance_f"]["B1"] = {"rise": 1.2e-15, "fall": 2.9e-15}


def read_back(views, corner, change=None):
    """Parsed cells of the written library, by the short cell name, with their records."""
    records = records_of(views, corner, change)
    top = LibertyParser().parse_liberty(library_of(views, corner, records=records))
    parsed = {str(group.args[0]).strip('"').split("__")[-1]: group for group in top.get_groups("cell")}
    return parsed, records


def pins_of(cell_group):
    return {str(pin.args[0]).strip('"'): pin for pin in cell_group.get_groups("pin")}


def test_input_capacitance_read_back(views):
    parsed, records = read_back(views, make_corner("tt", 1.8, 25), fall_above_rise)
    larger = []
    for cell in CELLS:
        pins = pins_of(parsed[cell])
        assert sorted(records[cell]["capacitance_f"]) == sorted(views[1][cell]["inputs"])
        for name, measured in records[cell]["capacitance_f"].items():
            rise, fall = measured["rise"] / PF, measured["fall"] / PF
            written = {key: float(pins[name][key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
            print(f"{cell} {name}: rise {rise:.5f}, fall {fall:.5f} pF; written {written}")
            assert written["rise_capacitance"] == pytest.approx(rise, rel=1e-6)
            assert written["fall_capacitance"] == pytest.approx(fall, rel=1e-6)
            # the mean of both edges, neither the larger nor the smaller
            assert written["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-6)
            larger.append("rise" if rise > fall else "fall")
    assert set(larger) == {"rise", "fall"}


def test_combinational_tables_read_back(views):
    parsed, records = read_back(views, make_corner("tt", 1.8, 25))
    count = 0
    for cell in CELLS:
        # a non-unate pin has a positive and a negative arc: key by the sense too
        groups_by_arc = {}
        for name, pin in pins_of(parsed[cell]).items():
            for timing in pin.get_groups("timing"):
                key = (name, str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"'))
                assert key not in groups_by_arc, key
                groups_by_arc[key] = timing
        assert len(groups_by_arc) == len(records[cell]["arcs"])
        for arc in records[cell]["arcs"]:
            timing = groups_by_arc[(arc["pin"], arc["related_pin"], arc["timing_sense"])]
            for kind in writer.TABLE_ORDER:
                table = timing.get_group(kind)
                slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
                values = table.get_array("values")
                assert list(slews) == pytest.approx([slew / NS for slew in arc["index_1_s"]], rel=1e-6)
                assert list(loads) == pytest.approx([load / PF for load in arc["index_2_f"]], rel=1e-6)
                expected = [[value / NS for value in row] for row in arc["tables"][kind]]
                assert [list(row) for row in values] == [pytest.approx(row, rel=1e-6) for row in expected], \
                    (cell, arc["related_pin"], kind)
                count += 1
    print(f"{count} tables read back equal to their records")
    assert count == sum(len(records[cell]["arcs"]) for cell in CELLS) * len(writer.TABLE_ORDER)


@pytest.mark.parametrize("longer", [0, 1], ids=["first_arc_longer", "second_arc_longer"])
def test_input_max_transition_is_the_longest_slew_axis(views, longer):
    # mux2i_1 S drives Y through two arcs; one of them gets an eighth slew
    def extend(records):
        arc = [arc for arc in records["mux2i_1"]["arcs"] if arc["related_pin"] == "S"][longer]
        arc["index_1_s"] = grid.extend_axis(arc["index_1_s"], arc["index_1_s"][-1] * 1.001)
        for table in arc["tables"].values():
            table.append([value * 1.1 for value in table[-1]])
    parsed, records = read_back(views, make_corner("tt", 1.8, 25), extend)
    ends = [arc["index_1_s"][-1] / NS for arc in records["mux2i_1"]["arcs"] if arc["related_pin"] == "S"]
    written = float(pins_of(parsed["mux2i_1"])["S"]["max_transition"])
    print(f"S arcs end at {ends} ns; max_transition {written}")
    assert len(ends) == 2 and ends[longer] > ends[1 - longer]
    assert written == pytest.approx(ends[longer], rel=1e-6)


@pytest.mark.parametrize("larger", [0, -1], ids=["first_arc_larger", "last_arc_larger"])
def test_output_max_capacitance_is_the_largest_last_load(views, larger):
    # mux2i_1 Y has four arcs; one of them gets an eighth load, half as large again as the kit's last
    def extend(records):
        arc = records["mux2i_1"]["arcs"][larger]
        arc["index_2_f"] = arc["index_2_f"] + [arc["index_2_f"][-1] * 1.5]
        for table in arc["tables"].values():
            for row in table:
                row.append(row[-1] * 1.1)
    parsed, records = read_back(views, make_corner("tt", 1.8, 25), extend)
    ends = [arc["index_2_f"][-1] / PF for arc in records["mux2i_1"]["arcs"]]
    written = float(pins_of(parsed["mux2i_1"])["Y"]["max_capacitance"])
    print(f"Y arcs end at {ends} pF; max_capacitance {written}")
    assert len(ends) == 4
    assert all(ends[larger] > end for index, end in enumerate(ends) if index != larger % len(ends))
    assert written == pytest.approx(ends[larger], rel=1e-6)


# Corner in the header

@pytest.mark.parametrize("temp, extrapolated", [(130, True), (125.1, True), (-40.1, True), (125, False),
                                                (-40, False), (25, False)])
def test_extrapolated_comment(views, temp, extrapolated):
    corner = make_corner("tt", 1.8, temp)
    text = library_of(views, corner)
    comment = attribute(text, "comment")
    print(f"{corner.name}: {comment}")
    assert ("EXTRAPOLATED" in comment) is extrapolated
    assert text.count("EXTRAPOLATED") == int(extrapolated)


@pytest.mark.parametrize("vdd", [0.9, 1.44])
def test_corner_supply_in_header(views, vdd):
    corner = make_corner("ss", vdd, 100)
    text = library_of(views, corner)
    ((name, body),) = groups(text, "operating_conditions")
    print(f"operating_conditions {name}: {' '.join(body.split())}")
    assert name == corner.name
    assert float(attribute(body, "voltage")) == vdd
    assert float(attribute(body, "temperature")) == 100
    assert attribute(text, "default_operating_conditions") == f'"{corner.name}"'
    assert float(attribute(text, "nom_voltage")) == vdd
    assert float(attribute(text, "nom_temperature")) == 100

    # supplies at the corner's voltage, grounds at 0
    header, _ = views
    written = dict(re.findall(r'^\s*voltage_map\("([^"]+)", ([^)]*)\);', text, re.M))
    print(f"voltage_map {written}")
    assert list(written) == [entry["name"] for entry in header["voltage_map"]]
    for entry in header["voltage_map"]:
        if entry["ground"]:
            assert written[entry["name"]] == "0", entry
        else:
            assert float(written[entry["name"]]) == vdd, entry
    assert "1.8" not in " ".join(written.values())


# Refused records

def test_unconverged_arc_fails(views):
    def miss(records):
        arc = records["a21oi_2"]["arcs"][1]
        arc["converged"] = False
        arc["tables"] = None
    print("a21oi_2 A2 arc missed")
    with pytest.raises(LibertyError, match="A2 to Y missed"):
        library_of(views, make_corner("tt", 1.8, 25), miss)


def test_input_without_capacitance_fails(views):
    def drop(records):
        del records["nand3_1"]["capacitance_f"]["B"]
    print("nand3_1 B without capacitance")
    with pytest.raises(LibertyError, match="input B has no measured capacitance"):
        library_of(views, make_corner("tt", 1.8, 25), drop)


def short_row(records):
    records["nand3_1"]["arcs"][0]["tables"]["cell_fall"][4].pop()


def not_a_number(records):
    records["a21oi_2"]["arcs"][0]["tables"]["rise_transition"][2][3] = float("nan")


def other_corner(records):
    records["mux2i_1"]["corner"] = "tt_025C_1v80"
    records["mux2i_1"]["vdd"] = 1.8


@pytest.mark.parametrize("change", [short_row, not_a_number, other_corner], ids=lambda change: change.__name__)
def test_garbled_record_fails(views, change):
    print(f"record changed by {change.__name__}")
    with pytest.raises(LibertyError):
        library_of(views, make_corner("tt", 0.9, 25), change)


# Reading by ABC

def read_with_abc(text, path):
    abc = shutil.which("yosys-abc")
    if abc is None:
        pytest.fail("yosys-abc not found on PATH")
    path.write_text(text)

    # read_lib is verbose by default; its -v turns the summary line off
    result = subprocess.run([abc, "-c", f"read_lib {path}"], capture_output=True, text=True, cwd=path.parent)
    return result, result.stdout + result.stderr


def test_abc_reads_the_library(views, tmp_path):
    corner = make_corner("tt", 0.9, 25)
    name = f"sky130_fd_sc_hd__{corner.name}"
    result, output = read_with_abc(library_of(views, corner), tmp_path / f"{name}.lib")
    print(f"yosys-abc exit {result.returncode}\n{output}")
    assert result.returncode == 0
    assert re.search(rf'^Library "{name}" from "[^"]*" has 3 cells \(0 skipped', output, re.M)

    # three cells hold no buffer, inverter or two-input gate, which ABC's mapper warns of; any other line fails
    expected = (r'======== ABC command line "read_lib ', rf'Library "{name}" from ',
                r"Warnings: genlib library reader cannot detect the "
                r"(buffer|invertor|AND2, NAND2, OR2, and NOR2) gate\.$",
                r"Some parts of the supergate-based technology mapper may not work correctly\.$")
    unexpected = [line for line in output.splitlines()
                  if line.strip() and not any(re.match(pattern, line) for pattern in expected)]
    assert unexpected == []


def test_abc_refuses_a_template_shorter_than_its_table(views, tmp_path):
    # a 9-point table under the 7-point template: ABC aborts on the index length
    text = library_of(views, make_corner("tt", 0.9, 25))
    wrong, count = re.subn(r'^(\s*)(cell_rise|rise_transition|cell_fall|fall_transition) \("del_1_9_7"\)',
                           r'\1\2 ("del_1_7_7")', text, flags=re.M)
    assert count == 2 * len(writer.TABLE_ORDER)
    result, output = read_with_abc(wrong, tmp_path / "wrong_template.lib")
    print(f"yosys-abc exit {result.returncode}\n{output}")
    assert result.returncode != 0 or re.search(r"assert|error", output, re.I)
    assert not re.search(r'Library "[^"]*" from "[^"]*" has 3 cells', output)


# The project's own reader check, as make check runs it on every written library

def test_abc_check_passes_a_written_library(views, tmp_path):
    corner = make_corner("tt", 0.9, 25)
    path = tmp_path / "good.lib"
    path.write_text(library_of(views, corner))
    cells = abc.read(path)
    print(f"abc.read: {cells} cells")
    assert cells == 3


def test_abc_check_fails_a_missing_library(tmp_path):
    print("no file")
    with pytest.raises(abc.AbcError, match="no such library"):
        abc.read(tmp_path / "absent.lib")


def test_abc_check_fails_a_garbled_library(views, tmp_path):
    corner = make_corner("tt", 0.9, 25)
    text = library_of(views, corner)
    path = tmp_path / "cut.lib"
    path.write_text(text[: len(text) // 2])
    print("library cut in half")
    with pytest.raises(abc.AbcError):
        abc.read(path)


def test_abc_check_fails_a_short_template(views, tmp_path):
    corner = make_corner("tt", 0.9, 25)
    text = library_of(views, corner)
    shapes = sorted(set(re.findall(r"del_1_(\d+)_(\d+)", text)))
    rows, columns = shapes[0]
    wrong = text.replace(f'index_1("{", ".join(str(k) for k in range(1, int(rows) + 1))}")',
                         f'index_1("{", ".join(str(k) for k in range(1, int(rows)))}")', 1)
    assert wrong != text
    path = tmp_path / "short.lib"
    path.write_text(wrong)
    print(f"template del_1_{rows}_{columns} given {int(rows) - 1} index points")
    with pytest.raises(abc.AbcError):
        abc.read(path)


def test_library_without_arcs_defines_no_waveform(views):
    # conb_1 alone: no slew axis, so no driver waveform and no default_max_transition is made up
    header, _ = views
    corner = make_corner("tt", 0.9, 25)
    view = {"name": "sky130_fd_sc_hd__conb_1", "area": 3.7536, "cell_footprint": "sky130_fd_sc_hd__conb",
            "pg_pins": [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}],
            "pins": [{"name": "HI", "direction": "output", "function": "1"},
                     {"name": "LO", "direction": "output", "function": "0"}]}
    record = {"cell": view["name"], "corner": corner.name, "arcs": [], "capacitance_f": {}}
    text = writer.cell_text(view, record)
    print(text)
    assert 'function : "1"' in text and "timing" not in text
    assert writer.shapes_of(record) == []
    whole = writer.library_text(header, corner, f"sky130_fd_sc_hd__{corner.name}", [(view, record)])
    assert "normalized_driver_waveform" not in whole and "default_max_transition" not in whole
    assert "lu_table_template" not in whole
