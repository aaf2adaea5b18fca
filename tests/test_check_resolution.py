# Timing checks of flip-flops at 0.9 V that hold still

import pytest

import checkpoints
from helvchar.characterise import constraint

pytestmark = pytest.mark.slow

PS = 1e-12


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("resolution")


@pytest.fixture(scope="module")
def setups(work):
    """Bench, storage and checks of each flip-flop, made once."""
    made = {}

    def setup(short, name):
        if (short, name) not in made:
            made[(short, name)] = checkpoints.setup(work, short=short, name=name)
        return made[(short, name)]

    return setup


def neighbourhood(check, key):
    """The check narrowed to the table's first rows and columns up to the point, so that the point has the
    neighbours that predict it."""
    i, j, stored = (int(part) for part in key[1:].split("_"))
    return constraint.Check(check.timing_type, check.pin, check.related_pin, check.table,
                            check.related_slews[:i + 1],
                            None if check.constrained_slews is None else check.constrained_slews[:j + 1])


# Points whose scans change more than once, listed on signoff/pending; each fails as long as that holds.
LISTED_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                reason="listed miss: a narrow failing band above the first passing value "
                                       "(signoff/pending, helvchar:checks rows)")
CASES = ([pytest.param("hd", "dfrtp_4", *point, id="_".join(("hd_dfrtp_4",) + point)) for point in checkpoints.POINTS]
         + [pytest.param(*point, id="_".join(point)) for point in checkpoints.OTHER_POINTS]
         + [pytest.param(*point, id="_".join(point), marks=LISTED_MISS) for point in checkpoints.MISSES])


@pytest.mark.parametrize("short, name, kind, pin, table, key", CASES)
def test_bracketed_search_and_a_scan_agree_with_plain_halving(setups, work, short, name, kind, pin, table, key):
    bench, storage, checks = setups(short, name)
    check, degrade = checks[(kind, pin, table)]
    narrowed = neighbourhood(check, key)
    label = f"{short}_{name}_{kind}_{pin}_{table}_{key}"
    run_dir = work / label
    subject = dict(short=short, name=name)
    plain, plain_transients = checkpoints.search(bench, storage, narrowed, degrade, run_dir, "plain", **subject)
    bracketed, bracketed_transients = checkpoints.search(bench, storage, narrowed, degrade, run_dir, "bracketed",
                                                         bracketed=True, **subject)
    for point in sorted(plain):
        print(f"{label} {point}: plain halving {plain[point] / PS:.2f} ps, bracketed search "
              f"{bracketed[point] / PS:.2f} ps")
    print(f"{label}: {plain_transients} transients by plain halving, {bracketed_transients} bracketed")

    # a scan of the point alone, around the value plain halving gave it
    point, own_key = checkpoints.one_point(check, key)
    (reference, rows), cell_width = checkpoints.grid_scan(bench, storage, point, own_key, degrade, run_dir, "scan",
                                                          plain[key], reach=64, **subject)
    for x, ok, late in rows:
        print(f"  {x / PS:10.2f} ps: {'pass' if ok else 'fail'}, judged {late:.5g} against reference "
              f"{reference:.5g}")
    changes = checkpoints.changes(rows)
    print(f"{label}: limit {plain[key] / PS:.2f} ps on cells of {cell_width / PS:.3f} ps, {changes} changes over "
          f"{len(rows)} values")
    assert bracketed == plain
    assert bracketed_transients < plain_transients
    assert len(rows) == 129
    assert changes == 1
    assert [ok for _, ok, _ in rows].index(True) == 64
