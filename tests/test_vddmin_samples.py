# VDDmin sample runner

import csv
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from helvchar.vddmin import bench, command, samples

import vddmin_setup

SEEDS = [1, 2, 3]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return vddmin_setup.library_setup("hd", ["nand3_1", "conb_1"], tmp_path_factory.mktemp("hd"))


def read(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


@pytest.mark.slow
def test_study_rows_are_fixed_by_their_seeds(library, tmp_path):
    study = library.study("nand3_1", tmp_path / "run_pool")
    rows, record = samples.run_study(study, SEEDS, tmp_path / "pool.csv", jobs=2)
    written = read(tmp_path / "pool.csv")
    print("process pool:", [(row["seed"], row["vdda_v"], row["cause"]) for row in written])
    assert [int(row["seed"]) for row in written] == SEEDS
    assert record["samples"] == 3 and record["judged_by"] == "dc" and record["seeds"] == [1, 3]
    assert json.loads((tmp_path / "pool.json").read_text())["nominal_vdda_v"] == record["nominal_vdda_v"]
    delay_columns = [name for name in written[0] if name.startswith("delay_")]
    assert len(delay_columns) == 3 * 2 * 2, delay_columns

    # seeds in another order, on another executor, give the same samples
    study = library.study("nand3_1", tmp_path / "run_threads")
    with ThreadPoolExecutor(max_workers=1) as executor:
        samples.run_study(study, list(reversed(SEEDS)), tmp_path / "threads.csv", executor=executor)
    again = read(tmp_path / "threads.csv")
    print("threads:", [(row["seed"], row["vdda_v"], row["cause"]) for row in again])
    for first, second in zip(written, again):
        assert {k: v for k, v in first.items() if k != "seconds"} == {k: v for k, v in second.items() if k != "seconds"}
    assert len({row["vdda_v"] for row in written}) > 1, "different seeds must give different samples"


@pytest.mark.slow
def test_tie_cell_samples_pass_at_the_floor(library, tmp_path):
    study = library.study("conb_1", tmp_path / "run")
    rows, record = samples.run_study(study, SEEDS, tmp_path / "conb_1.csv", jobs=1)
    print([(row["seed"], row["vdda_v"], row["censored"], row["transients"]) for row in rows])
    assert record["nominal_vdda_v"] == pytest.approx(0.10)
    assert all(row["censored"] == "low" and row["cause"] == "" and row["vdda_v"] == "0.1000" for row in rows)


@pytest.mark.parametrize("text", ["5-1", "0-3", "a-b", "7", "1-2-3", ""])
def test_garbled_seed_ranges_fail(text):
    with pytest.raises(bench.BenchError):
        command.seed_range(text)


def test_seed_range():
    assert command.seed_range("1-200") == list(range(1, 201))
    assert command.seed_range("4-4") == [4]
