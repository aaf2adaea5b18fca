# VDDmin table of the benchmark report

import csv
import json

import pytest

from helvchar import bench

CELL = "sky130_fd_sc_hd__nand3_1"
COLUMNS = ["seed", "vdda_v", "cause", "censored", "window", "transients", "ladder_moves", "seconds",
           "delay_A_Y_rise_0v90"]

# seed, vdda_v, cause, censored, window, transients, ladder_moves, seconds
SAMPLES = [
    ["1", "0.4000", "retention", "", "hold A", "8", "0", "10.50"],
    ["2", "0.1000", "", "low", "", "3", "0", "2.25"],
    ["3", "0.5200", "write", "", "write A", "9", "1", "12.00"],
    ["4", "1.8000", "swing", "high", "level Y", "5", "0", "6.00"],
    ["5", "0.4500", "swing", "", "level Y", "11", "2", "14.25"],
]

# Sorted values are 0.10, 0.40, 0.45, 0.52 and 1.80 V, at positions 0 to 4. The quantile p lies at 4p:
# 1% at 0.04 gives 0.10 + 0.04 * 0.30 = 0.112 V, 50% at 2 gives 0.45 V and 99% at 3.96 gives
# 0.52 + 0.96 * 1.28 = 1.7488 V.
QUANTILES_MV = (112.0, 450.0, 1748.8)

# transients 36 / 5, seconds 45.00 / 5, one sample censored at each end, two samples moved three times
MEANS = (7.2, 9.0)
CENSORED_PERCENT = (20.0, 20.0)
MOVES = (2, 3)
CAUSES = {"retention": 1, "write": 1, "swing": 2, "": 1}


def record(**changes):
    values = {"format": "helvchar-vddmin/1", "library": "hd", "cell": "nand3_1", "process": "tt", "temp": 25.0,
              "supplies_v": [1.6, 1.8], "seeds": [1, 5], "samples": 5, "commit": "0000000",
              "nominal_vdda_v": 0.4123, "nominal_cause": "retention", "nominal_runs": 9, "judged_by": "dc",
              "windows": 4, "step_divisor": 400, "seconds": 60.0}
    return values | changes


def write_study(root, samples=SAMPLES, study_record=None):
    folder = root / "hd" / "tt_025C" / "vddmin"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fo4.json").write_text(json.dumps({"supplies_v": [0.1, 1.8], "delays_s": [1e-6, 2e-11]}))
    with open(folder / f"{CELL}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in samples:
            writer.writerow(row + ["3.250000e-11"])
    (folder / f"{CELL}.json").write_text(json.dumps(study_record or record()))
    return folder / f"{CELL}.csv"


def write_cells(root):
    folder = root / "hd" / "tt_025C_1v80"
    (folder / "cells").mkdir(parents=True)
    (folder / "reach").mkdir()
    name = "sky130_fd_sc_hd__nand3_1.json"
    (folder / "cells" / name).write_text(json.dumps({"cell": CELL, "runs": 10, "seconds": 12.5, "wall_s": 7.0,
                                                     "arcs": []}))
    (folder / "reach" / name).write_text(json.dumps({"runs": 3, "seconds": 1.5, "wall_s": 1.0}))


def changed(column, value, seed="3"):
    index = COLUMNS.index(column)
    return [row[:index] + [value] + row[index + 1:] if row[0] == seed else row for row in SAMPLES]


@pytest.mark.parametrize("order", ["seed_order", "reversed"])
def test_figures_match_the_hand_count(tmp_path, order):
    samples = SAMPLES if order == "seed_order" else SAMPLES[::-1]
    summary = bench.study(write_study(tmp_path, samples))
    print(order, summary)
    assert summary[:5] == ("hd", "tt_025C", "nand3_1", "dc", 5)
    assert summary.quantiles_mv == pytest.approx(QUANTILES_MV, abs=1e-9)
    assert (summary.transients, summary.seconds) == pytest.approx(MEANS, abs=1e-12)
    assert (summary.censored_low_percent, summary.censored_high_percent) == pytest.approx(CENSORED_PERCENT)
    assert (summary.moved, summary.moves) == MOVES
    assert summary.causes == CAUSES
    assert summary.nominal_mv == pytest.approx(412.3, abs=1e-9)
    assert summary.study_seconds == 60.0


def test_table_prints_the_study_row(tmp_path, capsys):
    write_cells(tmp_path)
    write_study(tmp_path)
    bench.main([str(tmp_path), "hd", "--", "tt_025C_1v80"])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    start = next(i for i, line in enumerate(lines) if line.startswith("VDDmin studies."))
    heading, header, row, total = lines[start:start + 4]
    assert "linear interpolation (numpy's default)" in heading
    assert "censored-low one counted at 0.10 V and a censored-high one at the top supply" in heading
    for label in ("judged by", "transients a sample", "seconds a sample", "censored low %", "censored high %",
                  "samples moved", "ladder moves", "VDDa 1% mV", "VDDa 50% mV", "VDDa 99% mV", "retention",
                  "write", "swing", "no cause", "nominal mV"):
        assert label in header
    assert row.split() == ["hd", "tt_025C", "nand3_1", "dc", "5", "7.2", "9.0", "20.0", "20.0", "2", "3",
                           "112.0", "450.0", "1748.8", "1", "1", "2", "1", "412.3"]
    assert total == "total: 1 VDDmin studies, 5 samples, 1.0 minutes on one core (each study's seconds added up)"


def test_no_vddmin_folder_prints_no_table(tmp_path, capsys):
    write_cells(tmp_path)
    bench.main([str(tmp_path), "hd", "--", "tt_025C_1v80"])
    out = capsys.readouterr().out
    print(out)
    assert out.rstrip().endswith(f"no VDDmin studies under {tmp_path}")
    assert "VDDmin studies." not in out


def test_vddmin_folder_without_a_study_fails(tmp_path):
    folder = tmp_path / "hd" / "tt_025C" / "vddmin"
    folder.mkdir(parents=True)
    (folder / "fo4.json").write_text("{}")
    with pytest.raises(SystemExit) as error:
        bench.vddmin_studies(tmp_path, ["hd"])
    print(error.value)
    assert str(folder) in str(error.value) and "no VDDmin study" in str(error.value)


def test_record_without_samples_fails(tmp_path):
    path = write_study(tmp_path)
    path.unlink()
    with pytest.raises(SystemExit) as error:
        bench.vddmin_studies(tmp_path, ["hd"])
    print(error.value)
    assert str(path.with_suffix(".json")) in str(error.value)


def test_samples_without_record_fail(tmp_path):
    path = write_study(tmp_path)
    path.with_suffix(".json").unlink()
    with pytest.raises(SystemExit) as error:
        bench.vddmin_studies(tmp_path, ["hd"])
    print(error.value)
    assert str(path) in str(error.value) and "no study record" in str(error.value)


GARBLED_SAMPLES = {
    "vdda_not_a_number": (changed("vdda_v", "0.5x"), "not a number"),
    "vdda_empty": (changed("vdda_v", ""), "not a number"),
    "vdda_nan": (changed("vdda_v", "nan"), "not finite"),
    "vdda_infinite": (changed("vdda_v", "inf"), "not finite"),
    "seconds_not_a_number": (changed("seconds", "12 s"), "not a number"),
    "seconds_nan": (changed("seconds", "nan"), "not finite"),
    "seconds_below_zero": (changed("seconds", "-0.01"), "below zero"),
    "transients_not_a_number": (changed("transients", "nine"), "not a number"),
    "transients_infinite": (changed("transients", "inf"), "not finite"),
    "transients_not_whole": (changed("transients", "8.5"), "not a whole count"),
    "ladder_moves_not_a_number": (changed("ladder_moves", "one"), "not a number"),
    "seed_not_whole": (changed("seed", "3.5"), "not a whole count"),
    "unknown_cause": (changed("cause", "leakage"), "unknown cause"),
    "unknown_censoring": (changed("censored", "middle"), "unknown censoring"),
    "censored_low_with_a_cause": (changed("cause", "retention", seed="2"), "censored low with a cause"),
    "failed_without_a_cause": (changed("cause", ""), "no cause"),
    "duplicate_seed": (changed("seed", "1"), "seed 1 again"),
    "censored_low_past_the_floor": (changed("vdda_v", "0.1001", seed="2"), "censored low"),
    "censored_high_below_the_top": (changed("vdda_v", "1.7999", seed="4"), "censored high"),
    "above_the_top": (changed("vdda_v", "1.8001"), "outside"),
    "below_the_floor": (changed("vdda_v", "0.0999"), "outside"),
    "short_row": ([row if row[0] != "3" else row[:6] for row in SAMPLES], "columns expected"),
}


@pytest.mark.parametrize("case", list(GARBLED_SAMPLES))
def test_garbled_samples_fail(tmp_path, case):
    samples, message = GARBLED_SAMPLES[case]
    path = write_study(tmp_path, samples)
    with pytest.raises(SystemExit) as error:
        bench.study(path)
    print(case, error.value)
    assert str(path) in str(error.value) and message in str(error.value)


SHORT_FILES = {
    "empty": ("", "is empty"),
    "header_only": ("seed,vdda_v,cause,censored,window,transients,ladder_moves,seconds\n", "holds no samples"),
    "no_ladder_moves": ("seed,vdda_v,cause,censored,window,transients,seconds\n1,0.4,retention,,,3,2.0\n",
                        "has no column ladder_moves"),
}


@pytest.mark.parametrize("case", list(SHORT_FILES))
def test_empty_or_short_samples_fail(tmp_path, case):
    text, message = SHORT_FILES[case]
    path = write_study(tmp_path)
    path.write_text(text)
    with pytest.raises(SystemExit) as error:
        bench.study(path)
    print(case, error.value)
    assert str(path) in str(error.value) and message in str(error.value)


GARBLED_RECORDS = {
    "not_json": ("{", "not JSON"),
    "no_seconds": ({key: value for key, value in record().items() if key != "seconds"}, "has no seconds"),
    "judged_by_neither": (record(judged_by="spice"), "judged_by"),
    "nominal_nan": (record(nominal_vdda_v=float("nan")), "nominal_vdda_v"),
    "seconds_as_text": (record(seconds="60"), "seconds"),
    "supplies_empty": (record(supplies_v=[]), "supplies_v"),
    "other_cell": (record(cell="nand2_1"), "do not name"),
    "other_library": (record(library="hdll"), "do not name"),
    "sample_count": (record(samples=6), "6 samples"),
}


@pytest.mark.parametrize("case", list(GARBLED_RECORDS))
def test_garbled_record_fails(tmp_path, case):
    path = write_study(tmp_path)
    content, message = GARBLED_RECORDS[case]
    path.with_suffix(".json").write_text(content if isinstance(content, str) else json.dumps(content))
    with pytest.raises(SystemExit) as error:
        bench.study(path)
    print(case, error.value)
    assert str(path.with_suffix(".json")) in str(error.value) and message in str(error.value)


# The samples add up to 45.00 s, written to 0.01 s, so five of them may round away 0.025 s.
@pytest.mark.parametrize("seconds, fails", [(44.98, False), (44.97, True)])
def test_study_on_several_cores_fails(tmp_path, seconds, fails):
    path = write_study(tmp_path, study_record=record(seconds=seconds))
    print(f"study {seconds} s against samples 45.00 s, failing expected: {fails}")
    if fails:
        with pytest.raises(SystemExit, match="more than one core"):
            bench.study(path)
    else:
        assert bench.study(path).study_seconds == seconds
