# Strict reading of ngspice runs

import shutil

import pytest

from helvchar.characterise import spice
from helvchar.characterise.spice import SimulationError

# RC of 1 kohm and 1 pF driven by a 100 ps ramp at 1 ns; 50% to 50% delay is close to RC ln 2
RC_DECK = """\
* rc delay
V1 in 0 pwl(0 0 1n 0 1.1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 10p 10n
meas tran d1 trig v(in) val=0.5 rise=1 targ v(out) val={level} rise=1
echo "HVC p0:delay_rise $&d1"
quit
.endc
.end
"""
RC_DELAY = 0.693e-9


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")


def real_run(tmp_path, name, deck):
    # each run in its own folder
    require_ngspice()
    folder = tmp_path / name
    output = spice.run(deck, folder, name)
    return output, folder / f"{name}.sp"


# Clean runs

def test_clean_run_parses(tmp_path):
    output, deck = real_run(tmp_path, "clean", RC_DECK.format(level=0.5))
    values = spice.parse(output, ["p0:delay_rise"], deck=deck)
    print(f"rc delay {values['p0:delay_rise'] * 1e12:.1f} ps")
    assert values["p0:delay_rise"] == pytest.approx(RC_DELAY, rel=0.02)
    assert (deck.parent / "clean.out").read_text() == output


def test_run_sets_one_thread(tmp_path):
    deck = RC_DECK.format(level=0.5).replace("tran 10p", 'echo "HVC p0:threads $num_threads"\ntran 10p')
    output, path = real_run(tmp_path, "threads", deck)
    init = path.parent / ".spiceinit"
    print(f"{init}: {init.read_text()!r}")
    assert "set num_threads=1" in init.read_text().splitlines()

    # ngspice read the folder's init file: the variable it sets is seen by the deck
    values = spice.parse(output, ["p0:threads", "p0:delay_rise"], deck=path)
    print(f"num_threads seen by the deck: {values['p0:threads']:g}")
    assert values["p0:threads"] == 1


def test_runs_keep_to_their_folders(tmp_path):
    first, first_deck = real_run(tmp_path, "first", RC_DECK.format(level=0.5))
    second, second_deck = real_run(tmp_path, "second", RC_DECK.format(level=0.25))
    print(f"{first_deck.parent} and {second_deck.parent}")
    assert first_deck.parent != second_deck.parent
    assert sorted(path.name for path in first_deck.parent.iterdir()) == [".spiceinit", "first.out", "first.sp"]
    assert spice.parse(first, ["p0:delay_rise"], deck=first_deck)["p0:delay_rise"] > \
        spice.parse(second, ["p0:delay_rise"], deck=second_deck)["p0:delay_rise"]


# Failed runs

def test_failed_measure_fails(tmp_path):
    # the output never reaches 1.5 V on a 1 V input
    output, deck = real_run(tmp_path, "never_crossed", RC_DECK.format(level=1.5))
    with pytest.raises(SimulationError) as error:
        spice.parse(output, ["p0:delay_rise"], deck=deck)
    print(error.value)
    assert str(error.value).startswith(f"{deck}: ")

    # the pilot widens its window on exactly these words
    assert "meas tran" in str(error.value) or "out of interval" in str(error.value)


def test_unknown_subcircuit_fails(tmp_path):
    require_ngspice()
    folder = tmp_path / "unknown_subckt"
    deck = RC_DECK.format(level=0.5).replace("R1 in out 1k", "X1 in out nosuch_rc")
    with pytest.raises(SimulationError) as error:
        spice.run(deck, folder, "unknown_subckt")
    print(error.value)
    assert str(error.value).startswith(f"{folder / 'unknown_subckt.sp'}: ")
    assert "unknown subckt" in str(error.value)
    assert (folder / "unknown_subckt.out").exists()


def test_error_line_with_a_clean_exit_fails(tmp_path):
    # ngspice exits 0 after echoing a vector that does not exist
    deck = RC_DECK.format(level=0.5).replace("quit", 'echo "$&nosuch"\nquit')
    output, path = real_run(tmp_path, "no_vector", deck)
    with pytest.raises(SimulationError) as error:
        spice.parse(output, ["p0:delay_rise"], deck=path)
    print(error.value)
    assert str(error.value).startswith(f"{path}: ngspice error: ")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError) as error:
        spice.run(RC_DECK.format(level=0.5), tmp_path / "no_tool", "no_tool")
    print(error.value)
    assert "not on PATH" in str(error.value) and "no_tool.sp" in str(error.value)


# Result lines

CLEAN = "Circuit: * rc delay\nHVC p0:delay_rise 6.93567E-10\nHVC p0:delay_fall 7.1E-10\nngspice-45 done\n"
EXPECTED = ["p0:delay_rise", "p0:delay_fall"]


def test_clean_output_parses():
    values = spice.parse(CLEAN, EXPECTED, deck="clean.sp")
    print(values)
    assert values == {"p0:delay_rise": 6.93567e-10, "p0:delay_fall": 7.1e-10}


@pytest.mark.parametrize("output, message", [
    pytest.param(CLEAN.replace("HVC p0:delay_fall 7.1E-10\n", ""), "missing results p0:delay_fall", id="missing"),
    pytest.param(CLEAN.replace("7.1E-10", "nan"), "not finite", id="nan"),
    pytest.param(CLEAN.replace("7.1E-10", "inf"), "not finite", id="inf"),
    pytest.param(CLEAN.replace("7.1E-10", "-inf"), "not finite", id="minus_inf"),
    pytest.param(CLEAN.replace("ngspice-45 done", "Error: &d2: no such variable."), "ngspice error", id="error_line"),
    pytest.param(CLEAN + "Error: measure  d2  trig(TARG) : out of interval\n", "ngspice error", id="measure_error"),
    pytest.param(CLEAN.replace("ngspice-45 done", "doAnalyses: TRAN:  Timestep too small"), "ngspice error",
                 id="timestep"),
    pytest.param(CLEAN.replace("7.1E-10", ""), "unparsed result line", id="no_value"),
    pytest.param(CLEAN.replace("7.1E-10", "7.1E-10 s"), "unparsed result line", id="two_values"),
    pytest.param(CLEAN.replace("7.1E-10", "7.1E-10s"), "not a number", id="unit_suffix"),
    pytest.param(CLEAN.replace("7.1E-10", "7.1E-1O"), "not a number", id="letter_o"),
    pytest.param(CLEAN.replace("7.1E-10", "7_1E-10"), "not a number", id="underscore"),
    pytest.param(CLEAN + "HVC p0:delay_fall 7.1E-10\n", "printed twice", id="duplicate_same"),
    pytest.param(CLEAN + "HVC p0:delay_fall 7.2E-10\n", "printed twice", id="duplicate_different"),
    pytest.param(CLEAN + "HVC p1:delay_rise 6.9E-10\n", "unexpected results p1:delay_rise", id="unexpected"),
    pytest.param("", "missing results", id="empty"),
])
def test_bad_output_fails(output, message, tmp_path):
    deck = tmp_path / "point_000.sp"
    with pytest.raises(SimulationError) as error:
        spice.parse(output, EXPECTED, deck=deck)
    print(error.value)
    assert str(error.value).startswith(f"{deck}: ")
    assert message in str(error.value)


def test_many_missing_results_are_counted():
    expected = [f"p{number}:delay_rise" for number in range(8)]
    with pytest.raises(SimulationError) as error:
        spice.parse("", expected, deck="many.sp")
    print(error.value)
    assert str(error.value) == "many.sp: missing results p0:delay_rise, p1:delay_rise, p2:delay_rise, " \
                               "p3:delay_rise, p4:delay_rise and 3 more"
