# Hold tables of the committed libraries against a direct search

from pathlib import Path

import numpy as np
import pytest

from helvchar import models

import directhold
from directhold import NS, PS, DirectError, Point
from netlists import extracted_cell

ROOT = Path(__file__).resolve().parents[1]

LISTED_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                reason="listed miss: 3.5 ps pessimistic against a 2 ps bound (signoff/pending, "
                                       "helvchar:checks:sky130_fd_sc_hd__dfrtp_4/tt_025C_0v90/hold_rising)")

# the smallest slews, where the data's set-up before the edge is shortest, and the one point of the three
# flip-flops that misses
CASES = [pytest.param("hd", "dfxtp_1", "tt_025C_1v80", "rise_constraint", 0.01, 0.01, id="hd_dfxtp_1_1v80_rise"),
         pytest.param("hd", "dfxtp_1", "tt_025C_0v90", "rise_constraint", 0.01, 0.01, id="hd_dfxtp_1_0v90_rise"),
         pytest.param("hdll", "dfrtp_4", "tt_025C_1v80", "rise_constraint", 0.01, 0.01, id="hdll_dfrtp_4_1v80_rise"),
         pytest.param("hd", "dfrtp_4", "tt_025C_0v90", "fall_constraint", 1.5, 0.5, id="hd_dfrtp_4_0v90_fall",
                      marks=LISTED_MISS)]


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("independent_hold")


@pytest.fixture(scope="module")
def include(work):
    return models.write_include("tt", False, work / "models")


@pytest.mark.slow
@pytest.mark.parametrize("short, name, corner, table, clock_ns, data_ns", CASES)
def test_written_hold_agrees_with_a_direct_search(work, include, short, name, corner, table, clock_ns, data_ns):
    point = Point(short, name, corner, table, clock_ns * NS, data_ns * NS)
    netlist = extracted_cell(short, name, work / f"netlist_{short}_{name}")
    direct, reference, runs = directhold.search(point, include, netlist, work / f"{short}_{name}_{corner}_{table}")
    written = directhold.written_value(ROOT / "lib" / f"sky130_fd_sc_{short}__{corner}.lib", point)
    error = written - direct
    print(f"{short} {name} {corner} hold_rising {table} at {clock_ns:g} and {data_ns:g} ns: written "
          f"{written / PS:.2f} ps, direct {direct / PS:.2f} ps, error {error / PS:+.2f} ps "
          f"({100 * error / abs(direct):+.1f}%), bound {directhold.bound(direct) / PS:.2f} ps")
    assert abs(error) <= directhold.bound(direct)

    # check the other edge's table would be caught in place of this one
    other = "fall_constraint" if table == "rise_constraint" else "rise_constraint"
    swapped = directhold.written_value(ROOT / "lib" / f"sky130_fd_sc_{short}__{corner}.lib",
                                       Point(short, name, corner, other, clock_ns * NS, data_ns * NS))
    print(f"{short} {name} {corner} hold_rising {other} at the same slews: written {swapped / PS:.2f} ps")
    assert abs(swapped - direct) > directhold.bound(direct)


# Judge and bound on scripted waveforms

def scripted(stored, delay, final, vdd=1.8):
    """Q of a bench that crosses 50% toward the stored value delay after the edge and ends at final."""
    bench = directhold.Bench(vdd, 2 * NS, 0.01 * NS, 0.01 * NS, stored)
    sign = 1 if stored else -1
    start = vdd / 2 - sign * vdd / 2
    times = np.array([0.0, bench.edge, bench.edge + delay - 10 * PS, bench.edge + delay + 10 * PS, bench.stop])
    levels = np.array([start, start, vdd / 2 - sign * 0.1 * vdd, vdd / 2 + sign * 0.1 * vdd, final])
    return times, levels, bench


@pytest.mark.parametrize("stored", [0, 1])
def test_judge_reads_the_delay_and_the_final_rail(stored):
    times, q, bench = scripted(stored, 300 * PS, 0.0 if stored == 0 else 1.8)
    delay, settled = directhold.judge(times, q, bench)
    print(f"stored {stored}: delay {delay / PS:.3f} ps, settled {settled}")
    assert delay == pytest.approx(300 * PS, abs=1e-3 * PS)
    assert settled


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("share, passes", [(1.0999, True), (1.1001, False)])
def test_judge_holds_clock_to_q_to_ten_percent(stored, share, passes):
    times, q, bench = scripted(stored, 300 * PS * share, 0.0 if stored == 0 else 1.8)
    assert directhold.judge(times, q, bench, 300 * PS)[1] is passes


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("band, passes", [(0.0999, True), (0.1001, False)])
def test_judge_wants_the_output_within_ten_percent_of_its_rail(stored, band, passes):
    final = band * 1.8 if stored == 0 else (1 - band) * 1.8
    times, q, bench = scripted(stored, 300 * PS, final)
    assert directhold.judge(times, q, bench, 300 * PS)[1] is passes


def test_an_output_that_never_moves_fails():
    bench = directhold.Bench(1.8, 2 * NS, 0.01 * NS, 0.01 * NS, 0)
    times = np.array([0.0, bench.edge, bench.stop])
    delay, passed = directhold.judge(times, np.full(3, 1.8), bench, 300 * PS)
    assert delay is None and not passed


def test_garbled_or_short_waveforms_fail():
    times, q, bench = scripted(0, 300 * PS, 0.0)
    q_bad = q.copy()
    q_bad[2] = np.nan
    with pytest.raises(DirectError, match="no waveform"):
        directhold.judge(times, q_bad, bench)
    with pytest.raises(DirectError, match="ends before"):
        directhold.judge(times[:2], q[:2], bench)
    with pytest.raises(DirectError, match="before the measured edge"):
        directhold.judge(times, 1.8 - q, bench)


@pytest.mark.parametrize("direct_ps, expected_ps", [(-39.0, 2.0), (-41.0, 2.05), (-230.0, 11.5)])
def test_bound_is_five_percent_or_two_ps(direct_ps, expected_ps):
    assert directhold.bound(direct_ps * PS) == pytest.approx(expected_ps * PS)


def test_data_stands_at_the_stored_value_before_the_edge():
    bench = directhold.Bench(1.8, 2 * NS, 0.0167 * NS, 2.5 * NS, 0)
    for x in (bench.fail_end, 0.0, bench.pass_end):
        data = bench.data(x)
        times = [moment for moment, _ in data]
        assert times == sorted(times)
        # the data reaches the stored value at least the base time before the clock starts to rise
        assert bench.edge - bench.clock_ramp / 2 - data[2][0] >= bench.base - 1e-18
        assert data[2][1] == 0.0 and data[-1][1] == 1.8


def test_a_missing_library_or_cell_fails(tmp_path):
    point = Point("hd", "dfxtp_1", "tt_025C_1v80", "rise_constraint", 0.01 * NS, 0.01 * NS)
    with pytest.raises(DirectError, match="no such library"):
        directhold.written_value(tmp_path / "absent.lib", point)
    text = (ROOT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    (tmp_path / "cut.lib").write_text(text.replace('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("nokit_dfxtp_1")'))
    with pytest.raises(DirectError, match="no cell"):
        directhold.written_value(tmp_path / "cut.lib", point)
    off_grid = Point("hd", "dfxtp_1", "tt_025C_1v80", "rise_constraint", 0.02 * NS, 0.01 * NS)
    with pytest.raises(DirectError, match="no slew"):
        directhold.written_value(ROOT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib", off_grid)


@pytest.mark.parametrize("ended_at_share, output, raises", [(1.0, "", False), (0.9999, "", True),
                                                            (1.0, "doAnalyses: TRAN:  Timestep too small", True)])
def test_a_transient_that_stops_short_is_run_again_and_then_fails(monkeypatch, tmp_path, ended_at_share, output,
                                                                  raises):
    bench = directhold.Bench(1.8, 4 * NS, 0.01 * NS, 0.01 * NS, 0)
    steps = []

    def run(folder, deck):
        steps.append(float(deck.split(".tran ")[1].split()[0]))
        (folder / "waves.txt").write_text(f"time v(q)\n0 1.8\n{ended_at_share * bench.stop:.9e} 0\n")
        return output

    monkeypatch.setattr(directhold.plainspice, "run", run)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    if raises:
        with pytest.raises(DirectError, match="before the end of the transient"):
            directhold.simulate(bench, 0.0, "hd", "dfxtp_1", "models.spice", netlist, 9 * 1e-15, tmp_path)
        assert steps == pytest.approx([bench.step, 0.9 * bench.step], rel=1e-3)
    else:
        times, _ = directhold.simulate(bench, 0.0, "hd", "dfxtp_1", "models.spice", netlist, 9 * 1e-15, tmp_path)
        assert times[-1] == pytest.approx(bench.stop) and len(steps) == 1
