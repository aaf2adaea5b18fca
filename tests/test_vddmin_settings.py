# VDDmin against tighter integration settings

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
SLACK = 1e-9
# the seeds run two at a time, one on each core the tests are pinned to
WORKERS = 2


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


# Mismatch samples at two steps

def search_both_steps(design, fo4_path, top, nominal_vdda, seed, folder):
    """A seed searched at a hundredth and at a four-hundredth of a window, on one circuit in one session."""
    start = time.monotonic()
    fo4 = bench.Fo4.read(fo4_path)
    results = {}
    try:
        with bench.Session(folder, "sample") as session:
            session.load(bench.deck(design, seed), f"bench{seed}")
            for divisor in (COARSE_DIVISOR, FINE_DIVISOR):
                judge = bench.Judge(session, design, fo4, step_divisor=divisor)
                results[divisor] = search.search(judge, nominal_vdda, top)
    except Exception as error:
        # Hand the error to the seed's own test, so that one seed does not stop the others.
        return seed, error, time.monotonic() - start
    return seed, results, time.monotonic() - start


@pytest.fixture(scope="module")
def seed_results(hd, tmp_path_factory):
    folder = tmp_path_factory.mktemp("seeds")
    study = hd.study(CELL, folder / "nominal")
    nominal, _ = samples.nominal(study)
    print(f"nominal vdda {nominal.vdda:.4f} V ({nominal.cause}); searching seeds {SEEDS[0]} to {SEEDS[-1]}")
    design = hd.design(CELL, section="tt_mm", transient=True, run_dir=folder / "netlists")

    # run the seeds on both cores
    found = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as executor:
        tasks = [executor.submit(search_both_steps, design, hd.fo4, study.top, nominal.vdda, seed,
                                 folder / f"seed{seed}") for seed in SEEDS]
        for task in tasks:
            seed, results, seconds = task.result()
            found[seed] = results
            print(f"  seed {seed} done in {seconds:.1f} s", flush=True)

    # print the table
    print(f"{'seed':>4} {'vdda/100':>9} {'vdda/400':>9} {'cause/100':>10} {'cause/400':>10} {'runs':>5} {'runs':>5}")
    for seed, results in found.items():
        if isinstance(results, Exception):
            print(f"{seed:>4} {type(results).__name__}: {results}")
            continue
        coarse, fine = results[COARSE_DIVISOR], results[FINE_DIVISOR]
        print(f"{seed:>4} {coarse.vdda:>9.4f} {fine.vdda:>9.4f} {coarse.cause:>10} {fine.cause:>10} "
              f"{len(coarse.trials):>5} {len(fine.trials):>5}")
    return found


@pytest.mark.parametrize("seed", SEEDS)
def test_seed_vdda_holds_with_a_finer_step(seed_results, seed):
    if isinstance(seed_results[seed], Exception):
        raise seed_results[seed]
    coarse, fine = seed_results[seed][COARSE_DIVISOR], seed_results[seed][FINE_DIVISOR]
    for divisor, result in ((COARSE_DIVISOR, coarse), (FINE_DIVISOR, fine)):
        print(f"seed {seed}, step a {divisor}th of a window: vdda {result.vdda:.4f} V ({result.cause}, "
              f"censored {result.censored!r}, {len(result.trials)} runs)")
        print(f"  {trials_text(result)}")
    print(f"compare vdda {fine.vdda:.4f} V with {coarse.vdda:.4f} V within {SEED_AGREEMENT * 1000:.0f} mV")
    assert abs(fine.vdda - coarse.vdda) <= SEED_AGREEMENT + SLACK
