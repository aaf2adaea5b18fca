# VDDmin samples of one cell

import csv
import json
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import cellview
from ..characterise.combinational import Thresholds
from . import bench, delays, search

# the search of the nominal sample starts from this guess
NOMINAL_GUESS = 0.30
COLUMNS = ["seed", "vdda_v", "cause", "censored", "window", "transients", "ladder_moves", "seconds"]


class StudyError(RuntimeError):
    pass


@dataclass
class Study:
    library: str
    cell: str
    process: str
    temp: float
    views: Path
    netlists: Path
    models: Path
    fo4: Path
    run: Path
    supplies: list
    step_divisor: int = bench.STEP_DIVISOR
    transient: bool | None = None
    thresholds: dict = field(default_factory=dict)

    @property
    def top(self):
        return max(self.supplies)

    def design(self, mismatch):
        section = f"{self.process}_mm" if mismatch else self.process
        return bench.design(self.views, self.netlists, self.library, self.cell, section,
                            Path(self.models) / f"{section}.spice", self.temp, transient=self.transient,
                            run_dir=Path(self.run) / "netlists")


def _window_label(design, outcome_window):
    return "" if outcome_window is None else design.pattern.windows[outcome_window].label


def nominal(study: Study):
    """The nominal sample's search, from a fixed guess."""
    design = study.design(mismatch=False)
    fo4 = bench.Fo4.read(study.fo4)
    with bench.Session(Path(study.run) / "nominal", "nominal") as session:
        session.load(bench.deck(design), "bench")
        judge = bench.Judge(session, design, fo4, study.step_divisor)
        result = search.search(judge, NOMINAL_GUESS, study.top)
    return result, judge


def run_sample(study: Study, nominal_vdda, seed, design=None):
    """One sample: its search, then the delays of every arc at each specification supply, in one session."""
    start = time.monotonic()
    design = design or study.design(mismatch=True)
    fo4 = bench.Fo4.read(study.fo4)
    # one run folder a worker, thread or process
    folder = Path(study.run) / f"worker{os.getpid()}_{threading.get_ident()}"
    try:
        return _sample(study, nominal_vdda, seed, design, fo4, folder, start)
    except Exception as error:
        # keep the failed sample's session log, which the next sample of this worker would overwrite
        log = folder / "sample.out"
        kept = folder / f"seed{seed}.failed.out"
        if log.exists():
            os.replace(log, kept)
        raise StudyError(f"{study.library} {study.cell} seed {seed}: {error} (session log {kept})") from None


def _sample(study, nominal_vdda, seed, design, fo4, folder, start):
    with bench.Session(folder, "sample") as session:
        session.load(bench.deck(design, seed), f"bench{seed}")
        judge = bench.Judge(session, design, fo4, study.step_divisor)
        result = search.search(judge, nominal_vdda, study.top)
        failing = [outcome for outcome in judge.outcomes if abs(outcome.supply - _highest_failing(result)) < 1e-9]
        window = _window_label(design, failing[0].window) if failing else ""

        # delays in a second circuit whose cell draws the same mismatch
        session.load(delays.deck(design, seed), f"delays{seed}")
        measurer = delays.Measurer(session, design, fo4, Thresholds(**study.thresholds))
        measured = measurer.measure(study.supplies)
    row = {"seed": seed, "vdda_v": f"{result.vdda:.4f}", "cause": result.cause, "censored": result.censored,
           "window": window, "transients": len(result.trials), "ladder_moves": result.ladder_moves,
           "seconds": f"{time.monotonic() - start:.2f}"}
    row |= {name: f"{value:.6e}" for name, value in measured.items()}
    return row


def _highest_failing(result):
    failing = [trial.supply for trial in result.trials if not trial.passed]
    return max(failing) if failing else float("nan")


def _sample_task(arguments):
    study, nominal_vdda, seed, design = arguments
    return run_sample(study, nominal_vdda, seed, design)


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def run_study(study: Study, seeds, out, executor=None, jobs=1):
    """Nominal search, then every seed on the executor (a local process pool by default); one CSV row a sample."""
    out = Path(out)
    begun = time.monotonic()
    print(f"vddmin: {study.library} {study.cell} at {study.process} {study.temp:g} C: nominal search",
          file=sys.stderr, flush=True)
    result, judge = nominal(study)
    if result.censored == "high":
        raise StudyError(f"{study.cell}: the nominal sample is censored {result.censored} "
                         f"({result.vdda:.3f} V); its samples can't be bracketed")
    print(f"vddmin: {study.cell} nominal VDDa {result.vdda:.4f} V ({result.cause}, {len(result.trials)} runs)",
          file=sys.stderr, flush=True)

    # write the mismatch netlists once, before the workers read them
    design = study.design(mismatch=True)
    measurer_columns = delays.Measurer(None, design, bench.Fo4.read(study.fo4),
                                       Thresholds(**study.thresholds)).columns(study.supplies)
    own = executor is None
    executor = executor or ProcessPoolExecutor(max_workers=jobs)
    rows = []
    try:
        # every sample reads the run netlists written here, which a worker writing them again would tear
        tasks = [(study, result.vdda, seed, design) for seed in seeds]
        for done, row in enumerate(executor.map(_sample_task, tasks), start=1):
            rows.append(row)
            if done % 20 == 0 or done == len(tasks):
                print(f"vddmin: {study.cell} {done}/{len(tasks)} samples, "
                      f"{time.monotonic() - begun:.0f} s", file=sys.stderr, flush=True)
    finally:
        if own:
            executor.shutdown()

    # samples, then the study's own record
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".csv.part")
    with open(temporary, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS + measurer_columns)
        writer.writeheader()
        for row in sorted(rows, key=lambda row: row["seed"]):
            writer.writerow(row)
    record = {"format": "helvchar-vddmin/1", "library": study.library, "cell": study.cell,
              "process": study.process, "temp": study.temp, "supplies_v": study.supplies,
              "seeds": [min(seeds), max(seeds)], "samples": len(rows), "commit": commit(),
              "command": " ".join(sys.argv), "nominal_vdda_v": result.vdda, "nominal_cause": result.cause,
              "nominal_runs": len(result.trials), "judged_by": "transient" if design.transient else "dc",
              "windows": len(design.pattern.windows), "step_divisor": study.step_divisor,
              "seconds": time.monotonic() - begun}
    cellview.write_text(out.with_suffix(".json"), json.dumps(record, indent=1) + "\n")
    os.replace(temporary, out)
    return rows, record
