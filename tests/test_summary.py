# Cell count printed at the end of the default build

import json
import re
import shutil
from pathlib import Path

import pytest

from helvchar import cli
from helvchar.liberty import summary

SAMPLE = Path(__file__).parent.parent / "lib" / "sky130_fd_sc_hd__tt_025C_0v90.lib"
CELLS = Path(__file__).parent.parent / "cells" / "ci.txt"


def library(tmp_path, excluded=""):
    path = tmp_path / SAMPLE.name
    shutil.copy(SAMPLE, path)
    path.with_suffix(".excluded").write_text(excluded)
    return path


def test_the_count_is_the_cell_list(tmp_path, capsys):
    path = library(tmp_path)
    cells, excluded, missing = summary.summary(path)
    listed = sorted(f"sky130_fd_sc_hd__{line.split('#')[0].strip()}" for line in CELLS.read_text().splitlines()
                    if line.split("#")[0].strip())
    print("cells:", cells)
    assert sorted(cells) == listed
    assert len(cells) == len(re.findall(r'^\s*cell\s*\(', path.read_text(), re.MULTILINE))
    assert excluded == [] and missing == []
    assert cli.main(["summary", str(path)]) == 0
    assert capsys.readouterr().out.endswith(f"helvchar: {path} holds {len(listed)} cells\n")


def test_excluded_cells_are_named_once(tmp_path, capsys):
    lines = ("sky130_fd_sc_hd__o21ai_1 table miss: A1->Y cell_rise misses 3.4% between grid points\n"
             "sky130_fd_sc_hd__o21ai_1 table miss: B1->Y cell_fall misses 3.1% between grid points\n"
             "sky130_fd_sc_hd__xor2_1 failed: at reach: made-up reason\n")
    path = library(tmp_path, lines)
    assert summary.summary(path)[1] == ["sky130_fd_sc_hd__o21ai_1", "sky130_fd_sc_hd__xor2_1"]
    assert cli.main(["summary", str(path)]) == 0
    assert "2 cells left out (sky130_fd_sc_hd__o21ai_1, sky130_fd_sc_hd__xor2_1)" in capsys.readouterr().out


def test_missing_twins_are_named_apart(tmp_path, capsys):
    # as helvchar merge writes them: a missed arc, then the missing twin
    lines = ("sky130_fd_sc_hd__o21ai_1 table miss: A1->Y cell_rise misses 3.4% between grid points\n"
             "sky130_fd_sc_hd__dfbbp_1 missing twin: the sky130_fd_sc_hd kit has no dfbbp_1\n")
    path = library(tmp_path, lines)
    assert summary.summary(path)[1:] == (["sky130_fd_sc_hd__o21ai_1"], ["sky130_fd_sc_hd__dfbbp_1"])
    assert cli.main(["summary", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "1 cells left out (sky130_fd_sc_hd__o21ai_1)" in out
    assert out.endswith("helvchar: 1 missing twin: sky130_fd_sc_hd__dfbbp_1\n")


def test_a_missing_twin_that_the_library_holds_fails(tmp_path):
    path = library(tmp_path, "sky130_fd_sc_hd__inv_1 missing twin: the sky130_fd_sc_hd kit has no inv_1\n")
    print("inv_1 listed as a missing twin")
    with pytest.raises(summary.SummaryError, match="inv_1 is listed as missing twin but the library holds it"):
        summary.summary(path)


@pytest.mark.parametrize("damage, message", [
    ("no_library", "no such library"),
    ("no_excluded", "no excluded list"),
    ("cut", "liberty-parser fails"),
    ("no_cells", "holds no cell"),
    ("excluded_but_present", "listed as table miss but the library holds it"),
    ("garbled_excluded", "unparsed line"),
])
def test_a_missing_or_garbled_library_fails(tmp_path, capsys, damage, message):
    path = library(tmp_path)
    text = path.read_text()
    if damage == "no_library":
        path.unlink()
    elif damage == "no_excluded":
        path.with_suffix(".excluded").unlink()
    elif damage == "cut":
        path.write_text(text[:len(text) // 2])
    elif damage == "no_cells":
        path.write_text(text[:text.index("    cell (")] + "}\n")
    elif damage == "garbled_excluded":
        path.with_suffix(".excluded").write_text("sky130_fd_sc_hd__inv_1 A->Y: cell_rise misses 3.2%\n")
    else:
        path.with_suffix(".excluded").write_text("sky130_fd_sc_hd__inv_1 table miss: A->Y cell_rise misses 3.2%\n")
    print("damage:", damage)
    with pytest.raises(summary.SummaryError, match=message):
        summary.summary(path)
    assert cli.main(["summary", str(path)]) == 1
    assert message in capsys.readouterr().err


def netlist_record(tmp_path, cells, schematic):
    entries = {f"sky130_fd_sc_hd__{cell}": {"source": "extracted"} for cell in cells}
    entries.update({f"sky130_fd_sc_hd__{cell}": {"source": "schematic", "reason": f"{cell} reason"}
                    for cell in schematic})
    path = tmp_path / "netlists.json"
    path.write_text(json.dumps({"cells": entries}))
    return path


def test_cells_on_their_schematic_are_named_with_the_reason(tmp_path, capsys):
    listed = [line.split("#")[0].strip() for line in CELLS.read_text().splitlines() if line.split("#")[0].strip()]
    record = netlist_record(tmp_path, [cell for cell in listed if cell != "a21oi_2"], ["a21oi_2"])
    assert cli.main(["summary", str(library(tmp_path)), "--netlists", str(record)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert f"helvchar: {len(listed) - 1} of them characterised as drawn (extracted)" in printed
    assert "helvchar: sky130_fd_sc_hd__a21oi_2 characterised on its schematic: a21oi_2 reason" in printed


def test_a_cell_the_netlist_record_does_not_name_fails(tmp_path):
    record = netlist_record(tmp_path, ["inv_1"], [])
    with pytest.raises(SystemExit, match="does not name the netlist of sky130_fd_sc_hd__"):
        cli.main(["summary", str(library(tmp_path)), "--netlists", str(record)])
