# The kit's ngspice initialisation in every run

import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from helvchar import kit, models
from helvchar.characterise import cell, combinational as comb, spice
from helvchar.characterise.spice import SimulationError
from helvchar.corner import make_corner
from helvchar.kit import library

import plainspice
from kitcut import write_cut_views
from netlists import extracted_cell
from test_spice import RC_DECK as RC_TEMPLATE

PS = 1e-12
FF = 1e-15
CORNER = make_corner("ss", 1.44, -40.0)
CELL = "buf_1"
# the kit's middle index of both axes of hdll buf_1
SLEW = 122.474 * PS
LOAD = 6.6553 * FF
# the same deck under the kit's initialisation gives the same figure to within numerical noise, while
# ngspice's default mode gave 4.3 % (rise) and 2.5 % (fall) faster on this point when the test was written
SAME_BOUND = 0.005
APART_BOUND = 0.015
RC_DECK = RC_TEMPLATE.format(level=0.5)


def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")


def kit_lines():
    return [line.strip() for line in kit.spinit().read_text().splitlines()
            if line.strip() and not line.strip().startswith("*")]


def fake_spinit(root, text):
    path = root / "sky130A/libs.tech/combined/spinit"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


# Plain ngspice, outside helvchar's runner

def plain_run(deck_path, folder, spinit):
    output = plainspice.run(folder, deck_path.read_text(), spinit=spinit)
    return {key: float(text) for key, text in re.findall(r"^HVC (\S+) (\S+)$", output, re.M)}


@pytest.mark.slow
def test_hdll_buf_1_at_ss_n40C_matches_the_kit_initialisation(tmp_path):
    require_ngspice()
    header, view = write_cut_views("hdll", CELL, tmp_path)
    include = models.write_include("ss", False, tmp_path / "models")
    run_dir = tmp_path / "helvchar"
    source = extracted_cell("hdll", CELL, tmp_path / "netlist")
    bench = cell.bench_for("hdll", library("hdll").cell(CELL), CORNER, header, view, include, run_dir, source)
    runner = comb.Runner(bench, run_dir)
    ((pin, arc, slews, loads),) = cell.arcs_of(view)
    assert (pin, arc.related_pin, arc.sense) == ("X", "A", "positive_unate")
    assert SLEW == pytest.approx(slews[3]) and LOAD == pytest.approx(loads[3])

    # one point through helvchar's runner, with the window that characterisation gives it
    pilot = runner.pilot(arc, arc.states[0], slews, loads, "pilot")
    window = comb._window(comb.window_model(pilot, slews, loads), SLEW, bench.thresholds.ramp(SLEW, "rise"), LOAD)
    ours = runner.simulate(arc, arc.states[0], [(SLEW, LOAD)], [window], "point")[(SLEW, LOAD)]
    (deck_path,) = run_dir.glob("point_*.sp")

    # the very same deck run by plain ngspice, with and without the kit's spinit
    with_kit = plain_run(deck_path, tmp_path / "plain_kit", spinit=True)
    default = plain_run(deck_path, tmp_path / "plain_default", spinit=False)

    for edge in ("rise", "fall"):
        mine, theirs, plain = ours[f"delay_{edge}"], with_kit[f"p0:delay_{edge}"], default[f"p0:delay_{edge}"]
        print(f"hdll {CELL} {CORNER.name} delay_{edge}: helvchar {mine / PS:.3f} ps, plain ngspice with the kit's "
              f"spinit {theirs / PS:.3f} ps, plain ngspice without it {plain / PS:.3f} ps "
              f"({100 * (mine / theirs - 1):+.3f} % and {100 * (mine / plain - 1):+.3f} %)")
        assert abs(mine / theirs - 1) <= SAME_BOUND, edge
        assert abs(mine / plain - 1) > APART_BOUND, edge


# The run folder's init file

def test_init_file_holds_the_kit_lines_and_one_thread(tmp_path):
    require_ngspice()
    output = spice.run(RC_DECK, tmp_path / "clean", "clean")
    init = (tmp_path / "clean" / ".spiceinit").read_text()
    print(init)
    assert kit.spinit().read_text().rstrip("\n") in init
    assert "set num_threads=1" in init.splitlines()
    assert spice.parse(output, ["p0:delay_rise"], deck="clean.sp")["p0:delay_rise"] > 0

    # ngspice echoed back every kit variable as the kit sets it
    echoed = dict(re.findall(rf"^{spice.INIT_TAG} (\S+) (\S+)$", output, re.M))
    print(f"echoed: {echoed}")
    assert echoed == {"ngbehavior": "hsa", "ng_nomodcheck": "1"}


def test_init_file_without_the_kit_lines_fails(tmp_path, monkeypatch):
    require_ngspice()
    written = spice.init_text
    monkeypatch.setattr(spice, "init_text", lambda kit_text, settings: written("", settings))
    with pytest.raises(SimulationError) as error:
        spice.run(RC_DECK, tmp_path / "bare", "bare")
    print(error.value)
    assert str(error.value).startswith(f"{tmp_path / 'bare' / 'bare.sp'}: ngspice did not start from the kit's")
    assert "set ngbehavior" not in (tmp_path / "bare" / ".spiceinit").read_text()


@pytest.mark.parametrize("dropped", range(2))
def test_init_file_short_of_one_kit_line_fails(dropped, tmp_path, monkeypatch):
    require_ngspice()
    line = kit_lines()[dropped]
    written = spice.init_text
    monkeypatch.setattr(spice, "init_text",
                        lambda kit_text, settings: written(kit_text.replace(line, "* dropped"), settings))
    with pytest.raises(SimulationError) as error:
        spice.run(RC_DECK, tmp_path / "short", "short")
    print(f"without '{line}': {error.value}")
    assert "did not start from the kit's initialisation" in str(error.value)
    assert line.split()[1].split("=")[0] in str(error.value)


def test_init_file_with_another_mode_fails(tmp_path, monkeypatch):
    require_ngspice()
    written = spice.init_text
    monkeypatch.setattr(spice, "init_text",
                        lambda kit_text, settings: written(kit_text.replace("ngbehavior=hsa", "ngbehavior=hs"),
                                                           settings))
    with pytest.raises(SimulationError) as error:
        spice.run(RC_DECK, tmp_path / "hs", "hs")
    print(error.value)
    assert "ngbehavior is 'hs', the kit sets 'hsa'" in str(error.value)


# The kit's file

def test_missing_kit_spinit_fails_before_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(SimulationError) as error:
        spice.run(RC_DECK, tmp_path / "run", "run")
    print(error.value)
    assert str(error.value) == f"{tmp_path / 'empty/sky130A/libs.tech/combined/spinit'}: the kit's ngspice " \
                               "initialisation is missing"
    assert not (tmp_path / "run" / "run.out").exists()


@pytest.mark.parametrize("text, message", [
    pytest.param("* init\nset ngbehavior hsa\n", ":2: unparsed line", id="no_equals"),
    pytest.param("* init\nngbehavior=hsa\n", ":2: unparsed line", id="no_set"),
    pytest.param("set ngbehavior=hsa\nset ng_nomodcheck\nsource other.init\n", ":3: unparsed line", id="source"),
    pytest.param("* only comments\n\n", "sets nothing", id="empty"),
    pytest.param("", "sets nothing", id="zero_bytes"),
])
def test_garbled_kit_spinit_fails(text, message, tmp_path, monkeypatch):
    path = fake_spinit(tmp_path / "pdk", text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(SimulationError) as error:
        spice.run(RC_DECK, tmp_path / "run", "run")
    print(error.value)
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)
    assert not (tmp_path / "run" / "run.out").exists()


def test_kit_spinit_settings(tmp_path):
    path = fake_spinit(tmp_path / "pdk", "* comment\nset ngbehavior=hsa\n\n  set ng_nomodcheck  \nset x = 3\n")
    text, settings = spice.kit_initialisation(path)
    print(settings)
    assert text == path.read_text()
    assert settings == {"ngbehavior": "hsa", "ng_nomodcheck": None, "x": "3"}

    # the kit's own file as this machine has it
    assert spice.kit_initialisation()[1] == {"ngbehavior": "hsa", "ng_nomodcheck": None}


# The echoed settings

SETTINGS = {"ngbehavior": "hsa", "ng_nomodcheck": None}
ECHOED = "HVC-INIT ngbehavior hsa\nHVC-INIT ng_nomodcheck 1\nCircuit: * rc delay\n"


def test_echoed_settings_pass():
    spice.check_initialisation(ECHOED, SETTINGS, deck="deck.sp")


@pytest.mark.parametrize("output, message", [
    pytest.param(ECHOED.replace("hsa", "hs"), "ngbehavior is 'hs', the kit sets 'hsa'", id="other_mode"),
    pytest.param(ECHOED.replace("hsa", "hsaa"), "ngbehavior is 'hsaa'", id="longer_mode"),
    pytest.param(ECHOED.replace("ng_nomodcheck 1", "ng_nomodcheck 0"), "ng_nomodcheck is '0', the kit sets '1'",
                 id="flag_unset"),
    pytest.param(ECHOED.replace("HVC-INIT ngbehavior hsa\n", ""), "ngbehavior is not echoed", id="missing"),
    pytest.param("Circuit: * rc delay\n", "ngbehavior is not echoed", id="none"),
    pytest.param(ECHOED.replace("ngbehavior hsa", "ngbehavior"), "ngbehavior is unset", id="unset"),
    pytest.param(ECHOED.replace("ngbehavior hsa", ""), "unparsed initialisation line", id="no_name"),
    pytest.param(ECHOED.replace("ngbehavior hsa", "ngbehavior hs a"), "unparsed initialisation line",
                 id="two_values"),
])
def test_wrong_echoed_settings_fail(output, message):
    with pytest.raises(SimulationError) as error:
        spice.check_initialisation(output, SETTINGS, deck="deck.sp")
    print(error.value)
    assert str(error.value).startswith("deck.sp: ")
    assert message in str(error.value)


# Runs on parallel threads in one folder

OPERATING_POINT = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n"


def test_parallel_runs_in_one_folder_all_start_from_the_kit(tmp_path):
    # side states of an arc share a run folder; 48 of 200 such runs read an empty .spiceinit when it was
    # written in place
    runs = 200

    def one(number):
        try:
            spice.run(OPERATING_POINT, tmp_path, f"op_{number:03d}")
        except SimulationError as error:
            return str(error)
        return None

    with ThreadPoolExecutor(max_workers=8) as pool:
        errors = [error for error in pool.map(one, range(runs)) if error]
    print(f"{runs} runs on 8 threads in one folder, {len(errors)} failed", errors[:2])
    assert errors == []
    assert sorted(path.name for path in tmp_path.iterdir() if path.name.startswith(".spiceinit")) == [".spiceinit"]
