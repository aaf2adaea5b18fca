# Pending list checks

import pytest

from helvchar import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read(tmp_path):
    path = write(tmp_path, "# open items\nhd:vddmin  not built yet\n\nhd:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_0v90/present  not built yet\n")
    rows = pending.read(path)
    print("rows:", rows)
    assert [key for key, _ in rows] == ["hd:vddmin", "hd:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_0v90/present"]
    assert pending.accuracy_rows(rows) == []
    assert pending.main([str(path)]) == 0


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "absent")
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match=":1:"):
        pending.read(write(tmp_path, "hd:arcs\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.read(write(tmp_path, "not a key at all\n"))


@pytest.mark.parametrize("key", [
    "hd:reference",
    "hdll:reference:tt_025C_1v80",
    "hdll:arcs:sky130_fd_sc_hdll__inv_8/tt_025C_1v80/delay/A-Y/fall/between",
    "hd:goals:kit_median_error_tt_025C_1v80_plain_pct",
])
def test_accuracy_gate_on_the_list_fails(tmp_path, key):
    path = write(tmp_path, f"{key}  tool: anything\n")
    print("row:", key)
    assert pending.accuracy_rows(pending.read(path))
    assert pending.main([str(path)]) == 1


def test_grid_point_row_is_not_an_accuracy_gate(tmp_path):
    # a grid-point arc item is a model miss, listed by its cell; only between points gate accuracy
    path = write(tmp_path, "hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_0v90/present  slew misses 6%\n")
    assert pending.main([str(path)]) == 0
