# Liberty text of flip-flops

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParser

from helvchar.cellview import load_view
from helvchar.corner import make_corner
from helvchar.liberty import abc, writer
from helvchar.liberty.writer import LibertyError
from test_writer import CELLS, cell_record, groups, pins_of, views  # noqa: F401 (views: the module fixture of test_writer)

NS = 1e-9
PF = 1e-12

# written by `helvchar views hd --cells FILE` with FILE listing dfrtp_4, from the kit on this machine
DFRTP_4 = Path(__file__).parent / "cases" / "sky130_fd_sc_hd__dfrtp_4.json"

# made-up axes: three clock slews, two data slews, four loads, so that a transposed table cannot pass
CLOCK_SLEWS = [0.02 * NS, 0.4 * NS, 1.6 * NS]
DATA_SLEWS = [0.03 * NS, 0.9 * NS]
LOADS = [0.001 * PF, 0.01 * PF, 0.05 * PF, 0.3 * PF]


def made_up(base, rows, columns, sign=1.0):
    # every cell differs: the row adds tenths, the column hundredths of a ns
    return [[sign * (base + 0.1 * row + 0.01 * column) * NS for column in range(columns)] for row in range(rows)]


def delay_arc(related_pin, timing_type, sense, tables, when=None):
    return {"pin": "Q", "related_pin": related_pin, "timing_type": timing_type, "timing_sense": sense,
            "side_states": [], "converged": True, "rounds": 1, "index_1_s": CLOCK_SLEWS, "index_2_f": LOADS,
            "tables": tables, "worst": None, "checks": [], "when": when}


def check(pin, related_pin, timing_type, tables):
    pulse = timing_type == "min_pulse_width"
    return {"pin": pin, "related_pin": related_pin, "timing_type": timing_type, "index_1_s": CLOCK_SLEWS,
            "index_2_s": None if pulse else DATA_SLEWS, "tables": tables, "degrade_pct": 10.0}


def sequential_record(corner):
    rows, columns = len(CLOCK_SLEWS), len(LOADS)
    checks = (len(CLOCK_SLEWS), len(DATA_SLEWS))
    return {
        "cell": "sky130_fd_sc_hd__dfrtp_4", "library": "hd", "corner": corner.name, "vdd": corner.vdd,
        "temp": corner.temp, "extrapolated": corner.extrapolated, "runs": 40, "seconds": 12.0,
        "capacitance_f": {"CLK": {"rise": 1.8e-15, "fall": 1.7e-15}, "D": {"rise": 2.0e-15, "fall": 1.9e-15},
                          "RESET_B": {"rise": 3.1e-15, "fall": 3.0e-15}},
        "arcs": [
            delay_arc("CLK", "rising_edge", "non_unate", {
                "cell_rise": made_up(0.3, rows, columns), "rise_transition": made_up(0.05, rows, columns),
                "cell_fall": made_up(0.35, rows, columns), "fall_transition": made_up(0.04, rows, columns)}),
            delay_arc("RESET_B", "clear", "positive_unate", {
                "cell_fall": made_up(0.25, rows, columns), "fall_transition": made_up(0.03, rows, columns)}, "CLK"),
            delay_arc("RESET_B", "clear", "positive_unate", {
                "cell_fall": made_up(0.27, rows, columns), "fall_transition": made_up(0.02, rows, columns)}, "!CLK"),
        ],
        "constraints": [
            check("D", "CLK", "setup_rising", {"rise_constraint": made_up(0.12, *checks),
                                               "fall_constraint": made_up(0.18, *checks)}),
            check("D", "CLK", "hold_rising", {"rise_constraint": made_up(0.05, *checks, sign=-1),
                                              "fall_constraint": made_up(0.07, *checks, sign=-1)}),
            check("RESET_B", "CLK", "recovery_rising", {"rise_constraint": made_up(0.2, *checks)}),
            check("RESET_B", "CLK", "removal_rising", {"rise_constraint": made_up(0.15, *checks, sign=-1)}),
            check("CLK", "CLK", "min_pulse_width", {"rise_constraint": [0.21 * NS, 0.26 * NS, 0.43 * NS],
                                                    "fall_constraint": [0.31 * NS, 0.37 * NS, 0.52 * NS]}),
            check("RESET_B", "RESET_B", "min_pulse_width", {"fall_constraint": [0.41 * NS, 0.46 * NS, 0.63 * NS]}),
        ],
    }


CORNER = make_corner("tt", 0.9, 25)
NAME = f"sky130_fd_sc_hd__{CORNER.name}"


def library_with_flop(views, change=None):
    # the flip-flop beside the three combinational cells of tests/test_writer.py
    header, cells = views
    view = load_view(DFRTP_4)
    record = sequential_record(CORNER)
    if change is not None:
        change(view, record)
    pairs = [(cells[cell], cell_record(cell, cells[cell], CORNER)) for cell in CELLS] + [(view, record)]
    return writer.library_text(header, CORNER, NAME, pairs)


def cell_body(text, cell):
    start = text.index(f'    cell ("{cell}") {{\n')
    end = "\n    }\n"
    return text[start:text.index(end, start) + len(end)]


def pin_body(cell_text, pin):
    start = cell_text.index(f'        pin ("{pin}") {{\n')
    return cell_text[start:cell_text.index("\n        }\n", start)]


def timing_groups(pin_text):
    return re.findall(r"^            timing \(\) \{\n(.*?)\n            \}$", pin_text, re.M | re.S)


def numbers(text):
    return [float(value) for value in text.split(",")]


# Groups and templates

def test_ff_group_from_the_view(views):
    text = cell_body(library_with_flop(views), "sky130_fd_sc_hd__dfrtp_4")
    print(text[:text.index("pg_pin")])
    # the view keeps the kit's attribute order
    assert ('        ff ("IQ","IQ_N") {\n'
            '            clear : "!RESET_B";\n'
            '            clocked_on : "CLK";\n'
            '            next_state : "D";\n'
            '        }\n') in text
    assert text.count("ff (") == 1
    assert 'function : "IQ";' in pin_body(text, "Q")


def test_each_template_once(views):
    text = library_with_flop(views)
    names = [name for name, _ in groups(text, "lu_table_template") if name != "driver_waveform_template"]
    print(f"templates {names}")
    assert names == ["del_1_3_4", "del_1_7_7", "del_1_8_7", "del_1_9_7", "vio_3_2", "constraint_3"]
    bodies = dict(groups(text, "lu_table_template"))
    assert bodies["vio_3_2"].split("\n") == ['        variable_1 : "related_pin_transition";',
                                             '        variable_2 : "constrained_pin_transition";',
                                             '        index_1("1, 2, 3");',
                                             '        index_2("1, 2");']
    assert bodies["constraint_3"].split("\n") == ['        variable_1 : "related_pin_transition";',
                                                  '        index_1("1, 2, 3");']

    # every constraint table names the template of its own shape
    for kind in writer.CONSTRAINT_ORDER:
        for name, body in groups(text, kind):
            lengths = [len(found.split(",")) for found in re.findall(r'index_\d\("([^"]*)"\)', body)]
            assert name == writer.constraint_template_name(tuple(lengths)), (kind, name, lengths)


def test_setup_rows_are_clock_slews(views):
    text = pin_body(cell_body(library_with_flop(views), "sky130_fd_sc_hd__dfrtp_4"), "D")
    setup, hold = timing_groups(text)
    print(setup)
    assert 'related_pin : "CLK";' in setup and 'timing_type : "setup_rising";' in setup
    assert 'timing_type : "hold_rising";' in hold
    assert "violation_delay_degrade_pct : 10;" in setup
    ((name, body),) = groups(setup, "rise_constraint")
    assert name == "vio_3_2"
    assert numbers(re.search(r'index_1\("([^"]*)"\)', body).group(1)) == [0.02, 0.4, 1.6]
    assert numbers(re.search(r'index_2\("([^"]*)"\)', body).group(1)) == [0.03, 0.9]
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', body.split("values(", 1)[1])]
    assert rows == [[0.12, 0.13], [0.22, 0.23], [0.32, 0.33]]

    # hold may be negative
    ((_, body),) = groups(hold, "fall_constraint")
    assert [numbers(row) for row in re.findall(r'"([^"]*)"', body.split("values(", 1)[1])] == \
        [[-0.07, -0.08], [-0.17, -0.18], [-0.27, -0.28]]


def test_clear_has_only_its_fall_tables(views):
    text = pin_body(cell_body(library_with_flop(views), "sky130_fd_sc_hd__dfrtp_4"), "Q")
    clock, clear_high, clear_low = timing_groups(text)
    print(clear_high, clear_low)
    assert re.findall(r"^\s*(\w+) \(", clock, re.M) == list(writer.TABLE_ORDER)
    assert 'timing_type : "rising_edge";' in clock and 'timing_sense : "non_unate";' in clock
    assert "when" not in clock
    for clear, when, first in ((clear_high, "CLK", "0.25"), (clear_low, "!CLK", "0.27")):
        assert re.findall(r"^\s*(\w+) \(", clear, re.M) == ["cell_fall", "fall_transition"]
        assert 'related_pin : "RESET_B";' in clear and f'when : "{when}";' in clear
        assert 'timing_type : "clear";' in clear and 'timing_sense : "positive_unate";' in clear
        assert f'values( \\\n                        "{first}, ' in clear
    # max_transition over both arcs' transitions, max_capacitance the last load
    assert "max_transition : 0.28;" in text and "max_capacitance : 0.3;" in text


def largest_in_the_last_clear_arc(view, record):
    # the largest transition of Q inside the !CLK clear arc's fall_transition, away from its last corner
    record["arcs"][2]["tables"]["fall_transition"][1][2] = 0.61 * NS


def test_max_transition_of_q_is_the_largest_of_all_its_arcs(views):
    for change, expected in ((None, "0.28"), (largest_in_the_last_clear_arc, "0.61")):
        text = pin_body(cell_body(library_with_flop(views, change), "sky130_fd_sc_hd__dfrtp_4"), "Q")
        print(f"{change.__name__ if change else 'as made'}: max_transition {expected} expected")
        assert f"max_transition : {expected};" in text


def larger_last_load(index):
    # one arc of Q gets a fifth load of 0.5 pF, above the 0.3 pF that ends the others
    def change(view, record):
        arc = record["arcs"][index]
        arc["index_2_f"] = LOADS + [0.5 * PF]
        for table in arc["tables"].values():
            for row in table:
                row.append(row[-1] + 0.01 * NS)
    change.__name__ = f"larger_last_load_in_arc_{index}"
    return change


@pytest.mark.parametrize("index", [0, 1, 2], ids=["clock_arc", "first_clear_arc", "last_clear_arc"])
def test_max_capacitance_of_q_is_the_largest_last_load(views, index):
    top = LibertyParser().parse_liberty(library_with_flop(views, larger_last_load(index)))
    (cell,) = [group for group in top.get_groups("cell") if "dfrtp_4" in str(group.args[0])]
    written = float(pins_of(cell)["Q"]["max_capacitance"])
    print(f"0.5 pF last load in arc {index} of Q: max_capacitance {written}")
    assert written == pytest.approx(0.5, rel=1e-6)


def d_fall_above_rise(view, record):
    record["capacitance_f"]["D"] = {"rise": 1.9e-15, "fall": 2.6e-15}


def test_capacitance_of_the_flop_pins_read_back(views):
    top = LibertyParser().parse_liberty(library_with_flop(views, d_fall_above_rise))
    (cell,) = [group for group in top.get_groups("cell") if "dfrtp_4" in str(group.args[0])]
    pins = pins_of(cell)
    # CLK and RESET_B rise above fall, D the other way
    expected = {"CLK": (1.8e-3, 1.7e-3), "D": (1.9e-3, 2.6e-3), "RESET_B": (3.1e-3, 3.0e-3)}
    for name, (rise, fall) in expected.items():
        written = {key: float(pins[name][key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
        print(f"{name}: {written}")
        assert written["rise_capacitance"] == pytest.approx(rise, rel=1e-6)
        assert written["fall_capacitance"] == pytest.approx(fall, rel=1e-6)
        assert written["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-6)


def test_pins_of_the_flop(views):
    text = cell_body(library_with_flop(views), "sky130_fd_sc_hd__dfrtp_4")
    clock, data, reset = (pin_body(text, pin) for pin in ("CLK", "D", "RESET_B"))
    print(clock)
    assert 'clock : "true";' in clock and "max_transition : 1.6;" in clock
    (width,) = timing_groups(clock)
    assert 'timing_type : "min_pulse_width";' in width
    assert [name for name, _ in groups(width, "rise_constraint") + groups(width, "fall_constraint")] == \
        ["constraint_3", "constraint_3"]
    assert 'values("0.21, 0.26, 0.43");' in width and 'values("0.31, 0.37, 0.52");' in width

    # a pin without a delay arc gets no max_transition
    assert 'clock : "false";' in data and "max_transition" not in data
    assert [re.search(r'timing_type : "(\w+)"', group).group(1) for group in timing_groups(reset)] == \
        ["recovery_rising", "removal_rising", "min_pulse_width"]
    (reset_width,) = [group for group in timing_groups(reset) if "min_pulse_width" in group]
    assert "rise_constraint" not in reset_width and 'values("0.41, 0.46, 0.63");' in reset_width


# Readers

def test_opensta_reads_the_library(views, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) not found on PATH")
    (tmp_path / f"{NAME}.lib").write_text(library_with_flop(views))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {NAME}.lib\nreport_lib_cell {NAME}/sky130_fd_sc_hd__dfrtp_4\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", script.name], capture_output=True, text=True,
                            cwd=tmp_path, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    print(f"sta exit {result.returncode}\n{output}")
    assert result.returncode == 0
    assert not re.search(r"warning|error", output, re.I)

    # OpenSTA's names of the arcs it built
    for arc in ("setup", "hold", "recovery", "removal", "width", "Reg Clk to Q", "Reg Set/Clr"):
        assert re.search(rf"^\s*{arc}$", output, re.M), arc


def test_yosys_abc_reads_the_library(views, tmp_path):
    binary = shutil.which("yosys-abc")
    if binary is None:
        pytest.fail("yosys-abc not found on PATH")
    (tmp_path / f"{NAME}.lib").write_text(library_with_flop(views))
    result = subprocess.run([binary, "-c", f"read_lib {NAME}.lib"], capture_output=True, text=True,
                            cwd=tmp_path, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    print(f"yosys-abc exit {result.returncode}\n{output}")
    assert result.returncode == 0

    # ABC maps no flip-flop: it reads the three gates and skips the flop as sequential
    assert re.search(rf'^Library "{NAME}" from "[^"]*" has 3 cells \(1 skipped: 1 seq; 0 tri-state; 0 no func;',
                     output, re.M)
    expected = (r'======== ABC command line "read_lib ', rf'Library "{NAME}" from ',
                r"Warnings: genlib library reader cannot detect the "
                r"(buffer|invertor|AND2, NAND2, OR2, and NOR2) gate\.$",
                r"Some parts of the supergate-based technology mapper may not work correctly\.$")
    assert [line for line in output.splitlines()
            if line.strip() and not any(re.match(pattern, line) for pattern in expected)] == []


def test_abc_check_passes_a_library_with_a_flop(views, tmp_path):
    path = tmp_path / f"{NAME}.lib"
    path.write_text(library_with_flop(views))
    assert abc.read(path) == 4


def test_abc_check_fails_a_skip_that_is_not_sequential(views, tmp_path):
    # a dont_use cell beside the flip-flop: ABC skips two cells, one of them not sequential
    path = tmp_path / f"{NAME}.lib"
    text = library_with_flop(views)
    start = text.index('    cell ("')
    head = text.index("\n", start) + 1
    path.write_text(text[:head] + "        dont_use : true;\n" + text[head:])
    with pytest.raises(abc.AbcError, match="skipped 2 cells .1 sequential"):
        abc.read(path)


def test_liberty_parser_reads_the_library(views):
    top = LibertyParser().parse_liberty(library_with_flop(views))
    (cell,) = [group for group in top.get_groups("cell") if "dfrtp_4" in str(group.args[0])]
    (ff,) = cell.get_groups("ff")
    pins = pins_of(cell)
    print(f"liberty-parser: {len(top.get_groups('cell'))} cells, pins {sorted(pins)}")
    assert [str(name).strip('"') for name in ff.args] == ["IQ", "IQ_N"]
    assert len(top.get_groups("cell")) == 4
    assert [len(pins[pin].get_groups("timing")) for pin in ("CLK", "D", "Q", "RESET_B")] == [1, 2, 3, 3]


# Refused records and views

def pulse_width(value):
    def change(view, record):
        record["constraints"][4]["tables"]["fall_constraint"][1] = value
    change.__name__ = f"pulse_width_{value:g}"
    return change


def setup_transposed(view, record):
    table = record["constraints"][0]["tables"]["rise_constraint"]
    record["constraints"][0]["tables"]["rise_constraint"] = [list(column) for column in zip(*table)]


def hold_short_row(view, record):
    record["constraints"][1]["tables"]["fall_constraint"][2].pop()


def pulse_width_as_rows(view, record):
    record["constraints"][5]["tables"]["fall_constraint"] = [[value] for value in
                                                             record["constraints"][5]["tables"]["fall_constraint"]]


def recovery_not_finite(view, record):
    record["constraints"][2]["tables"]["rise_constraint"][1][0] = math.inf


def removal_not_a_number(view, record):
    record["constraints"][3]["tables"]["rise_constraint"][0][1] = float("nan")


def latch_view(view, record):
    view["latch"] = [{"names": ["IQ", "IQ_N"], "enable": "GATE", "data_in": "D"}]


def clear_without_tables(view, record):
    record["arcs"][1]["tables"] = {}


def clear_with_a_rise_table(view, record):
    record["arcs"][1]["tables"]["cell_rise"] = made_up(0.2, len(CLOCK_SLEWS), len(LOADS))


def without_hold(view, record):
    del record["constraints"][1]


def on_an_output(view, record):
    record["constraints"][0]["pin"] = "Q"


REFUSED = [
    (pulse_width(0.0), "pulse width that is not positive"),
    (pulse_width(-0.1 * NS), "pulse width that is not positive"),
    (setup_transposed, "setup_rising of D from CLK: rise_constraint is not 3 by 2"),
    (hold_short_row, "hold_rising of D from CLK: fall_constraint is not 3 by 2"),
    (pulse_width_as_rows, "fall_constraint is not 3 finite values"),
    (recovery_not_finite, "recovery_rising of RESET_B from CLK: rise_constraint holds a value that is not finite"),
    (removal_not_a_number, "removal_rising of RESET_B from CLK: rise_constraint holds a value that is not finite"),
    (latch_view, "latch"),
    (clear_without_tables, "RESET_B to Q: the arc has no table"),
    (clear_with_a_rise_table, "a clear arc carries cell_fall, fall_transition, not"),
    (without_hold, "lacks the kit's timing checks hold_rising of D from CLK$"),
    (on_an_output, "setup_rising names Q, which is not an input"),
]


@pytest.mark.parametrize("change, message", [pytest.param(*case, id=case[0].__name__) for case in REFUSED])
def test_refused(views, change, message):
    print(f"record or view changed by {change.__name__}")
    with pytest.raises(LibertyError, match=message) as error:
        library_with_flop(views, change)
    print(error.value)
