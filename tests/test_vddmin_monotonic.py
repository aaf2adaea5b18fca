# VDDmin verdicts over a supply sweep

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from helvchar.vddmin import bench, samples, search

from vddmin_setup import library_setup

pytestmark = pytest.mark.slow

REPOSITORY = Path(__file__).resolve().parents[1]
# the CI study's cells and the rest of the CI sample, studied apart from it
CELL_LISTS = (REPOSITORY / "cells" / "vddmin.txt", REPOSITORY / "cells" / "vddmin_outside_ci.txt")
TIE_CELL = "conb_1"
SLACK = 1e-9
# the nominal search's own resolution, written out so that a coarser search shows here
SEARCH_RESOLUTION = 0.002
NOMINAL_SWEEP = [round(0.10 + 0.01 * step, 2) for step in range(51)]
# the cells run two at a time, one on each core the tests are pinned to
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
    return listed_library("hd", tmp_path_factory.mktemp("hd"))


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
