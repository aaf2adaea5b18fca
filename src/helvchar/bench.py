# Characterisation benchmark report

import json
import sys
from pathlib import Path

from .characterise import grid


def worst_check(record):
    """The centre check of the cell's final grids that lies furthest past the refinement's limits."""
    checks = [grid.Miss(arc["worst"]["table"], arc["worst"]["slew_s"], arc["worst"]["load_f"],
                        arc["worst"]["simulated_s"], arc["worst"]["interpolated_s"])
              for arc in record["arcs"] if arc["worst"]]
    return max(checks, key=grid.score, default=None)


def rows(build, libraries, corners):
    for library in libraries:
        for corner in corners:
            folder = Path(build) / library / corner
            records = sorted([*(folder / "cells").glob("*.json"), *(folder / "cells").glob("*.failed")],
                             key=lambda path: path.stem)
            if not records:
                raise SystemExit(f"bench: no cell records under {folder}/cells; build the libraries first")
            for path in records:
                record = json.loads(path.read_text())
                name = record["cell"].split("__")[-1]
                if "missing" in record:
                    yield (library, corner, name, 0, 0, 0, 0, 0.0, 0.0, "-", f"missing twin: {record['missing']}")
                    continue
                if "failed" in record:
                    kind = "refused" if record["refused"] else "failed"
                    yield (library, corner, name, 0, 0, 0, 0, 0.0, 0.0, "-",
                           f"{kind} at {record['step']}: {record['failed'][:120]}")
                    continue
                reach = json.loads((folder / "reach" / f"{path.stem}.json").read_text())
                shapes = sorted({f"{len(arc['index_1_s'])}x{len(arc['index_2_f'])}" for arc in record["arcs"]})
                worst = worst_check(record)
                states = sum(len(arc["side_states"]) for arc in record["arcs"])
                checks = sum(len(group["tables"]) for group in record.get("constraints") or [])
                yield (library, corner, name, len(record["arcs"]), states, checks,
                       record["runs"] + reach["runs"], round(record["seconds"] + reach["seconds"], 1),
                       round(record["wall_s"] + reach["wall_s"], 1),
                       " ".join(shapes) or "-",
                       "-" if worst is None else (f"{worst.relative * 100:.2f}% {worst.error * 1e12:.2f} ps "
                                                  f"({grid.score(worst):.2f} of the limit)"))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv or len(argv) < 4:
        raise SystemExit("usage: python -m helvchar.bench BUILD LIBRARY... -- CORNER...")
    split = argv.index("--")
    build, libraries, corners = argv[0], argv[1:split], argv[split + 1:]

    # print one row a cell and corner
    header = ("library", "corner", "cell", "arcs", "side states", "check tables", "ngspice runs", "arc seconds",
              "wall seconds", "grids", "worst centre check")
    table = list(rows(build, libraries, corners))
    widths = [max(len(str(row[i])) for row in [header] + table) for i in range(len(header))]
    for row in [header] + table:
        print("  ".join(str(value).ljust(width) for value, width in zip(row, widths)))
    total_seconds = sum(row[7] for row in table)
    total_runs = sum(row[6] for row in table)
    print(f"total: {len(table)} cell-corners, {total_runs} ngspice runs, {total_seconds / 60:.1f} minutes of "
          "characterisation (each arc's reach and characterisation on one core, added up)")


if __name__ == "__main__":
    main()
