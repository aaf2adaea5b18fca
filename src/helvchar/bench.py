# Characterisation benchmark report

import json
import sys
from pathlib import Path


def rows(build, libraries, corners):
    for library in libraries:
        for corner in corners:
            folder = Path(build) / library / corner
            records = sorted((folder / "cells").glob("*.json"))
            if not records:
                raise SystemExit(f"bench: no cell records under {folder}/cells; build the libraries first")
            for path in records:
                record = json.loads(path.read_text())
                reach = json.loads((folder / "reach" / path.name).read_text())
                shapes = sorted({f"{len(arc['index_1_s'])}x{len(arc['index_2_f'])}" for arc in record["arcs"]})
                worst = max(((abs(arc["worst"]["relative"]),
                              abs(arc["worst"]["interpolated_s"] - arc["worst"]["simulated_s"]))
                             for arc in record["arcs"] if arc["worst"]), default=None)
                yield (library, corner, record["cell"].split("__")[-1], len(record["arcs"]),
                       record["runs"] + reach["runs"], round(record["seconds"] + reach["seconds"], 1),
                       " ".join(shapes) or "-",
                       "-" if worst is None else f"{worst[0] * 100:.2f}% {worst[1] * 1e12:.2f} ps")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv or len(argv) < 4:
        raise SystemExit("usage: python -m helvchar.bench BUILD LIBRARY... -- CORNER...")
    split = argv.index("--")
    build, libraries, corners = argv[0], argv[1:split], argv[split + 1:]

    # print one row a cell and corner
    header = ("library", "corner", "cell", "arcs", "ngspice runs", "seconds", "grids", "worst centre check")
    table = list(rows(build, libraries, corners))
    widths = [max(len(str(row[i])) for row in [header] + table) for i in range(len(header))]
    for row in [header] + table:
        print("  ".join(str(value).ljust(width) for value, width in zip(row, widths)))
    total_seconds = sum(row[5] for row in table)
    total_runs = sum(row[4] for row in table)
    print(f"total: {len(table)} cell-corners, {total_runs} ngspice runs, {total_seconds / 60:.1f} minutes of "
          "characterisation (the wall time of each cell's reach and characterise commands, each on one core)")


if __name__ == "__main__":
    main()
