# Design mapping on a corner library

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import EscapedString

SEQUENTIAL = re.compile(r"^\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_")
UNLEGALIZED = re.compile(r"^ERROR: FF \S+ \(type (\$\w+)\) cannot be legalized: (.+)$", re.MULTILINE)
YOSYS_ERROR = re.compile(r"^ERROR: .*$", re.MULTILINE)
YOSYS_WARNING = re.compile(r"^Warning: .*$", re.MULTILINE)
FINISHED = re.compile(r"^End of script\.", re.MULTILINE)
VERSION = re.compile(r"^ ?Yosys (\S+)", re.MULTILINE)


class MappingError(RuntimeError):
    pass


class MissingCellKind(RuntimeError):
    """The library has no cell of a kind that the design needs; the mapping is pending, not broken."""

    def __init__(self, library, reason):
        super().__init__(reason)
        self.library = library
        self.reason = reason

    @property
    def pending_row(self):
        return f"helvchar:mapping:{self.library}  {self.reason}"


@dataclass
class Library:
    path: Path
    name: str
    cells: set
    sequential: set
    high: tuple | None
    low: tuple | None


@dataclass
class Mapping:
    library: str
    counts: dict
    flip_flops: int
    verilog: Path
    netlist: Path

    @property
    def total(self):
        return sum(self.counts.values())


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def read_library(path):
    """Cell names, sequential cells and tie cells of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"{path}: no such library")
    try:
        top = LibertyParser().parse_liberty(path.read_text())
    except Exception as error:
        raise MappingError(f"{path}: liberty-parser fails: {error}") from None
    if top.group_name != "library" or not top.args:
        raise MappingError(f"{path}: the top group is '{top.group_name}', not a named library")

    # find sequential and tie cells
    cells, sequential, high, low = set(), set(), None, None
    for cell in top.get_groups("cell"):
        name = text(cell.args[0])
        cells.add(name)
        if cell.get_groups("ff") or cell.get_groups("latch"):
            sequential.add(name)
        for pin in cell.get_groups("pin"):
            if text(pin.get("direction")) != "output" or pin.get("function") is None:
                continue
            function = text(pin.get("function")).strip()
            if function == "1" and high is None:
                high = (name, text(pin.args[0]))
            if function == "0" and low is None:
                low = (name, text(pin.args[0]))
    if not cells:
        raise MappingError(f"{path}: the library holds no cell")
    return Library(path, text(top.args[0]), cells, sequential, high, low)


def counted(count, noun):
    plural = {"latch": "latches", "library": "libraries"}.get(noun, noun + "s")
    return f"{count} {plural if count != 1 else noun}"


def module_of(netlist):
    """The one module of a Yosys JSON netlist."""
    try:
        modules = json.loads(Path(netlist).read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"{netlist}: not a Yosys JSON netlist: {error}") from None
    if len(modules) != 1:
        raise MappingError(f"{netlist}: {len(modules)} modules, expected the flattened top alone")
    return next(iter(modules.values()))


def design_flip_flops(netlist):
    """Flip-flops and latches of the synthesised design, by Yosys cell type."""
    return Counter(cell["type"] for cell in module_of(netlist)["cells"].values() if SEQUENTIAL.match(cell["type"]))


def check(netlist, library, flip_flops):
    """Check a mapped netlist against its library and return the count per cell type."""
    module = module_of(netlist)
    counts = Counter(cell["type"] for cell in module["cells"].values())

    # refuse internal and foreign cells
    internal = sorted(kind for kind in counts if kind.startswith("$"))
    if internal:
        raise MappingError(f"{netlist}: Yosys internal cells remain: "
                           + ", ".join(f"{kind} ({counts[kind]})" for kind in internal))
    foreign = sorted(kind for kind in counts if kind not in library.cells)
    if foreign:
        raise MappingError(f"{netlist}: cells not in {library.name}: "
                           + ", ".join(f"{kind} ({counts[kind]})" for kind in foreign))

    # find constant and undriven pins
    bits = [bit for cell in module["cells"].values() for pin in cell["connections"].values() for bit in pin]
    bits += [bit for port in module["ports"].values() if port["direction"] == "output" for bit in port["bits"]]
    undriven = sum(bit in ("x", "z") for bit in bits)
    if undriven:
        raise MappingError(f"{netlist}: {undriven} undriven (x or z) connections")
    constants = Counter(bit for bit in bits if bit in ("0", "1"))
    untied = sorted(value for value in constants if (library.high if value == "1" else library.low) is None)
    if untied:
        values = ("constants " if len(untied) > 1 else "constant ") + " and ".join(untied)
        connections = counted(sum(constants[value] for value in untied), "connection")
        raise MissingCellKind(library.name, f"{library.name} has no tie cell for {values} ({connections})")
    if constants:
        raise MappingError(f"{netlist}: {sum(constants.values())} constant connections left without a tie cell")

    # compare flip-flop counts
    mapped = sum(count for kind, count in counts.items() if kind in library.sequential)
    if mapped != flip_flops:
        raise MappingError(f"{netlist}: {mapped} flip-flops mapped on {library.name}, the design has {flip_flops}")
    return dict(sorted(counts.items()))


def unlegalized_reason(library, kinds, kind, why):
    """Reason for a flip-flop kind that Yosys could not legalize on the library."""
    noun = {name: "latch" if name.startswith("$_DLATCH") else "flip-flop" for name in kinds | {kind: 0}}

    # Yosys names only the first cell it cannot legalize; a library without any names every kind
    if not library.sequential:
        listed = " or ".join(f"{name} ({counted(count, noun[name])})" for name, count in sorted(kinds.items()))
        return f"{library.name} has no flip-flop cell for {listed}; it holds no flip-flop or latch"
    return f"{library.name} has no {noun[kind]} cell for {kind} ({counted(kinds[kind], noun[kind])}): {why}"


def script(design, library, generic, verilog, netlist):
    lines = [
        f'read_verilog "{design}"',
        "synth -auto-top -flatten",
        f'write_json "{generic}"',
        f'dfflibmap -liberty "{library.path}"',
        f'abc -liberty "{library.path}"',
    ]

    # tie constants
    ties = []
    if library.high:
        ties.append(f"-hicell {library.high[0]} {library.high[1]}")
    if library.low:
        ties.append(f"-locell {library.low[0]} {library.low[1]}")
    if ties:
        lines.append("hilomap -singleton " + " ".join(ties))

    lines += [
        "opt_clean -purge",
        f'write_verilog -noattr "{verilog}"',
        f'write_json "{netlist}"',
    ]
    return "\n".join(lines) + "\n"


def map_design(design, library_path, out, report=print):
    """Map a Verilog design on one library with Yosys; returns the mapping with its count per cell type."""
    design = Path(design).resolve()
    if not design.is_file():
        raise MappingError(f"{design}: no such design")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    library = read_library(Path(library_path).resolve())
    report(f"mapping: {library.name}: {len(library.cells)} cells, {len(library.sequential)} sequential, "
           f"tie cells {library.high[0] if library.high else 'none'} / {library.low[0] if library.low else 'none'}")

    # clear earlier outputs
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    verilog, netlist, counts_path, log = (out / f"{library.name}{suffix}"
                                          for suffix in (".v", ".json", ".count", ".log"))
    for path in (verilog, netlist, counts_path, log):
        path.unlink(missing_ok=True)

    # run the flow in a scratch folder
    with tempfile.TemporaryDirectory(prefix="helvchar-mapping-") as folder:
        folder = Path(folder)
        generic, mapped_verilog, mapped_netlist = folder / "generic.json", folder / verilog.name, folder / netlist.name
        (folder / "map.ys").write_text(script(design, library, generic, mapped_verilog, mapped_netlist))
        result = subprocess.run([yosys, "-s", "map.ys"], capture_output=True, text=True, cwd=folder,
                                stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
        log.write_text(output)
        version = VERSION.search(output)
        report(f"mapping: {library.name}: yosys {version.group(1) if version else '(no version printed)'} "
               f"exited with {result.returncode}, log {log}")

        # name unmapped flip-flop kinds
        unlegalized = UNLEGALIZED.search(output)
        if unlegalized and generic.is_file():
            raise MissingCellKind(library.name, unlegalized_reason(library, design_flip_flops(generic),
                                                                   *unlegalized.groups()))

        # Yosys exits 0 after some failures, so its printed errors and its last line decide too
        errors = YOSYS_ERROR.findall(output)
        if result.returncode != 0 or errors or not FINISHED.search(output):
            detail = "; ".join(errors) or output.strip()[-300:]
            raise MappingError(f"{library.name}: yosys failed (exit {result.returncode}): {detail}")
        warnings = YOSYS_WARNING.findall(output)
        if warnings:
            raise MappingError(f"{library.name}: yosys warned: " + "; ".join(warnings))
        for path in (generic, mapped_verilog, mapped_netlist):
            if not path.is_file() or path.stat().st_size == 0:
                raise MappingError(f"{library.name}: yosys wrote no {path.name}")

        # check the netlist; only one that passes enters the output folder, a failed run leaves only its log
        flip_flops = sum(design_flip_flops(generic).values())
        counts = check(mapped_netlist, library, flip_flops)
        shutil.copyfile(mapped_verilog, verilog)
        shutil.copyfile(mapped_netlist, netlist)

    mapping = Mapping(library.name, counts, flip_flops, verilog, netlist)
    counts_path.write_text(f"total {mapping.total}\nflip-flops {flip_flops}\n"
                           + "".join(f"{kind} {count}\n" for kind, count in counts.items()))
    report(f"mapping: {library.name}: wrote {verilog}, {netlist} and {counts_path}")
    return mapping


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m helvchar.mapping",
                                     description="Map a design with Yosys on each corner library and count its cells.")
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="corner library (.lib)")
    parser.add_argument("--design", required=True, help="Verilog design with one top module")
    parser.add_argument("--out", required=True, help="folder for the mapped netlists, counts and Yosys logs")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    # map each library
    print(f"mapping: {arguments.design} on {counted(len(arguments.libraries), 'library')} into {arguments.out}")
    failed, missing, mapped = [], [], []
    for number, path in enumerate(arguments.libraries, start=1):
        print(f"mapping: [{number}/{len(arguments.libraries)}] {path}", flush=True)
        try:
            mapping = map_design(arguments.design, path, arguments.out)
        except MissingCellKind as error:
            missing.append(error)
            print(f"mapping: {path}: {error.reason}", file=sys.stderr)
            continue
        except MappingError as error:
            failed.append(path)
            print(f"mapping: error: {error}", file=sys.stderr)
            continue
        mapped.append(mapping)
        print(f"mapping: {mapping.library}  {mapping.total} cells, {mapping.flip_flops} flip-flops: "
              + ", ".join(f"{kind} {count}" for kind, count in mapping.counts.items()), flush=True)

    # print the summary and pending rows
    print(f"mapping: {len(mapped)} of {counted(len(arguments.libraries), 'library')} mapped, "
          f"{len(missing)} lacking a cell kind, {len(failed)} failed")
    if missing:
        print("mapping: pending rows:")
        for error in missing:
            print(f"  {error.pending_row}")

    # a failure outranks a missing cell kind
    if failed:
        return 1
    return 3 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
