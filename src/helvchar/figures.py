# Kit-table error by cell and table

import csv
import math
import re
import statistics
from pathlib import Path

from .cellview import CONSTRAINT_TYPES

COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
FIGURE = re.compile(r"^kit_median_error_(?P<corner>[a-z]+_n?\d+C_\d+v\d+)_(?P<kind>plain|extracted|constraints)_pct$")


class FiguresError(ValueError):
    pass


def corner_of(figure):
    match = FIGURE.match(figure)
    if not match:
        raise FiguresError(f"cannot read a corner from the figure name {figure}")
    return match["corner"]


def kind_of(figure):
    """plain, extracted or constraints: the group of cells or points that a median figure is taken over."""
    corner_of(figure)
    return FIGURE.match(figure)["kind"]


def constraints_figure(figure):
    """Whether a median figure is that of the timing checks, which sign-off reports and does not judge."""
    return kind_of(figure) == "constraints"


def kit_errors(path, constraints=False):
    """Relative error of every compared point of sign-off's reference file, as {cell: {table: [errors]}}.

    Delay and transition points are keyed by table; with constraints, the timing-check points instead,
    keyed by timing type.
    """
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no reference file; the reference check did not write it")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        columns = COLUMNS + (("timing_type",) if constraints else ())
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise FiguresError(f"{path}: no column {', '.join(missing)}")
        errors = {}
        for number, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise FiguresError(f"{path}:{number}: cannot read own_ps {row['own_ps']!r} "
                                   f"and kit_ps {row['kit_ps']!r}") from None
            # a slow input edge gives negative delays, so the error is taken relative to the kit's magnitude
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise FiguresError(f"{path}:{number}: kit_ps must be non-zero and both finite: {own}, {kit}")
            if row["table"] not in TABLES + CONSTRAINT_TABLES:
                raise FiguresError(f"{path}:{number}: unknown table {row['table']!r}")
            cell = row["cell"].split("__")[-1]
            if (row["table"] in CONSTRAINT_TABLES) != constraints:
                continue
            key = row["table"]
            if constraints:
                key = row["timing_type"]
                if key not in CONSTRAINT_TYPES:
                    raise FiguresError(f"{path}:{number}: unknown timing check {key!r}")
            errors.setdefault(cell, {}).setdefault(key, []).append(abs(own - kit) / abs(kit))
    if not errors:
        raise FiguresError(f"{path}: no compared {'timing-check ' if constraints else ''}point")
    return errors


def summary_lines(errors, columns=TABLES):
    """One line a cell: median error of each table (or timing type) in percent, and the count of points."""
    width = max(len(cell) for cell in errors)
    lines = [f"{'cell':{width}}  " + "  ".join(f"{table:>15}" for table in columns) + "  points"]
    for cell in sorted(errors):
        medians = []
        for table in columns:
            values = errors[cell].get(table)
            medians.append(f"{statistics.median(values) * 100:14.2f}%" if values else f"{'-':>15}")
        count = sum(len(values) for values in errors[cell].values())
        lines.append(f"{cell:{width}}  " + "  ".join(medians) + f"  {count}")
    return lines


def median_of(errors):
    values = [value for tables in errors.values() for points in tables.values() for value in points]
    return statistics.median(values)


def comparison_lines(references, columns=TABLES):
    """A Markdown table of two or more builds' medians by cell and table, 'a / b' in each entry.

    references: (label, reference file) of each build, in column order.
    """
    builds = [(label, kit_errors(path)) for label, path in references]
    checks = [(label, kit_errors(path, constraints=True)) for label, path in references]
    labels = " / ".join(label for label, _ in builds)
    lines = [f"| Cell ({labels}) | " + " | ".join(columns) + " | all |",
             "| --- | " + " | ".join("---" for _ in columns) + " | --- |"]

    def entry(values):
        return " / ".join("-" if value is None else f"{value * 100:.1f}%" for value in values)

    cells = sorted({cell for _, errors in builds for cell in errors})
    for cell in cells:
        row = []
        for table in columns:
            row.append(entry([statistics.median(errors[cell][table]) if table in errors.get(cell, {}) else None
                              for _, errors in builds]))
        whole = entry([median_of({cell: errors[cell]}) if cell in errors else None for _, errors in builds])
        lines.append(f"| `{cell}` | " + " | ".join(row) + f" | {whole} |")
    def table_median(errors, table):
        values = [value for tables in errors.values() for value in tables.get(table, [])]
        return statistics.median(values) if values else None

    lines.append("| all cells | " + " | ".join(entry([table_median(errors, table) for _, errors in builds])
                                               for table in columns)
                 + f" | {entry([median_of(errors) for _, errors in builds])} |")
    lines.append("| timing checks | " + " | ".join("" for _ in columns)
                 + f" | {entry([median_of(e) for _, e in checks])} |")
    return lines


# kit grid points of the flip-flop check: the kit's third clock slew, its third and fifth loads
CLOCK_TO_Q_POINTS = ("2 2", "2 4")
CLOCK_TO_Q_BOUND = 0.10


def clock_to_q(path):
    """own/kit of each rising_edge delay at CLOCK_TO_Q_POINTS, as [(cell, table, index, ratio)]."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"{path}: no reference file; the reference check did not write it")
    found = []
    with open(path, newline="") as stream:
        for number, row in enumerate(csv.DictReader(stream), start=2):
            if row.get("timing_type") != "rising_edge" or row.get("table") not in ("cell_rise", "cell_fall"):
                continue
            if row.get("index") not in CLOCK_TO_Q_POINTS:
                continue
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise FiguresError(f"{path}:{number}: cannot read own_ps and kit_ps") from None
            if not (math.isfinite(own) and math.isfinite(kit)) or kit <= 0:
                raise FiguresError(f"{path}:{number}: kit_ps must be positive and both finite: {own}, {kit}")
            found.append((row["cell"].split("__")[-1], row["table"], row["index"], own / kit))
    if not found:
        raise FiguresError(f"{path}: no clock-to-Q point at the kit's indices {', '.join(CLOCK_TO_Q_POINTS)}")
    return sorted(found)


def clock_to_q_lines(found):
    lines = []
    for cell, table, index, ratio in found:
        miss = "" if abs(ratio - 1) <= CLOCK_TO_Q_BOUND else f"  outside {CLOCK_TO_Q_BOUND:.0%} of the kit's"
        lines.append(f"{cell:10s} {table:9s} at kit index {index}: {ratio:.3f} of the kit's{miss}")
    return lines
