# Corner files and names

import json
import subprocess
import sys
from pathlib import Path

import pytest

from helvchar.corner import CornerError, corner_name, load_corner, make_corner

CORNERS = Path(__file__).parents[1] / "corners"


def corner_file(folder, name, text):
    path = Path(folder) / f"{name}.toml"
    path.write_text(text)
    return path


def helvchar_command():
    # the console script installed beside this interpreter
    script = Path(sys.executable).parent / "helvchar"
    if not script.exists():
        pytest.fail(f"helvchar command not found at {script}")
    return str(script)


# Temperature range

@pytest.mark.parametrize("temp, extrapolated", [(-40, False), (125, False), (25, False),
                                                (-40.1, True), (125.1, True)])
def test_extrapolated_flag(temp, extrapolated):
    corner = make_corner("tt", 1.8, temp)
    print(f"{corner.name}: extrapolated {corner.extrapolated}")
    assert corner.extrapolated is extrapolated


# Names from values

@pytest.mark.parametrize("process, vdd, temp, name", [
    ("tt", 0.9, 25, "tt_025C_0v90"),
    ("ss", 1.44, -40, "ss_n40C_1v44"),
    ("ff", 1.95, 100, "ff_100C_1v95"),
    ("tt", 1.8, 25.0, "tt_025C_1v80"),
    ("sf", 1.6, -40.1, "sf_n40p1C_1v60"),
])
def test_name_from_values(process, vdd, temp, name):
    print(f"{process} {vdd} V {temp} C -> {name}")
    assert corner_name(process, vdd, temp) == name
    assert make_corner(process, vdd, temp).name == name


def test_supply_finer_than_10_mv_fails():
    print("1.805 V")
    with pytest.raises(CornerError, match="10 mV"):
        corner_name("tt", 1.805, 25)


@pytest.mark.parametrize("vdd, good", [(0.1, True), (2.0, True), (0.09, False), (2.01, False)])
def test_supply_range(vdd, good):
    print(f"vdd {vdd} V, accepted {good}")
    if good:
        assert make_corner("tt", vdd, 25).vdd == vdd
    else:
        with pytest.raises(CornerError, match="outside"):
            make_corner("tt", vdd, 25)


# Corner files

def test_file_loads(tmp_path):
    path = corner_file(tmp_path, "ss_n40C_1v44", 'process = "ss"\nvdd = 1.44\ntemp = -40\n')
    corner = load_corner(path)
    print(f"loaded {corner}")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.44, -40.0)
    assert corner.name == "ss_n40C_1v44"
    assert not corner.extrapolated


@pytest.mark.parametrize("stem", ["tt_025C_1v80", "tt_025C_0v91", "tt_026C_0v90", "ss_025C_0v90", "tt_25C_0v90"])
def test_name_disagreeing_with_values_fails(tmp_path, stem):
    path = corner_file(tmp_path, stem, 'process = "tt"\nvdd = 0.9\ntemp = 25\n')
    print(f"{path.name} holds tt 0.9 V 25 C")
    with pytest.raises(CornerError, match="disagrees"):
        load_corner(path)


@pytest.mark.parametrize("text", [
    'process = tt\nvdd = 0.9\ntemp = 25\n',
    'process = "tt"\nvdd = 0.9\ntemp = 25\nvdd = 0.9\n',
    'process = "tt"\nvdd = 0,9\ntemp = 25\n',
    '[corner\nprocess = "tt"\n',
])
def test_garbled_toml_fails(tmp_path, text):
    path = corner_file(tmp_path, "tt_025C_0v90", text)
    print(f"garbled: {text!r}")
    with pytest.raises(CornerError, match="not valid TOML"):
        load_corner(path)


def test_binary_file_fails(tmp_path):
    # bytes that are not UTF-8 are as garbled as bad TOML
    path = tmp_path / "tt_025C_0v90.toml"
    path.write_bytes(b'process = "tt"\nvdd = 0.9\ntemp = 25\n\xff\xfe\n')
    print("corner file with bytes that are not UTF-8")
    with pytest.raises(CornerError):
        load_corner(path)


def test_missing_file_fails(tmp_path):
    print("no corner file")
    with pytest.raises(CornerError, match="no such corner file"):
        load_corner(tmp_path / "tt_025C_0v90.toml")


@pytest.mark.parametrize("text, message", [
    ('process = "tt"\nvdd = 0.9\ntemp = 25\nmodels = "tt"\n', "unknown keys"),
    ('process = "tt"\nvdd = 0.9\ntemp = 25\n[extra]\nvdd = 0.9\n', "unknown keys"),
    ('process = "tt"\nvdd = 0.9\n', "missing keys"),
    ('vdd = 0.9\ntemp = 25\n', "missing keys"),
    ('', "missing keys"),
])
def test_unknown_or_missing_keys_fail(tmp_path, text, message):
    path = corner_file(tmp_path, "tt_025C_0v90", text)
    print(f"{message}: {text!r}")
    with pytest.raises(CornerError, match=message):
        load_corner(path)


@pytest.mark.parametrize("text", [
    'process = "tt"\nvdd = "0.9"\ntemp = 25\n',
    'process = "tt"\nvdd = 0.9\ntemp = true\n',
    'process = "tt"\nvdd = nan\ntemp = 25\n',
    'process = "tt"\nvdd = 0.9\ntemp = inf\n',
])
def test_values_that_are_not_finite_numbers_fail(tmp_path, text):
    path = corner_file(tmp_path, "tt_025C_0v90", text)
    print(f"bad value: {text!r}")
    with pytest.raises(CornerError, match="finite number"):
        load_corner(path)


def test_unknown_process_fails(tmp_path):
    path = corner_file(tmp_path, "nokit_025C_1v80", 'process = "nokit"\nvdd = 1.8\ntemp = 25\n')
    print("process nokit")
    with pytest.raises(CornerError, match="unknown process 'nokit'"):
        load_corner(path)


@pytest.mark.parametrize("path", sorted(CORNERS.glob("*.toml")), ids=lambda path: path.stem)
def test_committed_corners_load(path):
    corner = load_corner(path)
    print(f"{path.name}: {corner.process} {corner.vdd} V {corner.temp} C")
    assert corner.name == path.stem


def test_committed_corners_exist():
    names = sorted(path.stem for path in CORNERS.glob("*.toml"))
    print(f"committed corners: {names}")
    assert "tt_025C_1v80" in names and len(names) >= 2


# Command line

def run_corner_command(path):
    return subprocess.run([helvchar_command(), "corner", str(path)], capture_output=True, text=True)


def test_command_warns_of_extrapolated_corner(tmp_path):
    path = corner_file(tmp_path, "ss_130C_1v44", 'process = "ss"\nvdd = 1.44\ntemp = 130\n')
    result = run_corner_command(path)
    print(f"exit {result.returncode}\nstdout: {result.stdout}stderr: {result.stderr}")
    assert result.returncode == 0
    assert "warning" in result.stderr and "EXTRAPOLATED" in result.stderr and "ss_130C_1v44" in result.stderr
    assert "EXTRAPOLATED" not in result.stdout
    assert json.loads(result.stdout) == {"name": "ss_130C_1v44", "process": "ss", "vdd": 1.44, "temp": 130.0,
                                         "extrapolated": True}


def test_command_is_quiet_for_a_corner_in_range(tmp_path):
    path = corner_file(tmp_path, "ss_125C_1v44", 'process = "ss"\nvdd = 1.44\ntemp = 125\n')
    result = run_corner_command(path)
    print(f"exit {result.returncode}\nstdout: {result.stdout}stderr: {result.stderr}")
    assert result.returncode == 0
    assert result.stderr == ""
    assert json.loads(result.stdout)["extrapolated"] is False


def test_command_fails_on_a_bad_corner(tmp_path):
    path = corner_file(tmp_path, "nokit_025C_1v80", 'process = "nokit"\nvdd = 1.8\ntemp = 25\n')
    result = run_corner_command(path)
    print(f"exit {result.returncode}\nstderr: {result.stderr}")
    assert result.returncode == 1
    assert result.stderr.startswith("helvchar: error: ") and "nokit" in result.stderr
    assert result.stdout == ""
