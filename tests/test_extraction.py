# Netlist step: signoff extract's outcomes, fallbacks to the schematic, and every way it stops

import json
import shutil
from pathlib import Path

import pytest

from helvchar import extraction, netlist

ROOT = Path(__file__).resolve().parents[1]
FAKE = Path(__file__).parent / "cases" / "fake_signoff"
INV = "sky130_fd_sc_hdll__inv_1"
A21OI = "sky130_fd_sc_hdll__a21oi_2"
CONB = "sky130_fd_sc_hdll__conb_1"
MISMATCH = ("the layout does not match the schematic: nfet_01v8: 5 in the layout, 3 in the schematic (parallel ones "
            "as one); 11 nets in the layout, 10 in the schematic")
INV_TEXT = """* sky130_fd_sc_hdll__inv_1, extracted by Magic
.subckt sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.18
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A Y 4.1e-16
.ends sky130_fd_sc_hdll__inv_1
"""


# Project roots with the sign-off configuration, as changed by each test

def project(folder, short="hdll", change=None):
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "signoff" / f"{short}.limits.toml", folder / "signoff")
    text = (ROOT / "signoff" / f"{short}.toml").read_text()
    if change:
        old, new = change
        assert old in text, old
        text = text.replace(old, new)
    (folder / "signoff" / f"{short}.toml").write_text(text)
    return folder


def pending_file(folder, rows):
    path = Path(folder) / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def kit_rows():
    return [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith(extraction.ROW_PREFIX)]


def fake(monkeypatch, folder, lines, exit_code, write=None):
    script = Path(folder) / "fake.json"
    script.write_text(json.dumps({"lines": lines, "exit": exit_code, "write": write or {}}))
    monkeypatch.setenv("FAKE_SIGNOFF_SCRIPT", str(script))
    monkeypatch.setenv("PATH", f"{FAKE}:/usr/bin:/bin")


# Reading what signoff extract prints

def test_written_and_failed_cells_are_read(tmp_path, monkeypatch):
    fake(monkeypatch, tmp_path, [f"wrote build/extracted/{INV}.spice", f"FAIL  {A21OI}: {MISMATCH}"], 1,
         write={INV: INV_TEXT})
    written, failed = extraction.run_extract("signoff/hdll.toml", [INV, A21OI], root=tmp_path)
    print(written, failed)
    assert written == {INV: tmp_path / "build/extracted" / f"{INV}.spice"}
    assert failed == {A21OI: MISMATCH}


@pytest.mark.parametrize("lines, exit_code, write, message", [
    ([f"wrote build/extracted/{INV}.spice", "Traceback (most recent call last):"], 1, {INV: INV_TEXT},
     "can't read"),
    ([f"wrote build/extracted/{INV}.spice"], 0, {}, "which does not exist"),
    ([f"wrote build/extracted/{INV}.spice"], 2, {INV: INV_TEXT}, "exited 2"),
    ([f"FAIL  {INV}: {MISMATCH}"], 0, {}, "exited 0 with 1 failed"),
    ([], 1, {}, f"said nothing of {INV}"),
    ([f"wrote build/extracted/{INV}.spice", f"wrote build/extracted/{INV}.spice"], 0, {INV: INV_TEXT},
     "reported twice"),
    ([f"wrote build/extracted/{CONB}.spice"], 0, {CONB: INV_TEXT}, "not asked for"),
], ids=["unparsed_line", "missing_file", "crash_exit", "exit_0_with_failure", "silent", "twice", "other_cell"])
def test_broken_run_stops(tmp_path, monkeypatch, lines, exit_code, write, message):
    fake(monkeypatch, tmp_path, lines, exit_code, write)
    with pytest.raises(extraction.ExtractionError, match=message) as caught:
        extraction.run_extract("signoff/hdll.toml", [INV], root=tmp_path)
    print(caught.value)


def test_signoff_not_on_path_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extraction.ExtractionError, match="signoff is not on PATH") as caught:
        extraction.run_extract("signoff/hdll.toml", [INV], root=tmp_path)
    print(caught.value)


def test_stale_extracted_file_is_not_taken(tmp_path, monkeypatch):
    # a file left by an earlier run must not pass for this run's output
    stale = tmp_path / "build/extracted" / f"{INV}.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text(INV_TEXT)
    fake(monkeypatch, tmp_path, [f"wrote build/extracted/{INV}.spice"], 0)
    with pytest.raises(extraction.ExtractionError, match="which does not exist"):
        extraction.run_extract("signoff/hdll.toml", [INV], root=tmp_path)


# Which failures leave a cell on its schematic

@pytest.mark.parametrize("reason, kind", [
    (MISMATCH, "layout mismatch"),
    ("rI12 (res_generic_po) has no w", "schematic device without a size"),
    ("MN0 (nfet_01v8) has no l", "schematic device without a size"),
    ("the layout does not match the schematic:", None),
    ("rI12 (res_generic_po) has no width", None),
    ("the schematic of sky130_fd_sc_hdll__nocell_1 has no .subckt sky130_fd_sc_hdll__nocell_1", None),
    ("magic: command not found", None),
])
def test_fallback_kind(reason, kind):
    print(f"{reason!r}: {extraction.fallback_kind(reason)}")
    assert extraction.fallback_kind(reason) == kind


def test_other_failure_stops_the_step(tmp_path, monkeypatch):
    root = project(tmp_path)
    fake(monkeypatch, tmp_path, [f"FAIL  {INV}: magic exited 139 (segmentation fault)", f"FAIL  {A21OI}: {MISMATCH}",
                                 f"FAIL  {CONB}: rI12 (res_generic_po) has no w"], 1)
    pending = pending_file(tmp_path, [])
    with pytest.raises(extraction.ExtractionError, match="Only a layout that does not match") as caught:
        extraction.build("hdll", "signoff/hdll.toml", [INV, A21OI, CONB], "build/hdll/netlists", pending,
                         root=root)
    print(caught.value)


def test_garbled_extracted_netlist_stops_the_step(tmp_path, monkeypatch):
    root = project(tmp_path)
    garbled = INV_TEXT.replace("Cw0 A Y 4.1e-16", "Cw0 A Y 4.1e-16 extra")
    fake(monkeypatch, tmp_path, [f"wrote build/extracted/{INV}.spice", f"FAIL  {A21OI}: {MISMATCH}",
                                 f"FAIL  {CONB}: rI12 (res_generic_po) has no w"], 1, write={INV: garbled})
    rows = [extraction.pending_row(A21OI, MISMATCH), extraction.pending_row(CONB, "rI12 (res_generic_po) has no w")]
    with pytest.raises(netlist.NetlistError, match="a capacitor line is NAME NODE NODE VALUE") as caught:
        extraction.build("hdll", "signoff/hdll.toml", [INV, A21OI, CONB], "build/hdll/netlists",
                         pending_file(tmp_path, rows), root=root)
    print(caught.value)


# The cells on their schematic against the configuration and the pending list, with signoff itself

CELLS = [INV, A21OI, CONB]


@pytest.fixture
def hdll_rows():
    rows = kit_rows()
    assert len(rows) == 2, rows
    return rows


def test_step_keeps_drawn_and_schematic_cells(tmp_path, hdll_rows):
    root = project(tmp_path)
    record = extraction.build("hdll", "signoff/hdll.toml", CELLS, "build/hdll/netlists",
                              pending_file(tmp_path, hdll_rows), missing=["sky130_fd_sc_hdll__dfxtp_1"], root=root)
    sources = {cell: entry["source"] for cell, entry in record["cells"].items()}
    print(sources)
    assert sources == {INV: "extracted", A21OI: "schematic", CONB: "schematic",
                       "sky130_fd_sc_hdll__dfxtp_1": "missing"}
    folder = root / "build/hdll/netlists"
    assert (folder / f"{INV}.spice").read_text() == (root / "build/extracted" / f"{INV}.spice").read_text()
    assert netlist.read_cell(folder / f"{INV}.spice", INV).capacitors
    a21oi = netlist.read_cell(folder / f"{A21OI}.spice", A21OI)
    assert [netlist.fingers(device) for device in a21oi.devices] == [2] * 6
    conb = netlist.read_cell(folder / f"{CONB}.spice", CONB)
    assert {device.get("w") for device in conb.devices} == {"0.48"}
    assert json.loads((folder / "netlists.json").read_text()) == record


def test_fallback_missing_from_the_configuration_stops(tmp_path, hdll_rows):
    entry = f'[[cell]]\nname = "{A21OI}"\nnetlist = "build/hdll/netlists/{{cell}}.spice"\n'
    root = project(tmp_path, change=(entry, ""))
    with pytest.raises(extraction.ExtractionError, match=rf"{A21OI}: .* has no \[\[cell\]\] netlist") as caught:
        extraction.build("hdll", "signoff/hdll.toml", CELLS, "build/hdll/netlists",
                         pending_file(tmp_path, hdll_rows), root=root)
    print(caught.value)


def test_configured_fallback_that_extracts_stops(tmp_path):
    entry = '\n[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\nnetlist = "build/hd/netlists/{cell}.spice"\n'
    root = project(tmp_path, "hd", change=("[[rebuilt]]", entry + "\n[[rebuilt]]"))
    with pytest.raises(extraction.ExtractionError, match="sky130_fd_sc_hd__inv_1: .* but it extracts") as caught:
        extraction.build("hd", "signoff/hd.toml", ["inv_1"], "build/hd/netlists", pending_file(tmp_path, []),
                         root=root)
    print(caught.value)


def test_configured_netlist_must_be_the_characterised_file(tmp_path, hdll_rows):
    old = f'name = "{CONB}"\nnetlist = "build/hdll/netlists/{{cell}}.spice"'
    root = project(tmp_path, change=(old, old.replace("netlists/{cell}", "{corner}/run/{cell}/{cell}")))
    with pytest.raises(extraction.ExtractionError, match="not the file that is characterised") as caught:
        extraction.build("hdll", "signoff/hdll.toml", CELLS, "build/hdll/netlists",
                         pending_file(tmp_path, hdll_rows), root=root)
    print(caught.value)


def test_fallback_without_its_pending_row_stops(tmp_path, hdll_rows):
    root = project(tmp_path)
    rows = [row for row in hdll_rows if A21OI not in row]
    with pytest.raises(extraction.ExtractionError, match=f"no row helvchar:netlist:{A21OI}") as caught:
        extraction.build("hdll", "signoff/hdll.toml", CELLS, "build/hdll/netlists", pending_file(tmp_path, rows),
                         root=root)
    print(caught.value)


def test_pending_row_of_a_cell_that_extracts_stops(tmp_path, hdll_rows):
    root = project(tmp_path)
    rows = hdll_rows + [extraction.pending_row(INV, MISMATCH)]
    with pytest.raises(extraction.ExtractionError, match=f"{INV}: it extracts, but the pending list") as caught:
        extraction.build("hdll", "signoff/hdll.toml", CELLS, "build/hdll/netlists", pending_file(tmp_path, rows),
                         root=root)
    print(caught.value)


def test_configured_cell_outside_the_cell_list_stops(tmp_path, hdll_rows):
    root = project(tmp_path)
    with pytest.raises(extraction.ExtractionError, match="which the cell list does not simulate") as caught:
        extraction.build("hdll", "signoff/hdll.toml", [INV, A21OI], "build/hdll/netlists",
                         pending_file(tmp_path, hdll_rows), root=root)
    print(caught.value)


@pytest.mark.parametrize("text, message", [(None, "no netlist step record"), ("{", "not JSON"),
                                           ('{"library": "x"}', "no cells")])
def test_missing_or_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "netlists.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.load(path)
