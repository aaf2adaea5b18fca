# Timing checks of a build searched again by plain halving

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "src"))

from checkpoints import _Arc, changes, grid_values  # noqa: E402
from helvchar.characterise import cell, constraint  # noqa: E402
from helvchar.corner import load_corner  # noqa: E402

CORNERS = HERE.parent / "corners"


def _subject(build, record_path, run_dir):
    """Bench, storage, kit checks and settling times of a flip-flop record of a build."""
    record = json.loads(Path(record_path).read_text())
    short, corner = record["library"], load_corner(CORNERS / f"{record['corner']}.toml")
    view, bench = cell._bench(build / short / "cellview", build / short / "netlists", short, record["cell"], corner,
                              build / "models" / "tt.spice", run_dir)
    storage = cell.seq.storage_of(view)
    results = [_Arc(arc) for arc in record["arcs"]]
    (load,) = {group["load_f"] for group in record["constraints"]}

    def settle(pin, slew):
        return cell._settle(results, pin, slew, load)

    return record, bench, storage, cell.constraint_checks(view), load, record["arcs"][0]["index_1_s"][0], settle


def _group(record, check):
    (group,) = [group for group in record["constraints"]
                if (group["pin"], group["timing_type"]) == (check.pin, check.timing_type)]
    return group


def replay_table(build, record_path, number, work, reach):
    """One table searched by plain halving; each entry that differs from the record is scanned."""
    run_dir = Path(work) / Path(record_path).stem / str(number)
    record, bench, storage, checks, load, data_slew, settle = _subject(build, record_path, run_dir)
    check, degrade = checks[number]
    limits, stored_values, _, _ = constraint.search_points(bench, check, storage, "Q", load, data_slew, settle,
                                                           run_dir, "plain", degrade=degrade, bracketed=False)
    written = _group(record, check)["tables"][check.table]
    rows = written if check.constrained_slews else [[value] for value in written]
    lines, moved = [], 0
    for i, row in enumerate(rows):
        for j, value in enumerate(row):
            plain = max(limits[f"p{i}_{j}_{stored}"] for stored in stored_values)
            if plain == value:
                continue
            moved += 1
            name = f"{record['cell']} {record['corner']} {check.timing_type} {check.pin} {check.table} [{i}][{j}]"
            lines.append(f"{name}: plain halving {plain * 1e12:.2f} ps, written {value * 1e12:.2f} ps")
            lines += _scans(bench, storage, check, i, j, stored_values, limits, degrade, load, data_slew, settle,
                            run_dir, reach, min(plain, value))
    title = f"{record['cell']} {record['corner']} {check.timing_type} {check.pin} {check.table}"
    return title, moved, lines


def _scans(bench, storage, check, i, j, stored_values, limits, degrade, load, data_slew, settle, run_dir, reach,
           low):
    """Pass and fail over reach grid cells either side of the lower of the two values, each stored value."""
    point = constraint.Check(check.timing_type, check.pin, check.related_pin, check.table, [check.related_slews[i]],
                             None if check.constrained_slews is None else [check.constrained_slews[j]])
    points, _ = constraint._points(bench, point, storage, "Q", data_slew, settle)
    lines = []
    for _, _, stored, _, trial, _ in points:
        values, width = grid_values(trial, low, reach)
        key = f"p0_0_{stored}"
        found = constraint.scan_check(bench, point, storage, "Q", load, data_slew, settle, run_dir,
                                      f"scan_{i}_{j}_{stored}", {key: values}, degrade=degrade)
        _, rows = found[key]
        failing = [value for value, ok, _ in rows if not ok and value > low]
        lines.append(f"  storing {stored} (own limit {limits[f'p{i}_{j}_{stored}'] * 1e12:.2f} ps): {changes(rows)} "
                     f"changes over {len(rows)} grid values of {width * 1e12:.3f} ps; failing above "
                     f"{low * 1e12:.2f} ps at " + (" ".join(f"{value * 1e12:.2f}" for value in failing) or "none"))
    return lines


def _replay(job):
    return replay_table(*job)


def main():
    parser = argparse.ArgumentParser(description="search every timing-check table of a build by plain halving")
    parser.add_argument("build", type=Path, help="the build folder of a tree at this commit")
    parser.add_argument("work", type=Path)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reach", type=int, default=64)
    arguments = parser.parse_args()
    build = arguments.build.resolve()
    jobs = []
    for path in sorted(build.glob("*/*/cells/*.json")):
        record = json.loads(path.read_text())
        if record.get("constraints"):
            count = sum(len(group["tables"]) for group in record["constraints"])
            jobs += [(build, path, number, arguments.work, arguments.reach) for number in range(count)]
    if not jobs:
        raise SystemExit(f"{build}: no flip-flop records with timing checks")
    same = 0
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for title, moved, lines in pool.map(_replay, jobs):
            same += moved == 0
            print(f"{title}: {'identical' if moved == 0 else f'{moved} entries differ'}", flush=True)
            for line in lines:
                print(f"  {line}", flush=True)
    print(f"{same} of {len(jobs)} tables identical")


if __name__ == "__main__":
    main()
