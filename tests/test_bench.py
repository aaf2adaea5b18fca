# Characterisation benchmark report

import json

import pytest

from helvchar import bench

PS = 1e-12


def arc(simulated_ps, interpolated_ps, states=1):
    return {"side_states": [{}] * states, "index_1_s": [1e-11, 2e-11], "index_2_f": [1e-15, 2e-15],
            "worst": {"table": "cell_rise", "slew_s": 1.5e-11, "load_f": 1.5e-15, "simulated_s": simulated_ps * PS,
                      "interpolated_s": interpolated_ps * PS, "relative": abs(interpolated_ps / simulated_ps - 1)}}


def write_build(root, arcs):
    folder = root / "hd" / "tt_025C_1v80"
    (folder / "cells").mkdir(parents=True)
    (folder / "reach").mkdir()
    name = "sky130_fd_sc_hd__a21oi_2.json"
    (folder / "cells" / name).write_text(json.dumps({"cell": "sky130_fd_sc_hd__a21oi_2", "runs": 10,
                                                     "seconds": 12.5, "wall_s": 7.0, "arcs": arcs}))
    (folder / "reach" / name).write_text(json.dumps({"runs": 3, "seconds": 1.5, "wall_s": 1.0}))


# 50% but 0.5 ps is half the limit; 2.9% of 100 ps is 0.97 of it
@pytest.mark.parametrize("order", ["small_first", "small_second"])
def test_worst_check_is_furthest_past_the_limits(tmp_path, order):
    arcs = [arc(1.0, 1.5), arc(100.0, 102.9, states=3)]
    if order == "small_second":
        arcs.reverse()
    write_build(tmp_path, arcs)
    (row,) = bench.rows(tmp_path, ["hd"], ["tt_025C_1v80"])
    print(order, row)
    assert row[2:9] == ("a21oi_2", 2, 4, 0, 13, 14.0, 8.0)
    assert row[10] == "2.90% 2.90 ps (0.97 of the limit)"


# scores: 4% of 100 ps is 1.33; 50% of 1 ps is 0.5 (the largest relative error);
# 2% of 1000 ps, 20 ps, is 0.67 (the largest absolute error)
@pytest.mark.parametrize("order", ["winner_first", "winner_last"])
def test_worst_check_ranks_by_score_not_by_either_error(tmp_path, order):
    arcs = [arc(100.0, 104.0), arc(1.0, 1.5), arc(1000.0, 1020.0)]
    if order == "winner_last":
        arcs.reverse()
    write_build(tmp_path, arcs)
    (row,) = bench.rows(tmp_path, ["hd"], ["tt_025C_1v80"])
    print(order, row)
    assert row[10] == "4.00% 4.00 ps (1.33 of the limit)"


def test_flip_flop_counts_its_check_tables(tmp_path):
    write_build(tmp_path, [arc(1.0, 1.0)])
    path = tmp_path / "hd" / "tt_025C_1v80" / "cells" / "sky130_fd_sc_hd__a21oi_2.json"
    record = json.loads(path.read_text())
    record["constraints"] = [{"tables": {"rise_constraint": [], "fall_constraint": []}},
                             {"tables": {"fall_constraint": []}}]
    path.write_text(json.dumps(record))
    (row,) = bench.rows(tmp_path, ["hd"], ["tt_025C_1v80"])
    print(row)
    assert row[5:8] == (3, 13, 14.0)


def test_missing_twin_is_a_row_of_its_own(tmp_path):
    folder = tmp_path / "hdll" / "tt_025C_1v80"
    (folder / "cells").mkdir(parents=True)
    (folder / "reach").mkdir()
    name = "sky130_fd_sc_hdll__dfxtp_1.json"
    missing = {"cell": "sky130_fd_sc_hdll__dfxtp_1", "missing": "the sky130_fd_sc_hdll kit has no dfxtp_1",
               "runs": 0, "seconds": 0, "wall_s": 0}
    (folder / "cells" / name).write_text(json.dumps(missing))
    (folder / "reach" / name).write_text(json.dumps(missing))
    (row,) = bench.rows(tmp_path, ["hdll"], ["tt_025C_1v80"])
    print(row)
    assert row[2] == "dfxtp_1" and row[10] == "missing twin: the sky130_fd_sc_hdll kit has no dfxtp_1"


def test_missing_records_fail(tmp_path):
    with pytest.raises(SystemExit, match="no cell records"):
        list(bench.rows(tmp_path, ["hd"], ["tt_025C_1v80"]))


def test_garbled_record_fails(tmp_path):
    write_build(tmp_path, [])
    (tmp_path / "hd" / "tt_025C_1v80" / "cells" / "sky130_fd_sc_hd__a21oi_2.json").write_text("{")
    with pytest.raises(json.JSONDecodeError):
        list(bench.rows(tmp_path, ["hd"], ["tt_025C_1v80"]))
