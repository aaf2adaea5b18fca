# Small model include for one process section

import re
from pathlib import Path

from helvchar import kit
from helvchar.corner import PROCESSES

LIB_FILE = "sky130.lib.spice"

# includes of the section that the cells need: MOS models and the poly resistor of conb_1
CONTINUOUS_KEEP = (
    re.compile(r"parameters_fet_\w+\.spice"),
    re.compile(r"parameters_res_\w+\.spice"),
    re.compile(r"parameters_cap_\w+\.spice"),
    re.compile(r"models_global\.spice"),
    re.compile(r"models_fet\.spice"),
    re.compile(r"models_resistors\.spice"),
)
# hd flip-flops and latches, and narrow hdll ones (see netlist.py), use these two; the section
# loads them through corners/<p>.spice
SPECIAL_KEEP = re.compile(r"sky130_fd_pr__special_(nfet_01v8|pfet_01v8_hvt)__[\w.]+\.spice")
# corners/<p>.spice, as the section includes it
CORNER_FILE = re.compile(r"corners/\w+\.spice")


class ModelError(ValueError):
    pass


def section_name(process: str, mismatch: bool) -> str:
    if process not in PROCESSES:
        raise ModelError(f"unknown process '{process}' (expected one of {', '.join(PROCESSES)})")
    return f"{process}_mm" if mismatch else process


def _logical_lines(text: str) -> list[str]:
    # join '+' continuation lines, drop comments and blank lines
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _section_block(lib_path: Path, section: str) -> list[str]:
    try:
        text = lib_path.read_text()
    except FileNotFoundError:
        raise ModelError(f"model library {lib_path} not found") from None
    block = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if block is None:
            if keyword == ".lib" and len(words) == 2 and words[1] == section:
                block = []
        elif keyword == ".endl":
            return block
        elif keyword == ".lib" and len(words) == 2:
            raise ModelError(f"{lib_path}: section {section} has no .endl before .lib {words[1]}")
        else:
            block.append(line)
    if block is None:
        raise ModelError(f"{lib_path} has no section {section}")
    raise ModelError(f"{lib_path}: section {section} has no .endl")


def _include_path(line: str, base: Path) -> Path:
    words = line.split(None, 1)
    if len(words) != 2:
        raise ModelError(f"include without a file: {line!r}")
    name = words[1].strip().strip("\"'")
    return (base / name).resolve() if not Path(name).is_absolute() else Path(name)


def _require(path: Path, section: str) -> Path:
    if not path.is_file():
        raise ModelError(f"section {section}: model file {path} not found")
    return path


def include_lines(process: str, mismatch: bool) -> list[str]:
    section = section_name(process, mismatch)
    combined = kit.models_dir()
    lib_path = combined / LIB_FILE
    params: list[str] = []
    includes: list[Path] = []
    found = [False] * len(CONTINUOUS_KEEP)
    corner_files = []
    for line in _section_block(lib_path, section):
        keyword = line.split()[0].lower()
        if keyword == ".param":
            params.append(line)
        elif keyword == ".include":
            path = _include_path(line, combined)
            relative = line.split(None, 1)[1].strip().strip("\"'")
            for index, pattern in enumerate(CONTINUOUS_KEEP):
                if relative.startswith("continuous/") and pattern.fullmatch(path.name):
                    includes.append(_require(path, section))
                    found[index] = True
            if CORNER_FILE.fullmatch(relative):
                corner_files.append(_require(path, section))
        else:
            raise ModelError(f"{lib_path}: section {section} has an unexpected line {line!r}")
    missing = [pattern.pattern for pattern, seen in zip(CONTINUOUS_KEEP, found) if not seen]
    if missing:
        raise ModelError(f"{lib_path}: section {section} includes no {', '.join(missing)}")
    if len(corner_files) != 1:
        raise ModelError(f"{lib_path}: section {section} includes {len(corner_files)} corners/ files, expected 1")

    specials = []
    for line in _logical_lines(corner_files[0].read_text()):
        if line.split()[0].lower() == ".include":
            path = _include_path(line, corner_files[0].parent)
            if SPECIAL_KEEP.fullmatch(path.name):
                specials.append(_require(path, section))
    kinds = {SPECIAL_KEEP.fullmatch(path.name).group(1) for path in specials}
    if len(kinds) != 2:
        raise ModelError(f"{corner_files[0]}: expected special nfet_01v8 and pfet_01v8_hvt models, found {sorted(kinds)}")

    lines = [f"* {section} section of {lib_path}, MOS and poly resistor models only"]
    lines += params
    lines += [f'.include "{path}"' for path in includes + specials]
    return lines


def write_include(process: str, mismatch: bool, out_dir) -> Path:
    lines = include_lines(process, mismatch)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{section_name(process, mismatch)}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
