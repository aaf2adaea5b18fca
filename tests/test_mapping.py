# Design mapping checks

import dataclasses
import hashlib
import re
import shutil
from pathlib import Path

import pytest

from helvchar import mapping, pending

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "designs" / "counter_shift.v"
CONSTANT_DESIGN = CASES / "mapping_constant.v"
SAMPLES = sorted((ROOT / "lib").glob("*.lib"))

# A copy of lib/sky130_fd_sc_hd__tt_025C_0v90.lib as committed in 9de972f, written by helvchar merge
# and copied by make samples; it holds no flip-flop. Kept byte for byte, so its md5 is checked.
WRITTEN = CASES / "mapping_sky130_fd_sc_hd__tt_025C_0v90.lib"
WRITTEN_MD5 = "a51542d5a69fca591acd6dafd7b200ce"

# hand-written mapped netlists on WRITTEN's cells
MAPPED = CASES / "mapping_mapped.json"
FOREIGN = CASES / "mapping_foreign_cell.json"
INTERNAL = CASES / "mapping_internal_cell.json"
UNTIED = CASES / "mapping_untied_constant.json"

FLIP_FLOPS = 8
CELL_LIMIT = 60


def holds_flip_flops(path):
    return re.search(r"^\s*ff\s*\(", path.read_text(), re.MULTILINE) is not None


def without_cell(tmp_path, source, cell):
    """A copy of a library with one cell group cut out."""
    lines = source.read_text().splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if f'cell ("{cell}")' in line)
    depth, end = 0, start
    while True:
        depth += lines[end].count("{") - lines[end].count("}")
        end += 1
        if depth == 0:
            break
    path = tmp_path / source.name
    path.write_text("".join(lines[:start] + lines[end:]))
    return path


def test_written_copy_is_unmodified():
    digest = hashlib.md5(WRITTEN.read_bytes()).hexdigest()
    print("md5 of", WRITTEN.name, digest)
    assert digest == WRITTEN_MD5
    assert not holds_flip_flops(WRITTEN)


def test_library_without_flip_flops_is_pending(tmp_path, capsys):
    with pytest.raises(mapping.MissingCellKind) as caught:
        mapping.map_design(DESIGN, WRITTEN, tmp_path)
    error = caught.value
    print("reason:", error.reason)
    print("pending row:", error.pending_row)
    assert error.library == "sky130_fd_sc_hd__tt_025C_0v90"
    assert error.reason.startswith("sky130_fd_sc_hd__tt_025C_0v90 has no flip-flop cell for ")
    assert "$_DFFE_PP_ (4 flip-flops)" in error.reason and "$_DFF_PN0_ (4 flip-flops)" in error.reason
    assert error.pending_row == f"helvchar:mapping:sky130_fd_sc_hd__tt_025C_0v90  {error.reason}"
    row = pending.ROW.match(error.pending_row)
    assert row and row["key"] == "helvchar:mapping:sky130_fd_sc_hd__tt_025C_0v90"
    assert not list(tmp_path.glob("*.v")) and not list(tmp_path.glob("*.count"))

    # the command names the reason and the row, and exits 3
    capsys.readouterr()
    assert mapping.main([str(WRITTEN), "--design", str(DESIGN), "--out", str(tmp_path)]) == 3
    printed = capsys.readouterr()
    assert error.reason in printed.err
    assert f"  {error.pending_row}\n" in printed.out
    assert "Traceback" not in printed.out + printed.err


def test_library_without_tie_cell_is_pending(tmp_path, capsys):
    library = without_cell(tmp_path, WRITTEN, "sky130_fd_sc_hd__conb_1")
    with pytest.raises(mapping.MissingCellKind) as caught:
        mapping.map_design(CONSTANT_DESIGN, library, tmp_path / "out")
    print("reason:", caught.value.reason)
    assert caught.value.reason == "sky130_fd_sc_hd__tt_025C_0v90 has no tie cell for constant 0 (1 connection)"
    assert mapping.main([str(library), "--design", str(CONSTANT_DESIGN), "--out", str(tmp_path / "out")]) == 3


def test_combinational_design_maps_on_a_written_library(tmp_path, capsys):
    result = mapping.map_design(CONSTANT_DESIGN, WRITTEN, tmp_path)
    print("counts:", result.counts)
    cells = mapping.read_library(WRITTEN).cells
    assert set(result.counts) <= cells
    assert result.counts["sky130_fd_sc_hd__conb_1"] == 1
    assert result.flip_flops == 0
    assert result.total <= CELL_LIMIT
    assert result.verilog.is_file() and result.netlist.is_file()
    assert (tmp_path / "sky130_fd_sc_hd__tt_025C_0v90.count").read_text().startswith(f"total {result.total}\n")

    # the command prints one line of counts
    capsys.readouterr()
    assert mapping.main([str(WRITTEN), "--design", str(CONSTANT_DESIGN), "--out", str(tmp_path)]) == 0
    assert f"mapping: sky130_fd_sc_hd__tt_025C_0v90  {result.total} cells, 0 flip-flops: " in capsys.readouterr().out


@pytest.mark.parametrize("library", SAMPLES, ids=[path.stem for path in SAMPLES])
def test_design_maps_on_every_written_library(tmp_path, capsys, library):
    result = mapping.map_design(DESIGN, library, tmp_path)
    print(result.library, "counts:", result.counts)
    assert result.flip_flops == FLIP_FLOPS
    sequential = mapping.read_library(library).sequential
    assert sum(count for kind, count in result.counts.items() if kind in sequential) == FLIP_FLOPS
    assert sum(count for kind, count in result.counts.items() if kind.endswith("__conb_1")) == 1
    assert result.total <= CELL_LIMIT
    assert mapping.main([str(library), "--design", str(DESIGN), "--out", str(tmp_path)]) == 0


def test_missing_library_fails(tmp_path, capsys):
    with pytest.raises(mapping.MappingError, match="no such library"):
        mapping.map_design(DESIGN, tmp_path / "absent.lib", tmp_path)
    assert mapping.main([str(tmp_path / "absent.lib"), "--design", str(DESIGN), "--out", str(tmp_path)]) == 1
    assert "no such library" in capsys.readouterr().err


def test_garbled_library_fails(tmp_path, capsys):
    lines = WRITTEN.read_text().splitlines(keepends=True)
    cut = tmp_path / WRITTEN.name
    cut.write_text("".join(lines[:len(lines) // 2]))
    print("cut at line", len(lines) // 2, "of", len(lines))
    with pytest.raises(mapping.MappingError, match="liberty-parser fails"):
        mapping.map_design(DESIGN, cut, tmp_path / "out")
    assert mapping.main([str(cut), "--design", str(DESIGN), "--out", str(tmp_path / "out")]) == 1
    assert "liberty-parser fails" in capsys.readouterr().err


def test_yosys_absent_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("yosys") is None
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.map_design(DESIGN, WRITTEN, tmp_path)
    assert mapping.main([str(WRITTEN), "--design", str(DESIGN), "--out", str(tmp_path)]) == 1
    assert "yosys is not on PATH" in capsys.readouterr().err


def test_yosys_error_fails(tmp_path, capsys):
    broken = tmp_path / "broken.v"
    broken.write_text("module broken (input a, output y);\n  assign y = ~a\nendmodule\n")
    with pytest.raises(mapping.MappingError, match="yosys failed") as caught:
        mapping.map_design(broken, WRITTEN, tmp_path / "out")
    print("error:", caught.value)
    assert (tmp_path / "out" / "sky130_fd_sc_hd__tt_025C_0v90.log").is_file()
    assert not list((tmp_path / "out").glob("*.v"))


def test_checker_counts_a_clean_netlist():
    library = mapping.read_library(WRITTEN)
    counts = mapping.check(MAPPED, library, 0)
    print("counts:", counts)
    assert counts == {"sky130_fd_sc_hd__conb_1": 1, "sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__nand2_1": 1}


@pytest.mark.parametrize("netlist, flip_flops, message", [
    (FOREIGN, 0, r"cells not in sky130_fd_sc_hd__tt_025C_0v90: sky130_fd_sc_hd__nand2_2 \(1\)"),
    (INTERNAL, 1, r"Yosys internal cells remain: \$_AND_ \(1\), \$_DFF_P_ \(1\)"),
    (UNTIED, 0, r"1 constant connections left without a tie cell"),
    (MAPPED, 1, r"0 flip-flops mapped on sky130_fd_sc_hd__tt_025C_0v90, the design has 1"),
])
def test_checker_refuses_a_bad_netlist(netlist, flip_flops, message):
    library = mapping.read_library(WRITTEN)
    with pytest.raises(mapping.MappingError, match=message) as caught:
        mapping.check(netlist, library, flip_flops)
    print(netlist.name, "refused:", caught.value)


def test_checker_names_a_missing_tie_cell():
    library = dataclasses.replace(mapping.read_library(WRITTEN), high=None, low=None)
    with pytest.raises(mapping.MissingCellKind, match="has no tie cell for constant 1 \\(1 connection\\)"):
        mapping.check(UNTIED, library, 0)
