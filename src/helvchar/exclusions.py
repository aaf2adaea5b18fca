# Cells left out of a corner library

import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import pending
from .cellview import LIBERTY_CELL
from .kit import REFERENCE_CORNER, KitError, library

# how a cell comes to be left out, as each line of an .excluded list gives it
MISSING_TWIN = "missing twin"
REFUSED = "refused"
FAILED = "failed"
TABLE_MISS = "table miss"
KINDS = (MISSING_TWIN, REFUSED, FAILED, TABLE_MISS)

# the bench drivers and load, the ring, and the cells without which ABC or hilomap can't map
SUPPORT_CELLS = ("inv_1", "nand2_1", "buf_1", "conb_1")

LINE = re.compile(rf"^(?P<cell>\S+) (?P<kind>{'|'.join(KINDS)}): (?P<detail>\S.*)$")
CORNER = re.compile(r"^(tt|ss|ff|sf|fs)_n?\d{3}C_\d+v\d{2}$")
UNMAPPED = re.compile(r"^ERROR: FF \S+ \(type \$\w+\) cannot be legalized", re.MULTILINE)


class ExclusionError(RuntimeError):
    pass


def line(cell, kind, detail):
    """One line of an .excluded list; the detail is kept to one line."""
    if kind not in KINDS:
        raise ExclusionError(f"{cell}: unknown kind of exclusion {kind!r}")
    detail = " ".join(str(detail).split())
    if not detail:
        raise ExclusionError(f"{cell}: {kind} with no reason")
    return f"{cell} {kind}: {detail}"


def read(path):
    """The (cell, kind, detail) entries of an .excluded list; a line of any other form fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExclusionError(f"{path}: no excluded list; the library was not written by helvchar merge") from None
    entries = []
    for number, text_line in enumerate(text.splitlines(), start=1):
        if not text_line.strip():
            continue
        match = LINE.match(text_line.strip())
        if not match:
            raise ExclusionError(f"{path}:{number}: unparsed line: {text_line.strip()}")
        entries.append((match["cell"], match["kind"], match["detail"]))
    return entries


def corner_of(library_path):
    """The corner name of a merged library, from its file name LIB__CORNER.lib."""
    stem = Path(library_path).stem
    corner = stem.rpartition("__")[2]
    if not CORNER.match(corner):
        raise ExclusionError(f"{library_path}: the file name does not end in a corner name")
    return corner


def names(key, cell, corner):
    """Whether a pending key names the cell, at the library's corner where the key gives one."""
    tokens = re.split(r"[:/]", key)
    if cell not in tokens:
        return False
    corners = [token for token in tokens if CORNER.match(token)]
    return all(token == corner for token in corners)


def row_for(rows, cell, kind, corner):
    """The first pending row that names the cell with its kind of exclusion, or None."""
    for key, reason in rows:
        if names(key, cell, corner) and reason.startswith(f"{kind}:"):
            return key, reason
    return None


def base(cell):
    return cell.split("__", 1)[-1]


def kit_cells(short):
    """Cell names of the kit's reference Liberty, and its text."""
    try:
        text = library(short).read_liberty_text(REFERENCE_CORNER)
    except KitError as error:
        raise ExclusionError(str(error)) from None
    return LIBERTY_CELL.findall(text), text


def design_flip_flops(short, listed, design):
    """Flip-flops of the listed cells that Yosys' dfflibmap maps the small design to.

    The kit's reference Liberty stands in for the corner library, with every cell that is not given
    marked dont_use, so that a flip-flop that failed or missed a table still counts.
    """
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ExclusionError("yosys is not on PATH; the final check needs dfflibmap")
    design = Path(design).resolve()
    if not design.is_file():
        raise ExclusionError(f"{design}: no such design")
    cells, text = kit_cells(short)
    unknown = sorted(set(listed) - set(cells))
    if unknown:
        raise ExclusionError(f"{', '.join(unknown)}: not cells of {library(short).name}")

    with tempfile.TemporaryDirectory(prefix="helvchar-exclusions-") as folder:
        folder = Path(folder)
        (folder / "kit.lib").write_text(text)
        dont_use = "".join(f" -dont_use {cell}" for cell in cells if cell not in listed)
        (folder / "flops.ys").write_text(f'read_verilog "{design}"\nsynth -auto-top -flatten\n'
                                         f"dfflibmap -liberty kit.lib{dont_use}\nwrite_json flops.json\n")
        result = subprocess.run([yosys, "-q", "-s", "flops.ys"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr

        # with no listed flip-flop of a kind the design needs, it maps to none
        if UNMAPPED.search(output):
            return []
        if result.returncode != 0 or "ERROR" in output or not (folder / "flops.json").is_file():
            raise ExclusionError(f"dfflibmap of {design.name} on {library(short).name} failed "
                                 f"(exit {result.returncode}): {output.strip()[-300:]}")
        modules = json.loads((folder / "flops.json").read_text())["modules"]
    used = {cell["type"] for module in modules.values() for cell in module["cells"].values()}
    return sorted(used & set(listed))


def check_library(library_path, rows, design, report=print):
    """Problems of one library's .excluded list against the pending rows; [] when every entry is in order."""
    library_path = Path(library_path)
    if not library_path.is_file():
        raise ExclusionError(f"{library_path}: no such library")
    corner = corner_of(library_path)
    entries = read(library_path.with_suffix(".excluded"))
    text = library_path.read_text()
    written = set(LIBERTY_CELL.findall(text))
    short = next((short for short in ("hd", "hdll") if library_path.stem.startswith(library(short).name + "__")),
                 None)
    if short is None:
        raise ExclusionError(f"{library_path}: not a library of hd or hdll")

    # the flip-flops that the design maps to, among the listed cells that helvchar builds; a refused cell
    # can never be in the library, so the design is mapped without it
    listed = written | {cell for cell, kind, _ in entries if kind in (FAILED, TABLE_MISS)}
    flip_flops = design_flip_flops(short, listed, design)
    report(f"exclusions: {library_path.name}: {len(written)} cells written, {len(entries)} "
           f"{'entry' if len(entries) == 1 else 'entries'} of cells left out; "
           f"the small design maps to {', '.join(base(cell) for cell in flip_flops) or 'no flip-flop'}")

    problems = []
    for cell, kind, detail in entries:
        if cell in written:
            problems.append(f"{cell} is listed as {kind} but the library holds it")
            continue
        if kind != MISSING_TWIN and (base(cell) in SUPPORT_CELLS or cell in flip_flops):
            role = "support cell" if base(cell) in SUPPORT_CELLS else "flip-flop that the small design maps to"
            problems.append(f"{cell} ({kind}: {detail}) is a {role}; it can't be left out of {library_path.name}, "
                            "whatever the pending list says")
            continue
        found = row_for(rows, cell, kind, corner)
        if found is None:
            problems.append(f"{cell} ({kind}: {detail}) is left out of {library_path.name}, and no pending row "
                            f"names it with '{kind}:' at the start of its reason; list it, for example as "
                            f"helvchar:cells:{cell}  {kind}: <why>")
        else:
            report(f"exclusions: {cell} {kind}, listed as {found[0]}")
    return problems


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m helvchar.exclusions",
                                     description="Read every .excluded list against the pending list.")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--design", required=True, help="the small design, whose flip-flops must stay")
    arguments = parser.parse_args(argv)

    # every library, then one verdict
    problems = []
    try:
        rows = pending.read(arguments.pending)
        for path in arguments.libraries:
            problems += check_library(path, rows, arguments.design)
    except (ExclusionError, pending.PendingError) as error:
        print(f"exclusions: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"exclusions: error: {problem}", file=sys.stderr)
    if problems:
        print(f"exclusions: FAIL: {len(problems)} {'entry' if len(problems) == 1 else 'entries'} of the "
              ".excluded lists without a pending row, or of a cell that no library may lose", file=sys.stderr)
        return 1
    print(f"exclusions: every cell left out of {len(arguments.libraries)} "
          f"{'library' if len(arguments.libraries) == 1 else 'libraries'} stands on {arguments.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
