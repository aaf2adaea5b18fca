# Netlist step: each cell as drawn, or on its schematic where its layout can't be matched

import json
import re
import subprocess
import tomllib
from pathlib import Path

from . import netlist, pending
from .cellview import write_text
from .kit import library

EXTRACTED = "build/extracted"
ROW_PREFIX = "helvchar:netlist:"

# the only failures of signoff extract that leave a cell on its schematic
FALLBACK_REASONS = (
    ("layout mismatch", re.compile(r"the layout does not match the schematic: \S.*")),
    ("schematic device without a size", re.compile(r"\S+ \(\w+\) has no [wl]")),
)
# every line that signoff extract prints, one a cell
OUTCOME = re.compile(rf"^wrote {EXTRACTED}/(?P<cell>[\w.-]+)\.spice$|^FAIL  (?P<failed>[\w.-]+): (?P<reason>\S.*)$")


class ExtractionError(RuntimeError):
    pass


def _config(path, root="."):
    """Every table of a sign-off configuration and its includes, their paths taken from the project's root."""
    path = Path(root) / path
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no sign-off configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ExtractionError(f"{path}: not TOML: {error}") from None
    tables = [data]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables += _config(include, root)
    return tables


def schematic_cells(config, root="."):
    """Cells that a configuration gives sign-off on their schematic, by [[cell]] netlist: {cell: path}."""
    found = {}
    for table in _config(config, root):
        for entry in table.get("cell", []):
            if "netlist" in entry:
                if entry.get("name") in found or "name" not in entry:
                    raise ExtractionError(f"{config}: [[cell]] netlist entries need one name each: {entry}")
                found[entry["name"]] = entry["netlist"]
    return found


def run_extract(config, cells, root="."):
    """signoff extract on the cells: ({cell: extracted file}, {cell: reason it printed})."""
    root = Path(root)
    for cell in cells:
        (root / EXTRACTED / f"{cell}.spice").unlink(missing_ok=True)
    command = ["signoff", "extract", str(config), *cells]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ExtractionError("signoff is not on PATH; the netlist step needs signoff extract") from None
    printed = (result.stdout + result.stderr).splitlines()

    # one line a cell, each either a written file or a failure
    written, failed = {}, {}
    for line in printed:
        match = OUTCOME.match(line.rstrip())
        if not match:
            raise ExtractionError(f"signoff extract printed a line the netlist step can't read: {line!r} "
                                  f"(exit {result.returncode}; command: {' '.join(command)})")
        cell = match["cell"] or match["failed"]
        if cell not in cells or cell in written or cell in failed:
            raise ExtractionError(f"signoff extract reported {cell}, which was not asked for or was reported twice")
        if match["cell"]:
            path = root / EXTRACTED / f"{cell}.spice"
            if not path.is_file():
                raise ExtractionError(f"signoff extract says it wrote {path}, which does not exist")
            written[cell] = path
        else:
            failed[cell] = match["reason"].strip()
    unreported = [cell for cell in cells if cell not in written and cell not in failed]
    if unreported:
        raise ExtractionError(f"signoff extract said nothing of {', '.join(unreported)} "
                              f"(exit {result.returncode}): {printed[-5:]}")
    if result.returncode != (1 if failed else 0):
        raise ExtractionError(f"signoff extract exited {result.returncode} with {len(failed)} failed cells: "
                              f"{printed[-5:]}")
    return written, failed


def fallback_kind(reason):
    """Which allowed failure a reason is, or None for one that must stop the build."""
    for kind, pattern in FALLBACK_REASONS:
        if pattern.fullmatch(reason):
            return kind
    return None


def pending_row(cell, reason):
    return f"{ROW_PREFIX}{cell}  characterised on its schematic: signoff extract says: {reason}"


def check_fallbacks(config, cells, failed, configured, rows, out):
    """Stop unless the cells on their schematic are exactly those that the configuration and the pending list name."""
    for cell, reason in failed.items():
        if fallback_kind(reason) is None:
            raise ExtractionError(f"{cell}: signoff extract failed: {reason}. Only a layout that does not match its "
                                  "schematic, or a schematic that can't be matched, leaves a cell on its schematic")
    for cell in cells:
        if cell in failed and cell not in configured:
            raise ExtractionError(f"{cell}: its layout can't be matched ({failed[cell]}), but {config} has no "
                                  f"[[cell]] netlist for it, so sign-off would judge its extraction; add one with "
                                  f'netlist = "{Path(out).as_posix()}/{{cell}}.spice"')
        if cell in configured and cell not in failed:
            raise ExtractionError(f"{cell}: {config} gives it sign-off on its schematic by [[cell]] netlist, but it "
                                  "extracts; remove that entry so that it is judged as drawn")
    for cell in failed:
        given = configured[cell].replace("{cell}", cell)
        expected = (Path(out) / f"{cell}.spice").as_posix()
        if Path(given).as_posix() != expected:
            raise ExtractionError(f"{cell}: {config} gives sign-off the netlist {given}, not the file that is "
                                  f"characterised, {expected}")

    # a pending row for each cell on its schematic, and none for a cell that extracts
    keys = {key: reason for key, reason in rows}
    for cell in cells:
        key = ROW_PREFIX + cell
        if cell in failed and failed[cell] not in keys.get(key, ""):
            raise ExtractionError(f"{cell}: the pending list has no row {key} with the reason that signoff extract "
                                  f"printed; add: {pending_row(cell, failed[cell])}")
        if cell not in failed and key in keys:
            raise ExtractionError(f"{cell}: it extracts, but the pending list still holds {key}; remove that row")


def build(library_short, config, cells, out, pending_path, missing=(), refused=(), root="."):
    """Each listed cell's netlist in out, and out/netlists.json naming the source of each.

    A missing twin and a cell whose view was refused get a placeholder file in place of a netlist. Each file
    is rewritten only when it changes.
    """
    lib = library(library_short)
    out = Path(out)
    cells = [lib.cell(cell) for cell in cells]
    simulated = [cell for cell in cells if cell not in missing and cell not in refused]
    configured = {cell: path for cell, path in schematic_cells(config, root).items()
                  if cell.startswith(lib.name + "__")}
    stray = sorted(set(configured) - set(simulated))
    if stray:
        raise ExtractionError(f"{config} lists {', '.join(stray)} with [[cell]] netlist, which the cell list does "
                              "not simulate")
    if not simulated:
        raise ExtractionError(f"{lib.name}: no cell to extract")
    rows = pending.read(pending_path)
    written, failed = run_extract(config, simulated, root)
    check_fallbacks(config, simulated, failed, configured, rows, out)

    # keep each netlist as the characterisation reads it
    folder = Path(root) / out
    folder.mkdir(parents=True, exist_ok=True)
    record = {"library": lib.name, "config": str(config), "cells": {}}
    for cell in simulated:
        target = folder / f"{cell}.spice"
        if cell in written:
            text = written[cell].read_text()
            netlist.parse_cell(text, cell, written[cell])
            record["cells"][cell] = {"source": "extracted", "file": str(out / f"{cell}.spice")}
        else:
            subckt = netlist.parse_cell(netlist.cell_subckt(lib, cell), cell, lib.netlist)
            text = subckt.text(f"schematic netlist from {lib.netlist}; signoff extract says: {failed[cell]}")
            record["cells"][cell] = {"source": "schematic", "file": str(out / f"{cell}.spice"),
                                     "reason": failed[cell], "kind": fallback_kind(failed[cell])}
        write_text(target, text)

    # A missing twin or a refused cell gets a file without a netlist, so that make finds every listed
    # cell's file made and does not rerun the cell's steps on every build.
    for source, skipped in (("missing", missing), ("refused", refused)):
        for cell in skipped:
            record["cells"][cell] = {"source": source}
            write_text(folder / f"{cell}.spice", f"* {cell}: no netlist ({source})\n")

    # drop the netlists of cells no longer listed
    for stale in folder.glob(f"{lib.name}__*.spice"):
        if stale.stem not in cells:
            stale.unlink()
    write_text(folder / "netlists.json", json.dumps(record, indent=1) + "\n")
    return record


def load(path):
    """The record of a netlist step."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ExtractionError(f"{path}: no netlist step record; run the netlist step first") from None
    except json.JSONDecodeError as error:
        raise ExtractionError(f"{path}: not JSON: {error}") from None
    if not isinstance(record.get("cells"), dict):
        raise ExtractionError(f"{path}: no cells")
    return record
