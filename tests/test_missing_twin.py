# Missing twins, from views to summary

import contextlib
import io
import json
from pathlib import Path

import pytest

from helvchar import cli
from helvchar.cellview import CellViewError, load_view, write_views
from helvchar.corner import load_corner
from helvchar.kit import library, pdk_root
from helvchar.liberty import summary
from test_cellview import fixture_text, make_pdk
from test_writer import cell_record

CORNER_FILE = Path(__file__).parent.parent / "corners" / "tt_025C_0v90.toml"
TWIN = "sky130_fd_sc_hdll__dfxtp_1"
REASON = "the sky130_fd_sc_hdll kit has no dfxtp_1"
CELLS = ("nand2_1", "inv_1", "dfxtp_1")


@pytest.fixture(scope="module")
def kit_views(tmp_path_factory):
    # hdll views from the kit on this machine: one parse of its Liberty for the module
    work = tmp_path_factory.mktemp("twin")
    (work / "cells.txt").write_text("".join(f"{cell}\n" for cell in CELLS))
    printed = io.StringIO()
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.delenv("PDK_ROOT", raising=False)
        code = cli.main(["views", "hdll", "--cells", str(work / "cells.txt"), "--out", str(work / "views")])
    return work, code, printed.getvalue()


def run(work, command, cell, *extra):
    return cli.main([command, "hdll", str(CORNER_FILE), cell, "--views", str(work / "views"),
                     "--netlists", str(work / "netlists"), "--models", str(work / "no_models.spice"),
                     "--run", str(work / "run" / command), "--out", str(work / command / f"{cell}.json"), *extra])


# Views

def test_views_write_a_missing_view(kit_views):
    work, code, printed = kit_views
    print(printed)
    assert code == 0
    assert printed.splitlines() == [f"helvchar: {TWIN} missing twin: {REASON}",
                                    f"helvchar: 2 cell views of sky130_fd_sc_hdll in {work / 'views'}; "
                                    "1 missing twin"]
    assert json.loads((work / "views" / f"{TWIN}.json").read_text()) == {
        "format": "helvchar-cellview/1", "kind": "missing", "library": "sky130_fd_sc_hdll", "name": TWIN,
        "reason": REASON}
    assert load_view(work / "views" / f"{TWIN}.json")["kind"] == "missing"
    assert load_view(work / "views" / "sky130_fd_sc_hdll__nand2_1.json")["kind"] == "cell"


@pytest.mark.parametrize("short", ["hd", "hdll"])
def test_a_name_in_neither_kit_fails(short, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    (tmp_path / "cells.txt").write_text("nand2_1\nnocell_1\n")
    print(f"{short}: nocell_1")
    assert cli.main(["views", short, "--cells", str(tmp_path / "cells.txt"), "--out", str(tmp_path / "views")]) == 1
    error = capsys.readouterr().err
    print(error)
    other = "hdll" if short == "hd" else "hd"
    assert f"has no cell sky130_fd_sc_{short}__nocell_1, and sky130_fd_sc_{other} has no " \
           f"sky130_fd_sc_{other}__nocell_1 either" in error
    assert not (tmp_path / "views").exists()


def kit_with_netlist(root, netlist_text=None):
    # the cut hd Liberty, with the kit's own netlist or the given text
    lib = library("hd")
    target = root / lib.netlist.relative_to(pdk_root())
    target.parent.mkdir(parents=True)
    if netlist_text is None:
        target.symlink_to(lib.netlist)
    else:
        target.write_text(netlist_text)
    return make_pdk(root, {"hd": fixture_text("hd")})


def test_a_netlist_cell_without_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    root = kit_with_netlist(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(root))
    print("inv_1: in the kit's netlist, not in the cut Liberty")
    with pytest.raises(CellViewError, match="sky130_fd_sc_hd__inv_1 is in the netlist .* but not in"):
        write_views("hd", ["nand3_1", "inv_1"], tmp_path / "views")
    assert not (tmp_path / "views").exists()


def test_a_cell_without_its_netlist_fails_at_reach(tmp_path, capsys):
    write_views("hd", ["nand3_1"], tmp_path / "views")
    print("nand3_1: in the views, no file of the netlist step")
    code = cli.main(["reach", "hd", str(CORNER_FILE), "sky130_fd_sc_hd__nand3_1", "--views", str(tmp_path / "views"),
                     "--netlists", str(tmp_path / "netlists"), "--models", str(tmp_path / "no_models.spice"),
                     "--run", str(tmp_path / "run"), "--out", str(tmp_path / "reach.json")])
    error = capsys.readouterr().err
    print(error)

    # the cell alone fails: its failure record stands in place of the reach, which make then remakes
    assert code == 0
    assert "sky130_fd_sc_hd__nand3_1: no netlist" in error and "run the netlist step" in error
    assert not (tmp_path / "reach.json").exists()
    record = json.loads((tmp_path / "reach.failed").read_text())
    assert record["step"] == "reach" and not record["refused"]
    assert "sky130_fd_sc_hd__nand3_1: no netlist" in record["failed"]


# Reach, ceiling and characterise

def test_reach_of_a_missing_twin(kit_views, capsys):
    work = kit_views[0]
    assert run(work, "reach", TWIN) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed == f"helvchar: {TWIN} at tt_025C_0v90: missing twin, {REASON}; nothing simulated\n"
    assert json.loads((work / "reach" / f"{TWIN}.json").read_text()) == {
        "cell": TWIN, "library": "hdll", "corner": "tt_025C_0v90", "missing": REASON, "written": False,
        "runs": 0, "seconds": 0, "wall_s": 0, "transition_s": None}
    assert not (work / "run").exists()


def test_ceiling_leaves_out_a_missing_twin(kit_views, tmp_path, capsys):
    work = kit_views[0]
    assert run(work, "reach", TWIN) == 0
    reach = tmp_path / "sky130_fd_sc_hdll__nand2_1.json"
    reach.write_text(json.dumps({"cell": "sky130_fd_sc_hdll__nand2_1", "corner": "tt_025C_0v90",
                                 "transition_s": 3.4e-8, "runs": 8, "seconds": 2.0, "wall_s": 1.0}))
    capsys.readouterr()
    assert cli.main(["ceiling", str(work / "reach" / f"{TWIN}.json"), str(reach),
                     "--out", str(tmp_path / "ceiling.json")]) == 0
    print(capsys.readouterr().out)
    ceiling = json.loads((tmp_path / "ceiling.json").read_text())
    assert ceiling == {"transition_s": 3.4e-8}

    # nothing left to take the ceiling from
    with pytest.raises(SystemExit, match="no cell of the list has a reach"):
        cli.main(["ceiling", str(work / "reach" / f"{TWIN}.json"), "--out", str(tmp_path / "none.json")])
    assert not (tmp_path / "none.json").exists()


def test_characterise_of_a_missing_twin(kit_views, capsys):
    work = kit_views[0]
    stale = work / "characterise" / f"{TWIN}.lib"
    stale.parent.mkdir(exist_ok=True)
    stale.write_text("left over\n")
    # the ceiling is never read for a missing twin
    assert run(work, "characterise", TWIN, "--reach", str(work / "no_reach.json"),
               "--ceiling", str(work / "no_ceiling.json")) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed == f"helvchar: {TWIN} at tt_025C_0v90: missing twin, {REASON}; nothing simulated\n"
    assert json.loads((work / "characterise" / f"{TWIN}.json").read_text()) == {
        "cell": TWIN, "library": "hdll", "corner": "tt_025C_0v90", "missing": REASON, "written": False,
        "runs": 0, "seconds": 0, "wall_s": 0}
    assert not stale.exists()
    assert not (work / "run").exists()


# Merge and summary

def records(work, corner, missed=False):
    # made-up tables for nand2_1 and inv_1, and the missing twin's record as characterise writes it
    folder = work / "records"
    folder.mkdir(exist_ok=True)
    for cell in ("nand2_1", "inv_1"):
        view = load_view(work / "views" / f"sky130_fd_sc_hdll__{cell}.json")
        record = {**cell_record(cell, view, corner), "library": "hdll", "written": True}
        if missed and cell == "inv_1":
            record["arcs"][0]["converged"] = False
            record["written"] = False
        (folder / f"{view['name']}.json").write_text(json.dumps(record))
    assert run(work, "characterise", TWIN, "--reach", str(work / "no_reach.json"),
               "--ceiling", str(work / "no_ceiling.json")) == 0
    (folder / f"{TWIN}.json").write_text((work / "characterise" / f"{TWIN}.json").read_text())
    return folder


def merge(work, folder, out, ceiling=1.5 * 1e-9):
    # the made-up records were made with a ceiling of 1.5 ns
    (work / "ceiling.json").write_text(json.dumps({"transition_s": ceiling}))
    return cli.main(["merge", "hdll", str(CORNER_FILE), "--cells", str(work / "cells.txt"),
                     "--views", str(work / "views"), "--records", str(folder), "--ceiling", str(work / "ceiling.json"),
                     "--out", str(out)])


def test_merge_and_summary_name_the_missing_twin(kit_views, tmp_path, capsys):
    work = kit_views[0]
    folder = records(work, load_corner(CORNER_FILE))
    out = tmp_path / "sky130_fd_sc_hdll__tt_025C_0v90.lib"
    capsys.readouterr()
    assert merge(work, folder, out) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.splitlines() == [f"helvchar: wrote {out} with 2 cells; 1 left out",
                                    f"helvchar: left out {TWIN} missing twin: {REASON}"]
    assert out.with_suffix(".excluded").read_text() == f"{TWIN} missing twin: {REASON}\n"
    assert TWIN not in out.read_text()

    assert summary.summary(out) == (["sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__nand2_1"], [], [TWIN])
    capsys.readouterr()
    assert cli.main(["summary", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed == f"helvchar: {out} holds 2 cells\nhelvchar: 1 missing twin: {TWIN}\n"


def test_a_missed_arc_is_still_listed_as_excluded(kit_views, tmp_path, capsys):
    work = kit_views[0]
    folder = records(work, load_corner(CORNER_FILE), missed=True)
    out = tmp_path / "sky130_fd_sc_hdll__tt_025C_0v90.lib"
    assert merge(work, folder, out) == 0
    lines = out.with_suffix(".excluded").read_text().splitlines()
    print("\n".join(lines))
    print("\n".join(lines))
    assert lines[0].startswith("sky130_fd_sc_hdll__inv_1 table miss: A->Y cell_rise misses 1.0% (")
    assert lines[0].endswith(" between grid points at 7 by 7")
    assert lines[1:] == [f"{TWIN} missing twin: {REASON}"]
    assert summary.summary(out) == (["sky130_fd_sc_hdll__nand2_1"], ["sky130_fd_sc_hdll__inv_1"], [TWIN])
    capsys.readouterr()
    assert cli.main(["summary", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "1 cells left out (sky130_fd_sc_hdll__inv_1)" in printed and f"1 missing twin: {TWIN}" in printed


def test_merge_refuses_a_record_that_disagrees_with_its_view(kit_views, tmp_path):
    work = kit_views[0]
    folder = records(work, load_corner(CORNER_FILE))
    nand2 = folder / "sky130_fd_sc_hdll__nand2_1.json"
    nand2.write_text(json.dumps({**json.loads(nand2.read_text()), "missing": REASON}))
    print("nand2_1 recorded as missing, its view a cell")
    with pytest.raises(SystemExit, match="sky130_fd_sc_hdll__nand2_1: the view and the record disagree"):
        merge(work, folder, tmp_path / "sky130_fd_sc_hdll__tt_025C_0v90.lib")


def test_merge_refuses_a_record_made_with_another_ceiling(kit_views, tmp_path):
    work = kit_views[0]
    folder = records(work, load_corner(CORNER_FILE))
    print("records made at 1.5 ns, corner ceiling 1.6 ns")
    with pytest.raises(SystemExit, match="sky130_fd_sc_hdll__nand2_1: its record was made with a slew ceiling"):
        merge(work, folder, tmp_path / "sky130_fd_sc_hdll__tt_025C_0v90.lib", ceiling=1.6e-9)
    assert not (tmp_path / "sky130_fd_sc_hdll__tt_025C_0v90.lib").exists()


def test_merge_lists_a_failed_and_a_refused_cell_and_writes_the_rest(kit_views, tmp_path, capsys):
    work = kit_views[0]
    folder = records(work, load_corner(CORNER_FILE))

    # failure records stand in place of the records of inv_1 and nand2_1
    for cell, refused in (("inv_1", False), ("nand2_1", True)):
        full = f"sky130_fd_sc_hdll__{cell}"
        (folder / f"{full}.json").unlink()
        (folder / f"{full}.failed").write_text(json.dumps(
            {"cell": full, "step": "reach", "refused": refused, "failed": f"made-up reason of {cell}"}))
    out = tmp_path / "sky130_fd_sc_hdll__tt_025C_0v90.lib"
    print("inv_1 failed, nand2_1 refused, dfxtp_1 missing")
    with pytest.raises(SystemExit, match="no cell of .* was built"):
        merge(work, folder, out)

    # with one cell left to write, the merge writes it and names the rest
    (folder / "sky130_fd_sc_hdll__nand2_1.failed").unlink()
    records(work, load_corner(CORNER_FILE))
    (folder / "sky130_fd_sc_hdll__inv_1.json").unlink()
    capsys.readouterr()
    assert merge(work, folder, out) == 0
    lines = out.with_suffix(".excluded").read_text().splitlines()
    print("\n".join(lines))
    assert lines == ["sky130_fd_sc_hdll__inv_1 failed: at reach: made-up reason of inv_1",
                     f"{TWIN} missing twin: {REASON}"]
    assert summary.summary(out) == (["sky130_fd_sc_hdll__nand2_1"], ["sky130_fd_sc_hdll__inv_1"], [TWIN])


def test_a_record_the_writer_refuses_fails_the_cell_alone(kit_views, tmp_path, monkeypatch, capsys):
    work = kit_views[0]
    full = "sky130_fd_sc_hdll__nand2_1"
    view = load_view(work / "views" / f"{full}.json")
    record = {**cell_record("nand2_1", view, load_corner(CORNER_FILE)), "library": "hdll"}
    record["capacitance_f"].pop("B")
    monkeypatch.setattr(cli.cellchar, "characterise", lambda *args: json.loads(json.dumps(record)))
    (tmp_path / "reach.json").write_text(json.dumps({"cell": full, "transition_s": 1e-9, "runs": 1}))
    (tmp_path / "ceiling.json").write_text(json.dumps({"transition_s": 1.5 * 1e-9}))
    out = tmp_path / "cells" / f"{full}.json"
    print("nand2_1 recorded without the capacitance of B")
    assert cli.main(["characterise", "hdll", str(CORNER_FILE), full, "--views", str(work / "views"),
                     "--netlists", str(work / "netlists"), "--models", str(work / "no_models.spice"),
                     "--run", str(tmp_path / "run"), "--reach", str(tmp_path / "reach.json"),
                     "--ceiling", str(tmp_path / "ceiling.json"), "--out", str(out)]) == 0
    print(capsys.readouterr().err)
    assert not out.exists() and not out.with_suffix(".lib").exists()
    failure = json.loads(out.with_suffix(".failed").read_text())
    assert failure["step"] == "characterise" and not failure["refused"]
    assert "input B has no measured capacitance" in failure["failed"]
