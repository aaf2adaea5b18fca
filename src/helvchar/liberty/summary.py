# Cell count of a written library

from pathlib import Path

from liberty.parser import LibertyParser

from .. import exclusions


class SummaryError(RuntimeError):
    pass


def summary(path):
    """Return the cell names of a merged library, the cells left out for a missed arc and the missing twins."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such library")
    excluded_path = path.with_suffix(".excluded")
    if not excluded_path.is_file():
        raise SummaryError(f"{excluded_path}: no excluded list; the library was not written by helvchar merge")

    # parse the whole file, so that a cut or garbled library fails here
    try:
        top = LibertyParser().parse_liberty(path.read_text())
    except Exception as error:
        raise SummaryError(f"{path}: liberty-parser fails: {error}") from None
    if top.group_name != "library":
        raise SummaryError(f"{path}: the top group is '{top.group_name}', not library")
    cells = [str(group.args[0]).strip('"') for group in top.get_groups("cell")]
    if not cells:
        raise SummaryError(f"{path}: the library holds no cell")

    # one line a cell left out or an arc that missed, led by the cell's name
    try:
        entries = exclusions.read(excluded_path)
    except exclusions.ExclusionError as error:
        raise SummaryError(str(error)) from None
    excluded, missing = [], []
    for name, kind, _ in entries:
        if name in cells:
            raise SummaryError(f"{excluded_path}: {name} is listed as {kind} but the library holds it")
        found = missing if kind == exclusions.MISSING_TWIN else excluded
        if name not in found:
            found.append(name)
    return cells, excluded, missing
