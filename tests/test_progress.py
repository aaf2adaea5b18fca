# Progress lines of a long cell

from helvchar.characterise import cell
from helvchar.characterise import combinational as comb

BENCH = comb.Bench("sky130_fd_sc_hd__dfrtp_4", [], {}, None, None, "tt_025C_0v90", 0.9, 25.0, comb.Thresholds())


def test_an_arc_prints_one_line_with_its_grid_runs_and_seconds(capsys):
    cell.progress(BENCH, "CLK to Q rising_edge", "12 x 7", 3, 174.46)
    cell.progress(BENCH, "setup_rising D rise_constraint", "3 x 3", 1, 20.0, 113)
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    print("\n".join(lines))
    assert captured.out == ""
    assert lines == [
        "helvchar: sky130_fd_sc_hd__dfrtp_4 at tt_025C_0v90: CLK to Q rising_edge done on 12 x 7, "
        "3 ngspice runs, 174.5 s",
        "helvchar: sky130_fd_sc_hd__dfrtp_4 at tt_025C_0v90: setup_rising D rise_constraint done on 3 x 3, "
        "1 ngspice run, 113 transients, 20.0 s"]
