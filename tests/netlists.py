# Cell netlists for tests: extracted by signoff, as the netlist step runs it

import shutil
from pathlib import Path

import pytest

from helvchar import extraction
from helvchar.kit import library

ROOT = Path(__file__).resolve().parents[1]


def extracted(short, cells, folder):
    """signoff extract of the named cells with the library's sign-off configuration; {full name: file}."""
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    for name in (f"{short}.toml", f"{short}.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    full = [library(short).cell(cell) for cell in cells]
    written, failed = extraction.run_extract(Path("signoff") / f"{short}.toml", full, root=folder)
    if failed:
        pytest.fail(f"signoff extract failed on {failed}")
    return written


def extracted_cell(short, cell, folder):
    (path,) = extracted(short, [cell], folder).values()
    return path
