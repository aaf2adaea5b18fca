# Timing checks of hd dfrtp_4 at 0.9 V that hold still

import pytest

import checkpoints
from helvchar.characterise import constraint

pytestmark = pytest.mark.slow

PS = 1e-12


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    work = tmp_path_factory.mktemp("resolution")
    return (*checkpoints.setup(work), work)


def neighbourhood(check, key):
    """The check narrowed to the table's first rows and columns up to the point, so that the point has the
    neighbours that predict it."""
    i, j, stored = (int(part) for part in key[1:].split("_"))
    return constraint.Check(check.timing_type, check.pin, check.related_pin, check.table,
                            check.related_slews[:i + 1],
                            None if check.constrained_slews is None else check.constrained_slews[:j + 1])


@pytest.mark.parametrize("kind, pin, table, key", checkpoints.POINTS,
                         ids=[f"{kind}_{pin}_{table}_{key}" for kind, pin, table, key in checkpoints.POINTS])
def test_bracketed_search_and_a_scan_agree_with_plain_halving(setup, kind, pin, table, key):
    bench, storage, checks, work = setup
    check, degrade = checks[(kind, pin, table)]
    narrowed = neighbourhood(check, key)
    label = f"{kind}_{pin}_{table}_{key}"
    run_dir = work / label
    plain, plain_transients = checkpoints.search(bench, storage, narrowed, degrade, run_dir, "plain")
    bracketed, bracketed_transients = checkpoints.search(bench, storage, narrowed, degrade, run_dir, "bracketed",
                                                         bracketed=True)
    for point in sorted(plain):
        print(f"{label} {point}: plain halving {plain[point] / PS:.2f} ps, bracketed search "
              f"{bracketed[point] / PS:.2f} ps")
    print(f"{label}: {plain_transients} transients by plain halving, {bracketed_transients} bracketed")
    assert bracketed == plain
    assert bracketed_transients < plain_transients

    # a scan of the point alone, around its own limit
    point, own_key = checkpoints.one_point(check, key)
    (reference, rows), cell_width = checkpoints.grid_scan(bench, storage, point, own_key, degrade, run_dir, "scan",
                                                          plain[key], reach=64)
    for x, ok, late in rows:
        print(f"  {x / PS:10.2f} ps: {'pass' if ok else 'fail'}, judged {late:.5g} against reference "
              f"{reference:.5g}")
    changes = checkpoints.changes(rows)
    print(f"{label}: limit {plain[key] / PS:.2f} ps on cells of {cell_width / PS:.3f} ps, {changes} changes over "
          f"{len(rows)} values")
    assert len(rows) == 129
    assert changes == 1
    assert [ok for _, ok, _ in rows].index(True) == 64
