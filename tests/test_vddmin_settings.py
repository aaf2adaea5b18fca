# VDDmin against tighter integration settings, and over a sweep of supplies

import time
from concurrent.futures import ProcessPoolExecutor

import pytest

from helvchar.vddmin import bench, samples, search

from vddmin_setup import library_setup

pytestmark = pytest.mark.slow

CELL = "dfxtp_1"
TIGHT_OPTIONS = "method=gear chgtol=1e-19 abstol=1e-16 reltol=1e-4"
TIGHT_DIVISOR = 200
SEEDS = range(1, 21)
COARSE_DIVISOR = 100
FINE_DIVISOR = 400
SEED_AGREEMENT = 0.004
SEED_SWEEP = [round(0.15 + 0.01 * step, 2) for step in range(36)]
# the search's VDDa lies above the sweep's highest failing supply by no more than a sweep step
FOUND_WITHIN = 0.010
SLACK = 1e-9
# the seeds run two at a time, one on each core the tests are pinned to
WORKERS = 2


def sweep_text(verdicts):
    return " ".join(f"{supply:.2f}{'+' if passed else '-'}" for supply, passed in verdicts)


def trials_text(result):
    return " ".join(f"{trial.supply:.4f}{'+' if trial.passed else '-'}" for trial in result.trials)


@pytest.fixture(scope="module")
def hd(tmp_path_factory):
    return library_setup("hd", [CELL], tmp_path_factory.mktemp("hd"))


# Nominal sample

def test_nominal_vdda_holds_with_tighter_settings(hd, tmp_path):
    study = hd.study(CELL, tmp_path / "default")
    default, _ = samples.nominal(study)
    print(f"default {bench.OPTIONS}, step a {bench.STEP_DIVISOR}th of a window: vdda {default.vdda:.4f} V "
          f"({default.cause}, censored {default.censored!r})")
    print(f"  {trials_text(default)}")

    # repeat the search on the tighter deck and step
    tight_study = hd.study(CELL, tmp_path / "tight", step_divisor=TIGHT_DIVISOR)
    design = tight_study.design(mismatch=False)
    with bench.Session(tight_study.run / "nominal", "nominal") as session:
        session.load(bench.deck(design, options=TIGHT_OPTIONS), "bench")
        judge = bench.Judge(session, design, bench.Fo4.read(tight_study.fo4), step_divisor=TIGHT_DIVISOR)
        tight = search.search(judge, samples.NOMINAL_GUESS, tight_study.top)
    print(f"tight {TIGHT_OPTIONS}, step a {TIGHT_DIVISOR}th of a window: vdda {tight.vdda:.4f} V "
          f"({tight.cause}, censored {tight.censored!r})")
    print(f"  {trials_text(tight)}")

    print(f"compare vdda {tight.vdda:.4f} V with {default.vdda:.4f} V")
    assert default.censored == ""
    assert tight.censored == ""
    assert search.steps(tight.vdda) == search.steps(default.vdda)


# Mismatch samples swept, and searched at two steps

def sweep_and_search(design, fo4_path, top, nominal_vdda, seed, folder):
    """A seed's sweep, then its search at a hundredth and at a four-hundredth of a window, in one session."""
    start = time.monotonic()
    fo4 = bench.Fo4.read(fo4_path)
    results = {}
    try:
        with bench.Session(folder, "sample") as session:
            session.load(bench.deck(design, seed), f"bench{seed}")
            sweep = bench.Judge(session, design, fo4, step_divisor=COARSE_DIVISOR)
            verdicts = [(supply, sweep.run(supply).passed) for supply in SEED_SWEEP]
            for divisor in (COARSE_DIVISOR, FINE_DIVISOR):
                judge = bench.Judge(session, design, fo4, step_divisor=divisor)
                results[divisor] = search.search(judge, nominal_vdda, top)
    except Exception as error:
        # Hand the error to the seed's own tests, so that one seed does not stop the others.
        return seed, error, None, time.monotonic() - start
    return seed, results, verdicts, time.monotonic() - start


@pytest.fixture(scope="module")
def seed_runs(hd, tmp_path_factory):
    folder = tmp_path_factory.mktemp("seeds")
    study = hd.study(CELL, folder / "nominal")
    nominal, _ = samples.nominal(study)
    print(f"nominal vdda {nominal.vdda:.4f} V ({nominal.cause}); sweeping and searching seeds {SEEDS[0]} to "
          f"{SEEDS[-1]}")
    design = hd.design(CELL, section="tt_mm", transient=True, run_dir=folder / "netlists")

    # run the seeds on both cores
    found = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as executor:
        tasks = [executor.submit(sweep_and_search, design, hd.fo4, study.top, nominal.vdda, seed,
                                 folder / f"seed{seed}") for seed in SEEDS]
        for task in tasks:
            seed, results, verdicts, seconds = task.result()
            found[seed] = (results, verdicts)
            print(f"  seed {seed} done in {seconds:.1f} s", flush=True)

    # print the table
    print(f"{'seed':>4} {'vdda/100':>9} {'vdda/400':>9} {'cause/100':>10} {'cause/400':>10} {'runs':>5} {'runs':>5}")
    for seed, (results, _) in found.items():
        if isinstance(results, Exception):
            print(f"{seed:>4} {type(results).__name__}: {results}")
            continue
        coarse, fine = results[COARSE_DIVISOR], results[FINE_DIVISOR]
        print(f"{seed:>4} {coarse.vdda:>9.4f} {fine.vdda:>9.4f} {coarse.cause:>10} {fine.cause:>10} "
              f"{len(coarse.trials):>5} {len(fine.trials):>5}")
    return found


@pytest.mark.parametrize("seed", SEEDS)
def test_seed_vdda_holds_with_a_finer_step(seed_runs, seed):
    results, _ = seed_runs[seed]
    if isinstance(results, Exception):
        raise results
    coarse, fine = results[COARSE_DIVISOR], results[FINE_DIVISOR]
    for divisor, result in ((COARSE_DIVISOR, coarse), (FINE_DIVISOR, fine)):
        print(f"seed {seed}, step a {divisor}th of a window: vdda {result.vdda:.4f} V ({result.cause}, "
              f"censored {result.censored!r}, {len(result.trials)} runs)")
        print(f"  {trials_text(result)}")
    print(f"compare vdda {fine.vdda:.4f} V with {coarse.vdda:.4f} V within {SEED_AGREEMENT * 1000:.0f} mV")
    assert abs(fine.vdda - coarse.vdda) <= SEED_AGREEMENT + SLACK


# Pass and fail over a sweep of each seed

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


def test_search_finds_the_highest_failure_of_a_non_monotonic_seed(seed_runs):
    bent, errors = [], {}
    for seed, (results, verdicts) in seed_runs.items():
        if isinstance(results, Exception):
            errors[seed] = f"{type(results).__name__}: {results}"
            print(f"seed {seed}: {errors[seed]}")
            continue
        result = results[COARSE_DIVISOR]
        highest = highest_failing(verdicts)
        print(f"seed {seed}: search vdda {result.vdda:.4f} V ({result.cause}, {result.ladder_moves} ladder moves, "
              f"{len(result.trials)} runs), highest failing sweep supply {highest}")
        print(f"  sweep {sweep_text(verdicts)}")
        if not monotonic(verdicts):
            bent.append(seed)
    missed = [seed for seed in bent if not found_by_search(seed_runs[seed][1], seed_runs[seed][0][COARSE_DIVISOR])]
    print(f"{len(bent)} of {len(seed_runs)} seeds not monotonic {bent}; the search stayed below the highest "
          f"failure of {len(missed)} {missed}; {len(errors)} seeds stopped on an error {sorted(errors)}")
    assert errors == {}
    assert missed == []


# A monotonic seed's search must meet the same bound, so every seed is held to it.
def test_every_seed_search_lies_just_above_its_highest_sweep_failure(seed_runs):
    apart = []
    for seed, (results, verdicts) in seed_runs.items():
        if isinstance(results, Exception):
            print(f"seed {seed}: {type(results).__name__}: {results}")
            apart.append(seed)
            continue
        result = results[COARSE_DIVISOR]
        highest = highest_failing(verdicts)
        print(f"seed {seed}: compare vdda {result.vdda:.4f} V with the highest failing sweep supply {highest} V, "
              f"above it by no more than {FOUND_WITHIN * 1000:.0f} mV")
        if not found_by_search(verdicts, result):
            apart.append(seed)
    print(f"{len(apart)} of {len(seed_runs)} seeds apart from their sweep {apart}")
    assert apart == []
