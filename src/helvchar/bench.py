# Characterisation benchmark report

import csv
import json
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

from .characterise import grid
from .vddmin.judge import CAUSES
from .vddmin.search import FLOOR

STUDY_COLUMNS = ("seed", "vdda_v", "cause", "censored", "window", "transients", "ladder_moves", "seconds")
RECORD_KEYS = ("library", "cell", "judged_by", "samples", "nominal_vdda_v", "supplies_v", "seconds")
QUANTILES = (0.01, 0.5, 0.99)

# Supplies are written with four decimals, so a censored sample lies within half of the last one of its end.
WRITTEN_V = 0.5e-4

# Sample seconds are written with two decimals.
WRITTEN_S = 0.005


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


class Vddmin(NamedTuple):
    library: str
    group: str
    cell: str
    judged_by: str
    samples: int
    transients: float
    seconds: float
    censored_low_percent: float
    censored_high_percent: float
    moved: int
    moves: int
    quantiles_mv: tuple
    causes: dict
    nominal_mv: float
    study_seconds: float

    def cells(self):
        return (self.library, self.group, self.cell, self.judged_by, self.samples, f"{self.transients:.1f}",
                f"{self.seconds:.1f}", f"{self.censored_low_percent:.1f}", f"{self.censored_high_percent:.1f}",
                self.moved, self.moves, *(f"{value:.1f}" for value in self.quantiles_mv),
                *(self.causes[cause] for cause in (*CAUSES, "")), f"{self.nominal_mv:.1f}")


def _number(path, line, name, text, whole=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SystemExit(f"bench: {path} line {line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"bench: {path} line {line}: {name} {text!r} is not finite")
    if whole and (value != int(value) or value < 0):
        raise SystemExit(f"bench: {path} line {line}: {name} {text!r} is not a whole count")
    return int(value) if whole else value


def _record(csv_path):
    path = csv_path.with_suffix(".json")
    if not path.is_file():
        raise SystemExit(f"bench: {csv_path} has no study record {path.name}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"bench: {path}: not JSON ({error})") from None
    missing = [key for key in RECORD_KEYS if not isinstance(record, dict) or key not in record]
    if missing:
        raise SystemExit(f"bench: {path} has no {', '.join(missing)}")
    if record["judged_by"] not in ("dc", "transient"):
        raise SystemExit(f"bench: {path}: judged_by {record['judged_by']!r} is neither dc nor transient")
    for key in ("nominal_vdda_v", "seconds"):
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SystemExit(f"bench: {path}: {key} {value!r} is not a finite number above zero")
    supplies = record["supplies_v"]
    if (not isinstance(supplies, list) or not supplies
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                       for v in supplies)):
        raise SystemExit(f"bench: {path}: supplies_v {supplies!r} is not a list of finite numbers")
    return path, record


def _samples(path):
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise SystemExit(f"bench: {path} is empty")
        missing = [column for column in STUDY_COLUMNS if column not in reader.fieldnames]
        if missing:
            raise SystemExit(f"bench: {path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise SystemExit(f"bench: {path} holds no samples")
    for line, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise SystemExit(f"bench: {path} line {line}: {len(reader.fieldnames)} columns expected")
    return rows


def study(csv_path):
    """One VDDmin study's figures from its samples and its record, after refusing a garbled one."""
    csv_path = Path(csv_path)
    record_path, record = _record(csv_path)
    rows = _samples(csv_path)
    top = max(record["supplies_v"])

    # check the record against its folder and samples
    library = csv_path.parent.parent.parent.name
    if record["library"] != library or f"sky130_fd_sc_{library}__{record['cell']}" != csv_path.stem:
        raise SystemExit(f"bench: {record_path}: library {record['library']!r} and cell {record['cell']!r} "
                         f"do not name {csv_path.name} under {library}")
    if record["samples"] != len(rows):
        raise SystemExit(f"bench: {record_path}: {record['samples']!r} samples, but {csv_path} holds {len(rows)}")

    # read every sample
    seeds, vdda, transients, moves, seconds = set(), [], [], [], []
    causes = {cause: 0 for cause in (*CAUSES, "")}
    censored = {"low": 0, "high": 0}
    for line, row in enumerate(rows, start=2):
        seed = _number(csv_path, line, "seed", row["seed"], whole=True)
        if seed in seeds:
            raise SystemExit(f"bench: {csv_path} line {line}: seed {seed} again")
        seeds.add(seed)
        value = _number(csv_path, line, "vdda_v", row["vdda_v"])
        cause, censoring = row["cause"], row["censored"]
        if cause not in causes:
            raise SystemExit(f"bench: {csv_path} line {line}: unknown cause {cause!r}")
        if censoring not in ("", "low", "high"):
            raise SystemExit(f"bench: {csv_path} line {line}: unknown censoring {censoring!r}")
        if censoring == "low" and cause:
            raise SystemExit(f"bench: {csv_path} line {line}: censored low with a cause {cause!r}")
        if censoring != "low" and not cause:
            raise SystemExit(f"bench: {csv_path} line {line}: failed with no cause")
        if not FLOOR - WRITTEN_V <= value <= top + WRITTEN_V:
            raise SystemExit(f"bench: {csv_path} line {line}: vdda_v {value} V lies outside {FLOOR} to {top} V")
        end = {"low": FLOOR, "high": top}.get(censoring)
        if end is not None and abs(value - end) > WRITTEN_V:
            raise SystemExit(f"bench: {csv_path} line {line}: censored {censoring} at {value} V, not {end} V")
        vdda.append(value)
        causes[cause] += 1
        if censoring:
            censored[censoring] += 1
        transients.append(_number(csv_path, line, "transients", row["transients"], whole=True))
        moves.append(_number(csv_path, line, "ladder_moves", row["ladder_moves"], whole=True))
        seconds.append(_number(csv_path, line, "seconds", row["seconds"]))
        if seconds[-1] < 0:
            raise SystemExit(f"bench: {csv_path} line {line}: seconds {row['seconds']!r} below zero")

    # Refuse a study run on several workers, whose record holds wall seconds and not those of one core.
    if record["seconds"] < sum(seconds) - WRITTEN_S * len(seconds):
        raise SystemExit(f"bench: {record_path}: study seconds {record['seconds']:.1f} are fewer than its "
                         f"samples' {sum(seconds):.1f}; it ran on more than one core")

    count = len(rows)
    return Vddmin(library, csv_path.parent.parent.name, record["cell"], record["judged_by"], count,
                  sum(transients) / count, sum(seconds) / count, 100 * censored["low"] / count,
                  100 * censored["high"] / count, sum(1 for move in moves if move), sum(moves),
                  tuple(float(q) * 1e3 for q in numpy.quantile(vdda, QUANTILES, method="linear")), causes,
                  record["nominal_vdda_v"] * 1e3, float(record["seconds"]))


def vddmin_studies(build, libraries):
    """Every study under BUILD/LIBRARY/*/vddmin, or None when no library has a vddmin folder."""
    folders = [folder for library in libraries for folder in sorted((Path(build) / library).glob("*/vddmin"))
               if folder.is_dir()]
    if not folders:
        return None
    studies = []
    for folder in folders:
        tables = sorted(folder.glob("*.csv"))
        records = sorted(path for path in folder.glob("*.json")
                         if path.name != "fo4.json" and not path.with_suffix(".csv").is_file())
        if records:
            raise SystemExit(f"bench: {records[0]} has no samples {records[0].with_suffix('.csv').name}")
        if not tables:
            raise SystemExit(f"bench: {folder} holds no VDDmin study")
        studies.extend(study(path) for path in tables)
    return studies


def print_table(header, table):
    widths = [max(len(str(row[i])) for row in [header] + table) for i in range(len(header))]
    for row in [header] + table:
        print("  ".join(str(value).ljust(width) for value, width in zip(row, widths)))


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
    print_table(header, table)
    total_seconds = sum(row[7] for row in table)
    total_runs = sum(row[6] for row in table)
    print(f"total: {len(table)} cell-corners, {total_runs} ngspice runs, {total_seconds / 60:.1f} minutes of "
          "characterisation (each arc's reach and characterisation on one core, added up)")

    # print one row a VDDmin study
    studies = vddmin_studies(build, libraries)
    print()
    if studies is None:
        print(f"no VDDmin studies under {build}")
        return
    print(f"VDDmin studies. VDDa quantiles are empirical with linear interpolation (numpy's default) over every "
          f"sample, a censored-low one counted at {FLOOR:.2f} V and a censored-high one at the top supply. "
          "A censored-high sample counts under the cause seen at the top.")
    header = ("library", "group", "cell", "judged by", "samples", "transients a sample", "seconds a sample",
              "censored low %", "censored high %", "samples moved", "ladder moves", "VDDa 1% mV", "VDDa 50% mV",
              "VDDa 99% mV", *CAUSES, "no cause", "nominal mV")
    print_table(header, [summary.cells() for summary in studies])
    print(f"total: {len(studies)} VDDmin studies, {sum(summary.samples for summary in studies)} samples, "
          f"{sum(summary.study_seconds for summary in studies) / 60:.1f} minutes on one core "
          "(each study's seconds added up)")


if __name__ == "__main__":
    main()
