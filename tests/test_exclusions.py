# Final check of the cells left out against the pending list

from pathlib import Path

import pytest

from helvchar import exclusions, pending

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "counter_shift.v"
HD = "sky130_fd_sc_hd__"
HDLL = "sky130_fd_sc_hdll__"
TWIN_ROW = f"helvchar:cells:{HDLL}dfxtp_1  missing twin: the sky130_fd_sc_hdll kit has no dfxtp_1"


def library(tmp_path, prefix, corner, written, excluded):
    """A merged library of the given cells (names only) and its .excluded list."""
    path = tmp_path / f"{prefix}{corner}.lib"
    cells = "".join(f'    cell ("{prefix}{cell}") {{\n    }}\n' for cell in written)
    path.write_text(f'library ("{prefix}{corner}") {{\n{cells}}}\n')
    path.with_suffix(".excluded").write_text("".join(line + "\n" for line in excluded))
    return path


def rows(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("".join(line + "\n" for line in lines))
    return pending.read(path)


def problems(tmp_path, path, *lines):
    found = exclusions.check_library(path, rows(tmp_path, *lines), DESIGN)
    print("problems:", found)
    return found


CI_HDLL = ["inv_1", "inv_8", "nand2_1", "nand3_1", "a21oi_2", "mux2i_1", "buf_1", "conb_1", "dfrtp_4"]
CI_HD = CI_HDLL + ["dfxtp_1"]


def test_the_ci_lists_pass(tmp_path):
    hdll = library(tmp_path, HDLL, "tt_025C_0v90", CI_HDLL,
                   [f"{HDLL}dfxtp_1 missing twin: the sky130_fd_sc_hdll kit has no dfxtp_1"])
    assert problems(tmp_path, hdll, TWIN_ROW) == []
    hd = library(tmp_path, HD, "tt_025C_0v90", CI_HD, [])
    assert problems(tmp_path, hd, TWIN_ROW) == []


def test_a_missing_twin_without_its_row_fails(tmp_path):
    hdll = library(tmp_path, HDLL, "tt_025C_0v90", CI_HDLL,
                   [f"{HDLL}dfxtp_1 missing twin: the sky130_fd_sc_hdll kit has no dfxtp_1"])
    (found,) = problems(tmp_path, hdll)
    assert f"{HDLL}dfxtp_1" in found and "no pending row" in found


MISS = f"{HD}nand3_1 table miss: B->Y cell_fall misses 4.2% (3.10 ps) between grid points at 25 by 25"


@pytest.mark.parametrize("row, passes", [
    (f"hd:liberty:{HD}nand3_1/tt_025C_0v90/present  table miss: B->Y cell_fall 4.2% between points", True),
    (f"helvchar:cells:{HD}nand3_1  table miss: B->Y cell_fall 4.2% between points", True),
    (None, False),
    # the row is for another corner, another cell, or another kind of exclusion
    (f"hd:liberty:{HD}nand3_1/tt_025C_1v80/present  table miss: B->Y cell_fall 4.2% between points", False),
    (f"hd:liberty:{HD}nand3_11/tt_025C_0v90/present  table miss: B->Y cell_fall 4.2% between points", False),
    (f"hd:liberty:{HD}nand3_1/tt_025C_0v90/present  failed: B->Y cell_fall 4.2% between points", False),
    (f"hd:liberty:{HD}nand3_1/tt_025C_0v90/present  misses B->Y cell_fall, table miss: 4.2%", False),
])
def test_a_planted_table_miss_passes_with_its_row_only(tmp_path, row, passes):
    path = library(tmp_path, HD, "tt_025C_0v90", [cell for cell in CI_HD if cell != "nand3_1"], [MISS])
    found = problems(tmp_path, path, *([row] if row else []))
    assert (found == []) == passes


@pytest.mark.parametrize("cell", ["inv_1", "nand2_1", "buf_1", "conb_1"])
def test_a_support_cell_left_out_fails_even_with_a_row(tmp_path, cell):
    line = f"{HD}{cell} table miss: A->Y cell_rise misses 3.2% (1.20 ps) between grid points at 25 by 7"
    path = library(tmp_path, HD, "tt_025C_0v90", [name for name in CI_HD if name != cell], [line])
    (found,) = problems(tmp_path, path, f"hd:liberty:{HD}{cell}/tt_025C_0v90/present  table miss: listed")
    assert "support cell" in found


def test_a_flip_flop_of_the_design_left_out_fails_even_with_a_row(tmp_path):
    line = f"{HD}dfxtp_1 failed: at characterise: made-up reason"
    path = library(tmp_path, HD, "tt_025C_0v90", [name for name in CI_HD if name != "dfxtp_1"], [line])
    (found,) = problems(tmp_path, path, f"helvchar:cells:{HD}dfxtp_1  failed: made-up reason")
    assert "flip-flop that the small design maps to" in found


@pytest.mark.parametrize("order", ["dfxtp_1_first", "dfxtp_4_first"])
def test_a_flip_flop_the_design_does_not_map_to_passes_with_a_row(tmp_path, order):
    # dfflibmap takes dfxtp_1 over dfxtp_4, whatever the order of the list
    written = [name for name in CI_HD if name != "dfxtp_1"]
    written = ["dfxtp_1"] + written if order == "dfxtp_1_first" else written + ["dfxtp_1"]
    line = f"{HD}dfxtp_4 failed: at characterise: made-up reason"
    path = library(tmp_path, HD, "tt_025C_0v90", written, [line])
    assert problems(tmp_path, path, f"helvchar:cells:{HD}dfxtp_4  failed: made-up reason") == []
    assert problems(tmp_path, path) != []


@pytest.mark.parametrize("order", ["refused_first", "refused_last"])
def test_a_refused_flip_flop_is_not_one_the_design_maps_to(tmp_path, order):
    # dfflibmap would take edfxtp_1 for the counter's enable, but helvchar never builds it, so the design
    # maps to dfxtp_1 and a mux instead
    lines = [f"{HD}edfxtp_1 refused: at reach: next_state '(D&DE) | (IQ&!DE)' is not a single pin",
             f"{HD}nand3_1 failed: at reach: made-up reason"]
    if order == "refused_last":
        lines.reverse()
    path = library(tmp_path, HD, "tt_025C_1v80", [cell for cell in CI_HD if cell != "nand3_1"], lines)
    assert problems(tmp_path, path, f"helvchar:cells:{HD}edfxtp_1  refused: not a single pin",
                    f"helvchar:cells:{HD}nand3_1  failed: made-up reason") == []
    given = {HD + "edfxtp_1", HD + "dfxtp_1", HD + "dfrtp_4"}
    assert exclusions.design_flip_flops("hd", given, DESIGN) == [f"{HD}dfrtp_4", f"{HD}edfxtp_1"]

    # dfxtp_1 itself is one the design maps to once edfxtp_1 is left aside
    failed = [line.replace("edfxtp_1 refused", "dfxtp_1 failed") if "edfxtp_1" in line else line for line in lines]
    path = library(tmp_path, HD, "tt_025C_1v80", [cell for cell in CI_HD if cell not in ("nand3_1", "dfxtp_1")],
                   failed)
    (found,) = problems(tmp_path, path, f"helvchar:cells:{HD}dfxtp_1  failed: not a single pin",
                        f"helvchar:cells:{HD}nand3_1  failed: made-up reason")
    assert "flip-flop that the small design maps to" in found


def test_a_refused_latch_needs_its_row(tmp_path):
    line = f"{HD}dlxtp_1 refused: at reach: {HD}dlxtp_1: latches are not built"
    path = library(tmp_path, HD, "tt_025C_1v80", CI_HD, [line])
    assert len(problems(tmp_path, path)) == 1
    assert problems(tmp_path, path, f"helvchar:cells:{HD}dlxtp_1  refused: latches are not built") == []


def test_the_design_maps_to_the_listed_flip_flops():
    hd = exclusions.design_flip_flops("hd", {HD + cell for cell in CI_HD}, DESIGN)
    hdll = exclusions.design_flip_flops("hdll", {HDLL + cell for cell in CI_HDLL}, DESIGN)
    print("hd:", hd, "hdll:", hdll)
    assert hd == [f"{HD}dfrtp_4", f"{HD}dfxtp_1"]
    assert hdll == [f"{HDLL}dfrtp_4"]
    assert exclusions.design_flip_flops("hd", {HD + "inv_1"}, DESIGN) == []
    with pytest.raises(exclusions.ExclusionError, match="not cells of"):
        exclusions.design_flip_flops("hd", {HD + "nocell_1"}, DESIGN)


def test_a_cell_both_written_and_left_out_fails(tmp_path):
    path = library(tmp_path, HD, "tt_025C_0v90", CI_HD, [f"{HD}nand3_1 failed: at reach: made-up reason"])
    (found,) = problems(tmp_path, path, f"helvchar:cells:{HD}nand3_1  failed: made-up reason")
    assert "the library holds it" in found


@pytest.mark.parametrize("damage", ["garbled", "unknown_kind", "no_excluded", "no_library", "no_corner"])
def test_a_missing_or_garbled_list_fails(tmp_path, damage):
    path = library(tmp_path, HD, "tt_025C_0v90", CI_HD, [])
    excluded = path.with_suffix(".excluded")
    if damage == "garbled":
        excluded.write_text(f"{HD}nand3_1 B->Y: cell_fall misses 4.2% between grid points\n")
    elif damage == "unknown_kind":
        excluded.write_text(f"{HD}nand3_1 dropped: no reason\n")
    elif damage == "no_excluded":
        excluded.unlink()
    elif damage == "no_library":
        path.unlink()
    else:
        path = path.rename(tmp_path / f"{HD}corner.lib")
        path.with_suffix(".excluded").write_text("")
    print("damage:", damage)
    with pytest.raises(exclusions.ExclusionError):
        exclusions.check_library(path, [], DESIGN)


def test_the_command_fails_on_a_problem_and_passes_without(tmp_path, capsys):
    path = library(tmp_path, HD, "tt_025C_0v90", [cell for cell in CI_HD if cell != "nand3_1"], [MISS])
    listed = tmp_path / "listed"
    listed.write_text(f"hd:liberty:{HD}nand3_1/tt_025C_0v90/present  table miss: 4.2% between points\n")
    empty = tmp_path / "empty"
    empty.write_text("# nothing pending\n")
    assert exclusions.main([str(path), "--pending", str(listed), "--design", str(DESIGN)]) == 0
    assert exclusions.main([str(path), "--pending", str(empty), "--design", str(DESIGN)]) == 1
    assert exclusions.main([str(path), "--pending", str(tmp_path / "absent"), "--design", str(DESIGN)]) == 1
    assert exclusions.main([str(path), "--pending", str(listed), "--design", str(tmp_path / "none.v")]) == 1
    print(capsys.readouterr().err)


def test_a_line_is_one_line():
    line = exclusions.line(f"{HD}inv_1", exclusions.FAILED, "ngspice said\n  something\n")
    assert line == f"{HD}inv_1 failed: ngspice said something"
    with pytest.raises(exclusions.ExclusionError):
        exclusions.line(f"{HD}inv_1", "dropped", "a reason")
    with pytest.raises(exclusions.ExclusionError):
        exclusions.line(f"{HD}inv_1", exclusions.FAILED, "  \n")
