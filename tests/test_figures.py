# Kit-table error by cell and table

import json

import pytest

from helvchar import cli, figures

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
ROWS = [
    "sky130_fd_sc_hd__a21oi_2,B1-Y,combinational,cell_rise,0 0,110,100\n",
    "sky130_fd_sc_hd__a21oi_2,B1-Y,combinational,cell_rise,0 1,70,100\n",
    "sky130_fd_sc_hd__a21oi_2,B1-Y,combinational,cell_rise,1 0,105,100\n",
    "sky130_fd_sc_hd__a21oi_2,B1-Y,combinational,fall_transition,0 0,40,50\n",
    "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,12,10\n",
    "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,6 0,-13.5,-15\n",
]


def write(path, rows, header=HEADER):
    path.write_text(header + "".join(rows))
    return path


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_medians_by_cell_and_table(tmp_path, order):
    rows = ROWS if order == "as_written" else list(reversed(ROWS))
    errors = figures.kit_errors(write(tmp_path / "reference.csv", rows))
    lines = figures.summary_lines(errors)
    print("\n".join(lines))

    # errors 10, 30 and 5% give a median of 10%; the other tables hold one point each
    assert errors["a21oi_2"]["cell_rise"] == pytest.approx([0.10, 0.30, 0.05] if order == "as_written"
                                                            else [0.05, 0.30, 0.10])
    assert lines[1].split() == ["a21oi_2", "10.00%", "-", "-", "20.00%", "4"]
    # a negative delay is compared by magnitude: -13.5 against -15 ps is 10% off
    assert lines[2].split() == ["inv_1", "10.00%", "20.00%", "-", "-", "2"]


@pytest.mark.parametrize("rows, header, message", [
    ([], HEADER, "no compared point"),
    (ROWS, "cell,arc,table,own_ps\n", "no column kit_ps"),
    (["sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,12,0\n"], HEADER, "must be non-zero"),
    (["sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,12,nan\n"], HEADER, "must be non-zero"),
    (["sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,twelve,10\n"], HEADER, "cannot read"),
    (["sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0\n"], HEADER, "cannot read"),
    (["sky130_fd_sc_hd__inv_1,A-Y,combinational,rise_power,0 0,12,10\n"], HEADER, "unknown table"),
])
def test_garbled_reference_fails(tmp_path, rows, header, message):
    path = write(tmp_path / "reference.csv", rows, header)
    print(f"garbled: {message}")
    with pytest.raises(figures.FiguresError, match=message):
        figures.kit_errors(path)


CHECKS = [
    "sky130_fd_sc_hd__dfxtp_1,D-CLK,setup_rising,rise_constraint,0 0,60,50\n",
    "sky130_fd_sc_hd__dfxtp_1,D-CLK,hold_rising,fall_constraint,0 0,-30,-40\n",
    "sky130_fd_sc_hd__dfxtp_1,D-CLK,setup_rising,fall_constraint,1 0,90,100\n",
    "sky130_fd_sc_hd__dfxtp_1,CLK-CLK,min_pulse_width,rise_constraint,2,250,200\n",
]


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_timing_checks_stand_apart_from_the_tables(tmp_path, order):
    rows = ROWS + CHECKS if order == "as_written" else list(reversed(ROWS + CHECKS))
    path = write(tmp_path / "reference.csv", rows)
    tables = figures.kit_errors(path)
    checks = figures.kit_errors(path, constraints=True)
    lines = figures.summary_lines(checks, figures.CONSTRAINT_TYPES)
    print("\n".join(lines))
    assert "dfxtp_1" not in tables and sorted(tables) == ["a21oi_2", "inv_1"]
    # setup 20% and 10% off, median 15%; hold 25%; pulse width 25%
    assert lines[1].split() == ["dfxtp_1", "15.00%", "25.00%", "-", "-", "25.00%", "4"]


def test_timing_checks_fail_without_points_or_with_an_unknown_type(tmp_path):
    with pytest.raises(figures.FiguresError, match="no compared timing-check point"):
        figures.kit_errors(write(tmp_path / "reference.csv", ROWS), constraints=True)
    skew = "sky130_fd_sc_hd__dfxtp_1,D-CLK,skew_rising,rise_constraint,0 0,60,50\n"
    with pytest.raises(figures.FiguresError, match="unknown timing check"):
        figures.kit_errors(write(tmp_path / "reference.csv", ROWS + [skew]), constraints=True)


def test_figures_command_prints_the_timing_checks_apart(tmp_path, capsys):
    folder, path = report(tmp_path, {"kit_median_error_tt_025C_1v80_plain_pct": 8.08,
                                     "kit_median_error_tt_025C_1v80_constraints_pct": 40.81})
    write(folder / "models" / "reference.tt_025C_1v80.csv", ROWS + CHECKS + CLOCK_TO_Q)
    assert cli.main(["figures", str(path), "--configs", config(tmp_path, ["a21oi_2", "inv_1"])]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "kit_median_error_tt_025C_1v80_constraints_pct = 40.81" in printed
    assert "does not judge" in printed and "setup_rising" in printed
    assert "dfxtp_1    cell_fall at kit index 2 4: 1.101 of the kit's  outside 10% of the kit's" in printed


def test_missing_reference_fails(tmp_path):
    with pytest.raises(figures.FiguresError, match="no reference file"):
        figures.kit_errors(tmp_path / "reference.csv")


@pytest.mark.parametrize("figure, corner", [
    ("kit_median_error_tt_025C_1v80_plain_pct", "tt_025C_1v80"),
    ("kit_median_error_ss_n40C_1v28_extracted_pct", "ss_n40C_1v28"),
])
def test_corner_of_figure(figure, corner):
    assert figures.corner_of(figure) == corner


@pytest.mark.parametrize("figure", ["kit_median_error_tt_025C_1v80_setup_pct", "kit_median_error_pct"])
def test_unread_figure_name_fails(figure):
    with pytest.raises(figures.FiguresError, match="cannot read a corner"):
        figures.corner_of(figure)


def report(tmp_path, reported):
    folder = tmp_path / "signoff" / "hd"
    (folder / "models").mkdir(parents=True)
    path = folder / "report.json"
    path.write_text(json.dumps({"name": "hd", "figures": reported}))
    return folder, path


def config(tmp_path, schematic=()):
    # a sign-off configuration whose [[cell]] netlist entries name the cells on their schematic
    path = tmp_path / "hd.toml"
    entry = '[[cell]]\nname = "sky130_fd_sc_hd__{}"\nnetlist = "build/hd/netlists/{{cell}}.spice"\n'
    path.write_text("".join(entry.format(cell) for cell in schematic))
    return str(path)


def test_figures_command_prints_the_breakdown(tmp_path, capsys):
    folder, path = report(tmp_path, {"kit_median_error_tt_025C_1v80_plain_pct": 8.08})
    write(folder / "models" / "reference.tt_025C_1v80.csv", ROWS)
    assert cli.main(["figures", str(path), "--configs", config(tmp_path, ["a21oi_2", "inv_1"])]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "kit_median_error_tt_025C_1v80_plain_pct = 8.08" in printed
    assert "a21oi_2" in printed and "inv_1" in printed


@pytest.mark.parametrize("schematic", [["a21oi_2"], ["inv_1"]])
def test_figures_command_splits_the_extracted_and_plain_groups(tmp_path, capsys, schematic):
    folder, path = report(tmp_path, {"kit_median_error_tt_025C_1v80_extracted_pct": 6.1,
                                     "kit_median_error_tt_025C_1v80_plain_pct": 9.2})
    write(folder / "models" / "reference.tt_025C_1v80.csv", ROWS)
    assert cli.main(["figures", str(path), "--configs", config(tmp_path, schematic)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    extracted = printed[printed.index("extracted group"):printed.index("plain_pct")]
    plain = printed[printed.index("plain group"):]
    (other,) = {"a21oi_2", "inv_1"} - set(schematic)
    assert schematic[0] in plain and other not in plain
    assert other in extracted and schematic[0] not in extracted


def test_figures_command_fails_on_a_group_without_points(tmp_path, capsys):
    folder, path = report(tmp_path, {"kit_median_error_tt_025C_1v80_plain_pct": 9.2})
    write(folder / "models" / "reference.tt_025C_1v80.csv", ROWS)
    assert cli.main(["figures", str(path), "--configs", config(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no compared point of the plain group" in error


def test_figures_command_needs_a_configuration_a_report(tmp_path):
    _, path = report(tmp_path, {"kit_median_error_tt_025C_1v80_plain_pct": 9.2})
    with pytest.raises(SystemExit, match="one sign-off configuration a report"):
        cli.main(["figures", str(path), "--configs", config(tmp_path), config(tmp_path)])


def test_figures_command_without_reference_file_fails(tmp_path, capsys):
    _, path = report(tmp_path, {"kit_median_error_tt_025C_1v80_plain_pct": 8.08})
    assert cli.main(["figures", str(path), "--configs", config(tmp_path, ["a21oi_2"])]) == 1
    assert "no reference file" in capsys.readouterr().err


def test_figures_command_without_median_fails(tmp_path):
    _, path = report(tmp_path, {"cells": 8})
    with pytest.raises(SystemExit, match="no kit_median_error figure"):
        cli.main(["figures", str(path), "--configs", config(tmp_path)])


def test_figures_command_without_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="no sign-off report"):
        cli.main(["figures", str(tmp_path / "report.json"), "--configs", config(tmp_path)])


def test_comparison_table_by_cell_and_table(tmp_path):
    # the second build halves every error of the first
    first = write(tmp_path / "first.csv", ROWS + CHECKS)
    halved = [(",110,100", ",105,100"), (",70,100", ",85,100"), (",105,100", ",102.5,100"), (",40,50", ",45,50"),
              (",12,10", ",11,10"), (",-13.5,-15", ",-14.25,-15")]
    second = write(tmp_path / "second.csv", [row.replace(*change) for row, change in zip(ROWS, halved)] + CHECKS)
    lines = figures.comparison_lines([("one", first), ("two", second)])
    print("\n".join(lines))
    rows = {line.split(" | ")[0].strip("| `"): line.split(" | ")[1:] for line in lines[2:]}
    assert rows["a21oi_2"][0] == "10.0% / 5.0%"       # cell_rise: 10, 30, 5 % and 5, 15, 2.5 %
    assert rows["a21oi_2"][3] == "20.0% / 10.0%"      # fall_transition
    assert rows["inv_1"][1] == "20.0% / 10.0%" and rows["inv_1"][0] == "10.0% / 5.0%"
    assert rows["a21oi_2"][2] == "- / -"
    assert rows["all cells"][4].rstrip(" |") == "15.0% / 7.5%"
    assert rows["timing checks"][4].rstrip(" |") == "22.5% / 22.5%"     # 20, 25, 10 and 25 %


# Clock-to-Q against the kit's at its third clock slew and third and fifth loads

CLOCK_TO_Q = [
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,2 2,109.9,100\n",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,2 4,110.1,100\n",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_fall,2 2,89.8,100\n",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,cell_rise,2 3,150,100\n",
    "sky130_fd_sc_hd__dfxtp_1,CLK-Q,rising_edge,rise_transition,2 2,150,100\n",
]


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_clock_to_q_ratios_and_the_ten_percent_mark(tmp_path, order):
    rows = ROWS + CLOCK_TO_Q if order == "as_written" else list(reversed(ROWS + CLOCK_TO_Q))
    found = figures.clock_to_q(write(tmp_path / "reference.csv", rows))
    lines = figures.clock_to_q_lines(found)
    print("\n".join(lines))
    assert [(table, index) for _, table, index, _ in found] == [("cell_fall", "2 2"), ("cell_fall", "2 4"),
                                                                ("cell_rise", "2 2")]
    marked = {(table, index): "outside 10%" in line for (_, table, index, _), line in zip(found, lines)}
    assert marked == {("cell_fall", "2 2"): True, ("cell_fall", "2 4"): True, ("cell_rise", "2 2"): False}


@pytest.mark.parametrize("rows, message", [
    (ROWS, "no clock-to-Q point"),
    (ROWS + [CLOCK_TO_Q[0].replace("109.9", "fast")], "cannot read own_ps"),
    (ROWS + [CLOCK_TO_Q[0].replace(",100\n", ",0\n")], "must be positive"),
])
def test_clock_to_q_fails_without_points_or_on_garbled_ones(tmp_path, rows, message):
    with pytest.raises(figures.FiguresError, match=message):
        figures.clock_to_q(write(tmp_path / "reference.csv", rows))
    with pytest.raises(figures.FiguresError, match="no reference file"):
        figures.clock_to_q(tmp_path / "absent.csv")
