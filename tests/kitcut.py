# Cell views from a cut of the kit's Liberty

import gzip

import pytest

from helvchar import cellview
from helvchar.kit import REFERENCE_CORNER, library, pdk_root


def cut_to_cell(text, name):
    # header and one cell group, for a quick parse
    lines = text.split("\n")
    first = next(number for number, line in enumerate(lines) if line.startswith("    cell ("))
    start = lines.index(f'    cell ("{name}") {{')
    depth = 0
    for end in range(start, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            break
    return "\n".join(lines[:first] + lines[start:end + 1]) + "\n}\n"


def write_cut_views(short, cell, work):
    # Parse a cut of the kit Liberty, laid out under a temporary PDK_ROOT, not the whole 13 to 17 MB file.
    lib = library(short)
    text = cut_to_cell(lib.read_liberty_text(REFERENCE_CORNER), lib.cell(cell))
    root = work / f"pdk_{short}_{cell}"
    target = root / lib.liberty(REFERENCE_CORNER).relative_to(pdk_root())
    target.parent.mkdir(parents=True, exist_ok=True)
    if target.suffix == ".gz":
        target.write_bytes(gzip.compress(text.encode()))
    else:
        target.write_text(text)
    views = work / f"views_{short}_{cell}"
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(root))
        cellview.write_views(short, [cell], views)
    return cellview.load_header(views / "header.json"), cellview.load_view(views / f"{lib.cell(cell)}.json")
