# Delay under mismatch against the characterised tables

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from helvchar.characterise.combinational import Thresholds
from helvchar.vddmin import bench, delays

import vddmin_setup

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = ("nand3_1", "dfrtp_4")
SUPPLY = 1.8
# the delay circuit's ideal ramps and load cap are those of characterisation, with a coarser step
BOUND = 0.03
TABLE_OF = {("combinational", "rise"): "cell_rise", ("combinational", "fall"): "cell_fall",
            ("rising_edge", "rise"): "cell_rise", ("rising_edge", "fall"): "cell_fall", ("clear", "fall"): "cell_fall"}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return vddmin_setup.library_setup("hd", CELLS, tmp_path_factory.mktemp("hd"))


def cell_text(text, full):
    start = text.index(f'cell ("{full}")')
    following = re.compile(r'^\s*cell \("', re.M).search(text, start + 1)
    return "library (cut) {\n" + text[start:following.start() if following else text.rindex("}")] + "}\n"


def sample_table(full, pin, related, timing_type, table):
    """A table of the committed 1.8 V sample, written by helvchar's own characterisation."""
    group = parse_liberty(cell_text(SAMPLE.read_text(), full)).get_groups("cell")[0]
    for pin_group in group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != related:
                continue
            kind = str(timing["timing_type"]).strip('"') if timing["timing_type"] else "combinational"
            if kind != timing_type:
                continue
            for values in timing.groups:
                if values.group_name == table:
                    return ([float(v) for v in values.get_array("index_1")[0]],
                            [float(v) for v in values.get_array("index_2")[0]],
                            [[float(v) for v in row] for row in values.get_array("values")])
    pytest.fail(f"{SAMPLE}: no {table} of {related} to {pin} ({timing_type}) in {full}")


@pytest.mark.slow
@pytest.mark.parametrize("cell", CELLS)
def test_nominal_delays_agree_with_the_characterised_tables(library, cell, tmp_path):
    design = library.design(cell, section="tt", run_dir=tmp_path / "netlists")
    fo4 = bench.Fo4.read(library.fo4)
    with bench.Session(tmp_path, "delays") as session:
        session.load(delays.deck(design, None), "delays")
        measurer = delays.Measurer(session, design, fo4, Thresholds(**library.thresholds))
        measured = measurer.measure([SUPPLY])

    # compare each arc and edge at its table's middle point
    compared = 0
    for arc in measurer.arcs:
        for edge in measurer._edges(arc):
            index_1, index_2, values = sample_table(design.view["name"], arc.pin, arc.related_pin, arc.kind,
                                                    TABLE_OF[(arc.kind, edge)])
            slew, load = arc.slew * 1e9, arc.load * 1e12
            assert slew in index_1 and load in index_2, (slew, load, index_1, index_2)
            table = values[index_1.index(slew)][index_2.index(load)] * 1e-9
            value = measured[delays.column(arc, edge, SUPPLY)]
            error = value / table - 1
            print(f"{cell} {arc.related_pin}->{arc.pin} {arc.kind} {edge}: {value * 1e12:.2f} ps against "
                  f"{table * 1e12:.2f} ps in the 1.8 V sample ({error * 100:+.2f}%)")
            assert abs(error) <= BOUND
            compared += 1
    assert compared == sum(len(measurer._edges(arc)) for arc in measurer.arcs) > 0
