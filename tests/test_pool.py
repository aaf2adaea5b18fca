# Arc tasks on make's job slots

import os
import subprocess
import sys
import textwrap
import threading
import time

import pytest

from helvchar.characterise import pool


class Gauge:
    """Counts the tasks running at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0
        self.order = []

    def task(self, name, seconds, fail=False):
        def run():
            with self.lock:
                self.now += 1
                self.most = max(self.most, self.now)
                self.order.append(name)
            time.sleep(seconds)
            with self.lock:
                self.now -= 1
            if fail:
                raise RuntimeError(f"task {name} failed")
            return name
        return run


def jobserver(tmp_path, tokens):
    path = tmp_path / "fifo"
    os.mkfifo(path)
    keep = os.open(path, os.O_RDWR | os.O_NONBLOCK)
    os.write(keep, tokens)
    return path, keep


def left_in(fd):
    try:
        return os.read(fd, 64)
    except BlockingIOError:
        return b""


def test_without_a_jobserver_tasks_run_one_at_a_time():
    gauge = Gauge()
    results = pool.run_all([gauge.task(name, 0.05) for name in "abc"], pool.JobSlots(makeflags=" -j1"))
    print("most at once:", gauge.most)
    assert results == ["a", "b", "c"]
    assert gauge.most == 1


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_borrowed_slots_add_to_the_own_one_and_go_back(tmp_path, order):
    path, keep = jobserver(tmp_path, b"+-")
    gauge = Gauge()
    seconds = [0.1, 0.3, 0.5, 0.7]
    if order == "long_first":
        seconds.reverse()
    slots = pool.JobSlots(makeflags=f"-j3 --jobserver-auth=fifo:{path}")
    results = pool.run_all([gauge.task(index, value) for index, value in enumerate(seconds)], slots)
    slots.close()
    print(order, "most at once:", gauge.most)

    # results keep the tasks' order whichever ends first, and both tokens are back
    assert results == [0, 1, 2, 3]
    assert gauge.most == 3
    assert sorted(left_in(keep)) == sorted(b"+-")
    os.close(keep)


def test_a_failure_starts_nothing_more_and_gives_the_tokens_back(tmp_path):
    path, keep = jobserver(tmp_path, b"+")
    gauge = Gauge()
    slots = pool.JobSlots(makeflags=f"--jobserver-auth=fifo:{path}")
    tasks = [gauge.task("slow", 0.4), gauge.task("bad", 0.05, fail=True), gauge.task("late", 0.05)]
    with pytest.raises(RuntimeError, match="task bad failed"):
        pool.run_all(tasks, slots)
    slots.close()
    print("started:", gauge.order)
    assert gauge.order == ["slow", "bad"]
    assert left_in(keep) == b"+"
    os.close(keep)


def test_a_missing_jobserver_runs_one_at_a_time(tmp_path, capsys):
    slots = pool.JobSlots(makeflags=f"--jobserver-auth=fifo:{tmp_path / 'gone'}")
    gauge = Gauge()
    assert pool.run_all([gauge.task(name, 0.02) for name in "ab"], slots) == ["a", "b"]
    assert gauge.most == 1
    assert "cannot open make's jobserver" in capsys.readouterr().err


@pytest.mark.parametrize("jobs, most", [("-j1", 1), ("-j3", 3), ("-j8", 4)])
def test_make_lends_its_slots(tmp_path, jobs, most):
    script = tmp_path / "tasks.py"
    script.write_text(textwrap.dedent(f"""\
        import sys
        sys.path.insert(0, {str(os.path.dirname(__file__))!r})
        from test_pool import Gauge
        from helvchar.characterise import pool
        gauge = Gauge()
        pool.run_all([gauge.task(index, 0.4) for index in range(4)])
        print(gauge.most)
        """))
    (tmp_path / "Makefile").write_text(f"all:\n\t{sys.executable} {script}\n")
    result = subprocess.run(["make", "-s", jobs, "-C", str(tmp_path)], capture_output=True, text=True, check=True)
    print(jobs, "most at once:", result.stdout.strip())
    assert int(result.stdout) == most
