# The make flow with cells that fail, are refused, are added and are removed

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from helvchar import exclusions

pytestmark = pytest.mark.slow

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"
# At tt_025C_1v80 buf_1 reaches 1.73 ns and sets the ceiling, inv_8 (1.39 ns) and conb_1 (no arc) lie below
# it, and inv_1 (1.92 ns) lies above it.
START = ["buf_1", "inv_8"]


class Flow:
    """One hd library at one corner, built by the project's Makefile in a folder of the test's own."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.build = self.folder / "build"
        self.cells = self.folder / "cells.txt"
        self.pending = self.folder / "pending"
        shutil.copy(ROOT / "signoff" / "pending", self.pending)
        self.corner = self.build / "hd" / CORNER
        self.library = self.corner / f"sky130_fd_sc_hd__{CORNER}.lib"

    def listed(self, cells):
        self.cells.write_text("".join(cell + "\n" for cell in cells))

    def make(self):
        command = ["make", "--no-print-directory", "-j2", f"BUILD={self.build}", f"CELL_LIST={self.cells}",
                   f"PENDING={self.pending}", "LIBS=hd", f"CORNERS={CORNER}", "libraries"]
        environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS")}
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
        self.output = result.stdout + result.stderr
        print(f"make: exit {result.returncode}")
        print("\n".join(line[:200] for line in (result.stdout + result.stderr).splitlines()
                        if line.startswith(("helvchar:", "exclusions:"))))
        return result.returncode

    def files(self):
        """Every file of the library's build but the run folders, with its modification time."""
        found = {}
        for path in (self.build / "hd").rglob("*"):
            if path.is_file() and "run" not in path.relative_to(self.build).parts:
                found[str(path.relative_to(self.build / "hd"))] = path.stat().st_mtime_ns
        return found

    def excluded(self):
        return {(cell, kind) for cell, kind, _ in exclusions.read(self.library.with_suffix(".excluded"))}

    def written(self):
        return set(exclusions.LIBERTY_CELL.findall(self.library.read_text()))


def rewritten(before, after):
    """Files that a run wrote or removed, stamps left out."""
    return sorted(name for name in set(before) | set(after)
                  if not name.endswith(".stamp") and before.get(name) != after.get(name))


def cell_files(cell):
    full = PREFIX + cell
    return [f"cellview/{full}.json", f"netlists/{full}.spice", f"{CORNER}/reach/{full}.json",
            f"{CORNER}/cells/{full}.json", f"{CORNER}/cells/{full}.lib"]


def cell_records(cell):
    full = PREFIX + cell
    return [f"{CORNER}/reach/{full}.json", f"{CORNER}/cells/{full}.json", f"{CORNER}/cells/{full}.lib"]


MERGED = [f"{CORNER}/sky130_fd_sc_hd__{CORNER}.lib", f"{CORNER}/sky130_fd_sc_hd__{CORNER}.excluded"]


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    flow = Flow(tmp_path_factory.mktemp("flow"))
    flow.listed(START)
    assert flow.make() == 0
    print("cells written:", sorted(flow.written()))
    assert flow.written() == {PREFIX + cell for cell in START}
    assert flow.excluded() == set()
    # one progress line as each cell's arc finishes
    for cell, output in (("buf_1", "X"), ("inv_8", "Y")):
        assert re.search(rf"^helvchar: {PREFIX}{cell} at {CORNER}: A to {output} combinational done on \d+ x \d+, "
                         r"\d+ ngspice runs, [\d.]+ s$", flow.output, re.MULTILINE), cell
    return flow


def test_a_second_run_does_nothing(flow):
    before = flow.files()
    assert flow.make() == 0
    assert rewritten(before, flow.files()) == []


def test_a_cell_below_the_ceiling_rebuilds_itself_and_the_merge(flow):
    before = flow.files()
    flow.listed(START + ["conb_1"])
    assert flow.make() == 0
    changed = rewritten(before, flow.files())
    print("rewritten:", changed)

    # conb_1's files are new; the others and the ceiling keep their dates
    expected = [name for name in cell_files("conb_1") if not name.endswith(".lib")] + MERGED + \
        ["netlists/netlists.json"]
    assert sorted(set(expected) - {f"{CORNER}/cells/{PREFIX}conb_1.lib"}) == sorted(
        name for name in changed if not name.endswith(f"{PREFIX}conb_1.lib"))
    assert flow.written() == {PREFIX + cell for cell in START + ["conb_1"]}


def test_a_failed_cell_is_left_out_and_tried_again(flow):
    netlist = flow.build / "hd" / "netlists" / f"{PREFIX}inv_8.spice"
    original = netlist.read_text()
    before = flow.files()

    # plant a netlist whose output never falls
    netlist.write_text((CASES / "inv_8_stuck_high.spice").read_text())
    assert flow.make() != 0
    planted = flow.files()
    print("rewritten with the plant:", rewritten(before, planted))
    assert flow.excluded() == {(PREFIX + "inv_8", exclusions.FAILED)}
    assert flow.written() == {PREFIX + "buf_1", PREFIX + "conb_1"}
    assert not (flow.corner / "cells" / f"{PREFIX}inv_8.lib").exists()
    assert (flow.corner / "reach" / f"{PREFIX}inv_8.failed").is_file()
    assert not (flow.corner / "reach" / f"{PREFIX}inv_8.json").exists()
    others = [name for cell in ("buf_1", "conb_1") for name in cell_files(cell)] + [f"{CORNER}/ceiling.json"]
    assert not set(rewritten(before, planted)) & set(others)

    # the failure record is out of date on the next run, which simulates the mended cell alone
    netlist.write_text(original)
    assert flow.make() == 0
    changed = rewritten(planted, flow.files())
    print("rewritten after the mend:", changed)
    failures = [f"{CORNER}/reach/{PREFIX}inv_8.failed", f"{CORNER}/cells/{PREFIX}inv_8.failed"]
    assert sorted(changed) == sorted([f"netlists/{PREFIX}inv_8.spice"] + cell_records("inv_8") + failures + MERGED)
    assert flow.excluded() == set()
    assert flow.written() == {PREFIX + cell for cell in START + ["conb_1"]}


def test_a_latch_and_a_failed_reach_leave_the_rest_built(flow):
    netlist = flow.build / "hd" / "netlists" / f"{PREFIX}inv_8.spice"
    original = netlist.read_text()
    flow.listed(START + ["conb_1", "dlxtp_1"])
    try:
        # the latch is refused; a changed list runs the netlist step, so the plant goes in afterwards
        assert flow.make() != 0
        assert flow.excluded() == {(PREFIX + "dlxtp_1", exclusions.REFUSED)}
        netlist.write_text((CASES / "inv_8_stuck_high.spice").read_text())
        assert flow.make() != 0
        entries = exclusions.read(flow.library.with_suffix(".excluded"))
        print("excluded:", entries)
        assert flow.excluded() == {(PREFIX + "inv_8", exclusions.FAILED), (PREFIX + "dlxtp_1", exclusions.REFUSED)}
        assert flow.written() == {PREFIX + "buf_1", PREFIX + "conb_1"}

        # rows that name both with their kind let the final check pass
        rows = [f"helvchar:cells:{PREFIX}dlxtp_1  refused: latches are not built",
                f"helvchar:cells:{PREFIX}inv_8  failed: a planted netlist"]
        listed = flow.folder / "pending_listed"
        listed.write_text(flow.pending.read_text() + "\n".join(rows) + "\n")
        assert exclusions.main([str(flow.library), "--pending", str(flow.pending),
                                "--design", str(ROOT / "designs/counter_shift.v")]) == 1
        assert exclusions.main([str(flow.library), "--pending", str(listed),
                                "--design", str(ROOT / "designs/counter_shift.v")]) == 0
    finally:
        netlist.write_text(original)
        flow.listed(START + ["conb_1"])
    assert flow.make() == 0
    assert flow.excluded() == set()


def test_a_cell_above_the_ceiling_rebuilds_the_corner_and_a_removal_merges_again(flow):
    ceiling = flow.corner / "ceiling.json"
    old = ceiling.read_text()
    before = flow.files()
    flow.listed(START + ["conb_1", "inv_1"])
    assert flow.make() == 0
    raised = flow.files()
    changed = rewritten(before, raised)
    print("ceiling", old.split(), "->", ceiling.read_text().split())
    print("rewritten:", changed)
    assert ceiling.read_text() != old
    for cell in START + ["conb_1"]:
        assert set(cell_records(cell)[1:]) <= set(changed), cell
        assert set(cell_files(cell)[:3]).isdisjoint(changed), cell

    # every record now ends its slew axis at the new ceiling
    value = float(ceiling.read_text().split(":")[1].strip().rstrip("}"))
    for cell in START + ["inv_1"]:
        record = (flow.corner / "cells" / f"{PREFIX}{cell}.json").read_text()
        assert f'"ceiling_s": {value!r}' in record.replace("\n", " ") or f'"ceiling_s": {value}' in record

    # a cell taken off the list is merged out, and nothing else is rebuilt
    flow.listed(START + ["inv_1"])
    assert flow.make() == 0
    changed = rewritten(raised, flow.files())
    print("rewritten after the removal:", changed)
    assert sorted(changed) == sorted(MERGED + ["netlists/netlists.json", f"cellview/{PREFIX}conb_1.json",
                                               f"netlists/{PREFIX}conb_1.spice"])
    assert flow.written() == {PREFIX + cell for cell in START + ["inv_1"]}
