# VDDmin verdicts over a supply sweep

import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from helvchar.vddmin import bench, samples, search

from vddmin_setup import library_setup

pytestmark = pytest.mark.slow

REPOSITORY = Path(__file__).resolve().parents[1]
# the CI study's cells and the flip-flops studied apart from it
CELL_LISTS = (REPOSITORY / "cells" / "vddmin.txt", REPOSITORY / "cells" / "vddmin_flipflops.txt")
TIE_CELL = "conb_1"
SLACK = 1e-9
# the nominal search's own resolution, written out so that a coarser search shows here
SEARCH_RESOLUTION = 0.002
NOMINAL_SWEEP = [round(0.10 + 0.01 * step, 2) for step in range(51)]
SEED_SWEEP = [round(0.15 + 0.01 * step, 2) for step in range(36)]
SEEDS = range(1, 21)
SEED_CELL = "dfxtp_1"
# the search's VDDa lies above the sweep's highest failing supply by no more than a sweep step
FOUND_WITHIN = 0.010
# the seeds run two at a time, one on each core the tests are pinned to
WORKERS = 2


def listed_cells():
    pairs = []
    for line in (line for path in CELL_LISTS for line in path.read_text().splitlines()):
        line = line.split("#", 1)[0].strip()
        if line:
            short, cell = line.split()
            pairs.append((short, cell))
    return pairs


CELLS = listed_cells()


def cells_of(short):
    return [cell for library, cell in CELLS if library == short]


def sweep_text(verdicts):
    return " ".join(f"{supply:.2f}{'+' if passed else '-'}" for supply, passed in verdicts)


def changes(verdicts):
    return [(below, above) for below, above in zip(verdicts, verdicts[1:]) if below[1] != above[1]]


def listed_library(short, folder, extra=()):
    return library_setup(short, sorted(set(cells_of(short)) | set(extra)), folder)


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    return listed_library("hd", tmp_path_factory.mktemp("hd"), extra=[SEED_CELL])


@pytest.fixture(scope="module")
def hdll(tmp_path_factory):
    return listed_library("hdll", tmp_path_factory.mktemp("hdll"))


# Nominal sample of each listed cell

def nominal_sweep(library, cell, folder):
    """The nominal search, then the nominal sample swept on one session."""
    result, _ = samples.nominal(library.study(cell, folder / "search"))
    design = library.design(cell, section="tt", run_dir=folder / "netlists")
    with bench.Session(folder / "sweep", "sweep") as session:
        session.load(bench.deck(design), "bench")
        judge = bench.Judge(session, design, bench.Fo4.read(library.fo4))
        verdicts = [(supply, judge.run(supply).passed) for supply in NOMINAL_SWEEP]
    return result, design.transient, verdicts


@pytest.fixture(scope="module")
def nominal_sweeps(hd, hdll, tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    libraries = {"hd": hd, "hdll": hdll}
    with ProcessPoolExecutor(max_workers=WORKERS) as executor:
        tasks = {(short, cell): executor.submit(nominal_sweep, libraries[short], cell, folder / f"{short}_{cell}")
                 for short, cell in CELLS}
        return {key: task.result() for key, task in tasks.items()}


@pytest.mark.parametrize("short, cell", CELLS, ids=[f"{short}_{cell}" for short, cell in CELLS])
def test_nominal_sample_changes_once_at_its_vdda(nominal_sweeps, short, cell):
    result, transient, verdicts = nominal_sweeps[(short, cell)]
    print(f"{short} {cell}: nominal search vdda {result.vdda:.4f} V ({result.cause!r}, censored "
          f"{result.censored!r}, {len(result.trials)} runs)")
    found = changes(verdicts)
    print(f"  sweep {'transient' if transient else 'dc'}: {sweep_text(verdicts)}")
    print(f"  changes {[(below[0], above[0]) for below, above in found]}")

    # A tie cell drives its levels at any supply, so it passes at 0.10 V and its sweep has no change.
    if cell == TIE_CELL:
        print(f"  compare with no change, passing everywhere, and the search censored low at {search.FLOOR} V")
        assert found == []
        assert all(passed for _, passed in verdicts)
        assert result.censored == "low"
        assert result.vdda == search.FLOOR
        return

    print(f"  compare with one change from fail to pass, holding vdda {result.vdda:.4f} V within "
          f"{SEARCH_RESOLUTION * 1000:.0f} mV")
    assert len(found) == 1
    (failing, passed_below), (passing, passed_above) = found[0]
    assert not passed_below and passed_above
    assert result.censored == ""
    assert failing - SEARCH_RESOLUTION - SLACK <= result.vdda <= passing + SEARCH_RESOLUTION + SLACK


# Mismatch samples swept and searched

def sweep_and_search(design, fo4_path, top, nominal_vdda, seed, folder):
    """A seed's sweep, then its search from the nominal VDDa, on one circuit in one session."""
    start = time.monotonic()
    fo4 = bench.Fo4.read(fo4_path)
    try:
        with bench.Session(folder, "sample") as session:
            session.load(bench.deck(design, seed), f"bench{seed}")
            sweep = bench.Judge(session, design, fo4)
            verdicts = [(supply, sweep.run(supply).passed) for supply in SEED_SWEEP]
            result = search.search(bench.Judge(session, design, fo4), nominal_vdda, top)
    except Exception as error:
        # Keep the error for the report, so that one seed does not stop the others.
        return seed, error, None, time.monotonic() - start
    return seed, verdicts, result, time.monotonic() - start


def monotonic(verdicts):
    """Whether no supply passes below a failing one."""
    failing = [index for index, (_, passed) in enumerate(verdicts) if not passed]
    return not any(passed for _, passed in verdicts[:max(failing, default=0)])


def highest_failing(verdicts):
    failing = [supply for supply, passed in verdicts if not passed]
    return max(failing) if failing else None


def found_by_search(verdicts, result):
    highest = highest_failing(verdicts)
    return highest is not None and highest < result.vdda <= highest + FOUND_WITHIN + SLACK


@pytest.fixture(scope="module")
def seed_sweeps(hd, tmp_path_factory):
    folder = tmp_path_factory.mktemp("seeds")
    study = hd.study(SEED_CELL, folder / "nominal")
    nominal, _ = samples.nominal(study)
    print(f"nominal vdda {nominal.vdda:.4f} V ({nominal.cause}); sweeping seeds {SEEDS[0]} to {SEEDS[-1]}")
    design = hd.design(SEED_CELL, section="tt_mm", transient=True, run_dir=folder / "netlists")

    # run the seeds on both cores
    found = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as executor:
        tasks = [executor.submit(sweep_and_search, design, hd.fo4, study.top, nominal.vdda, seed,
                                 folder / f"seed{seed}") for seed in SEEDS]
        for task in tasks:
            seed, verdicts, result, seconds = task.result()
            found[seed] = (verdicts, result)
            print(f"  seed {seed} done in {seconds:.1f} s", flush=True)
    return found


def test_search_finds_the_highest_failure_of_a_non_monotonic_seed(seed_sweeps):
    bent, errors = [], {}
    for seed, (verdicts, result) in seed_sweeps.items():
        if isinstance(verdicts, Exception):
            errors[seed] = f"{type(verdicts).__name__}: {verdicts}"
            print(f"seed {seed}: {errors[seed]}")
            continue
        highest = highest_failing(verdicts)
        print(f"seed {seed}: search vdda {result.vdda:.4f} V ({result.cause}, {result.ladder_moves} ladder moves, "
              f"{len(result.trials)} runs), highest failing sweep supply {highest}")
        print(f"  sweep {sweep_text(verdicts)}")
        if not monotonic(verdicts):
            bent.append(seed)
    missed = [seed for seed in bent if not found_by_search(*seed_sweeps[seed])]
    print(f"{len(bent)} of {len(seed_sweeps)} seeds not monotonic {bent}; the search stayed below the highest "
          f"failure of {len(missed)} {missed}; {len(errors)} seeds stopped on an error {sorted(errors)}")
    assert errors == {}
    assert missed == []


# A monotonic seed's search must meet the same bound, so every seed is held to it.
def test_every_seed_search_lies_just_above_its_highest_sweep_failure(seed_sweeps):
    apart = []
    for seed, (verdicts, result) in seed_sweeps.items():
        if isinstance(verdicts, Exception):
            print(f"seed {seed}: {type(verdicts).__name__}: {verdicts}")
            apart.append(seed)
            continue
        highest = highest_failing(verdicts)
        print(f"seed {seed}: compare vdda {result.vdda:.4f} V with the highest failing sweep supply {highest} V, "
              f"above it by no more than {FOUND_WITHIN * 1000:.0f} mV")
        if not found_by_search(verdicts, result):
            apart.append(seed)
    print(f"{len(apart)} of {len(seed_sweeps)} seeds apart from their sweep {apart}")
    assert apart == []
