# Counting pass and fail changes along a scan

import pytest

import checkpoints


@pytest.mark.parametrize("rows, expected", [
    ([(1.0, False, 0), (2.0, True, 0), (3.0, True, 0)], 1),
    ([(3.0, True, 0), (1.0, False, 0), (2.0, True, 0)], 1),
    ([(1.0, False, 0), (2.0, True, 0), (3.0, False, 0), (4.0, True, 0)], 3),
    ([(4.0, True, 0), (3.0, False, 0), (2.0, True, 0), (1.0, False, 0)], 3),
    ([(1.0, True, 0), (2.0, True, 0)], 0),
    ([(1.0, True, 0), (2.0, False, 0)], 1),
])
def test_changes_follow_the_values_in_increasing_order(rows, expected):
    print(f"{rows}: {checkpoints.changes(rows)} changes")
    assert checkpoints.changes(rows) == expected


def test_forced_steps_fails_on_a_deck_without_scan_results(tmp_path, monkeypatch):
    deck = tmp_path / "scan.sp"
    deck.write_text("* scan\nXdut a b cell\n.end\n")
    monkeypatch.setattr(checkpoints.spice, "run", lambda text, run_dir, name: "HVC p0_0_1:pass_end 1\n")
    with pytest.raises(SystemExit, match="no scan results"):
        checkpoints.forced_steps(deck, 1e-9, 2e-9, 0.5e-9, "forced")


class Bracket:
    def __init__(self, pass_end, fail_end):
        self.pass_end, self.fail_end = pass_end, fail_end


@pytest.mark.parametrize("pass_end, fail_end", [(1.0, -1.0), (-1.0, 1.0)])
def test_grid_values_centre_on_the_grid_value_of_the_limit(pass_end, fail_end):
    # 2^10 cells over a bracket 2 wide; a limit a hundredth of a cell off the grid
    cell = 2 / 1024
    limit = 0.25 * pass_end + cell / 100
    values, width = checkpoints.grid_values(Bracket(pass_end, fail_end), limit, 64, steps=10)
    print(f"bracket {fail_end} to {pass_end}: cell {width:g}, values {values[0]:g} to {values[-1]:g}")
    assert width == pytest.approx(cell * pass_end)
    assert len(values) == 129
    assert values[64] == pytest.approx(0.25 * pass_end, abs=1e-12)
    assert values[65] - values[64] == pytest.approx(cell * pass_end)
