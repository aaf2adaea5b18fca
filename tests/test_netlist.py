# Cell netlists: hd verbatim, hdll converted from CDL, multipliers, failures, operating points

import dataclasses
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from scipy import stats

from helvchar import kit, models, netlist
from test_models import run_ngspice

CASES = Path(__file__).parent / "cases"
CELLS = ["inv_1", "inv_8", "nand2_1", "nand3_1", "buf_1", "conb_1", "a21oi_2", "mux2i_1", "dfrtp_4"]
OPTIONS = ".option num_threads=1"


def case_library(netlist_file, netlist_format):
    base = kit.library("hdll" if netlist_format == "cdl" else "hd")
    return dataclasses.replace(base, name="helvtest", netlist=CASES / netlist_file, netlist_format=netlist_format)


@pytest.fixture(scope="module")
def include_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    for mismatch in (False, True):
        models.write_include("tt", mismatch, folder)
    return folder


def kit_cdl_devices(cell):
    # the kit's CDL lines of one cell, read here without helvchar.netlist
    text = kit.library("hdll").netlist.read_text()
    block = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.S | re.M).group(0)
    devices = {}
    for line in block.replace("\n+", " ").splitlines():
        if line.startswith("M"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            fingers = int(params["m"]) * int(params["mult"])
            model = words[5]
            if model == "nfet_01v8" and float(params["w"]) < 0.42:
                model = "special_nfet_01v8"
            devices["X" + words[0][1:]] = (words[1:5], "sky130_fd_pr__" + model,
                                           float(params["w"]), float(params["l"]), fingers)
    return devices


def converted_devices(text):
    devices = {}
    for line in text.splitlines()[1:-1]:
        words = line.split()
        params = dict(word.split("=") for word in words[6:])
        assert params["m"] == params["mult"], line
        devices[words[0]] = (words[1:5], words[5], float(params["w"]), float(params["l"]), int(params["mult"]))
    return devices


def test_hd_is_verbatim():
    hd = kit.library("hd")
    text = hd.netlist.read_text()
    for cell in ("inv_1", "dfxtp_1"):
        full = hd.cell(cell)
        start = text.index(f".subckt {full} ")
        expected = text[start:text.index(".ends\n", start) + len(".ends\n")]
        assert netlist.cell_subckt(hd, cell) == expected
        assert netlist.cell_subckt(hd, full) == expected
        print(f"{full}: {expected.count(chr(10))} lines verbatim")


@pytest.mark.parametrize("cell", ["inv_1", "inv_8", "dfrtp_4"])
def test_hdll_matches_cdl(cell):
    hdll = kit.library("hdll")
    full = hdll.cell(cell)
    text = netlist.cell_subckt(hdll, cell)
    assert text.splitlines()[0] == f".subckt {full} " + " ".join(
        re.search(rf"^\.SUBCKT {full} (.*)$", hdll.netlist.read_text(), re.M).group(1).split())
    assert text.endswith(".ends\n")
    assert "topography" not in text and "area=" not in text and "perim" not in text and "PININFO" not in text
    expected = kit_cdl_devices(full)
    assert converted_devices(text) == expected
    print(f"{full}: {len(expected)} devices match the CDL, multipliers {sorted({d[4] for d in expected.values()})}")


def test_hdll_inv_8_line():
    text = netlist.cell_subckt(kit.library("hdll"), "sky130_fd_sc_hdll__inv_8")
    assert ("XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=8 mult=8 sa=0.265 sb=0.265 sd=0.28"
            in text.splitlines())


def test_cdl_folding_and_comments():
    text = netlist.cell_subckt(case_library("garbled.cdl", "cdl"), "good_1")
    assert text == (".subckt helvtest__good_1 A VGND VNB VPB VPWR Y\n"
                    "XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
                    "XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=6 mult=6 sa=0.265 sb=0.265 sd=0.28\n"
                    ".ends\n")


def test_narrow_nfet_becomes_special():
    text = netlist.cell_subckt(case_library("narrow.cdl", "cdl"), "narrow")
    assert [line.split()[5] for line in text.splitlines()[1:-1]] == [
        "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_nfet_01v8",
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


@pytest.mark.slow
def test_narrow_nfet_simulates(include_dir):
    # the converted devices at the edges of the special model's range load and conduct
    text = netlist.cell_subckt(case_library("narrow.cdl", "cdl"), "narrow")
    lines = ["* narrow nfet", f'.include "{include_dir / "tt.spice"}"', "VP vp 0 1.8"]
    for index, device in enumerate(text.splitlines()[1:-1]):
        words = device.split()
        # nfet: drain at 1.8 V, gate high; pfet: drain at 0 V, gate low, source and body high
        nodes = f"d{index} 0 vp vp" if "pfet" in words[5] else f"d{index} vp 0 0"
        lines += [f"V{index} d{index} 0 {0 if 'pfet' in words[5] else 1.8}", f"X{index} {nodes} " + " ".join(words[5:])]
    lines += [OPTIONS, ".control", "set numdgt=8", "op", "print all", ".endc", ".end"]
    currents = drain_currents(run_ngspice("\n".join(lines) + "\n"), ["0", "1", "2", "3"])
    print("narrow nfet currents (uA):", " ".join(f"{abs(value) * 1e6:.2f}" for value in currents))
    assert all(abs(value) > 1e-5 for value in currents)


@pytest.mark.slow
@pytest.mark.parametrize("width, length", [(0.41, 0.18), (0.42, 0.15)])
def test_special_nfet_has_no_bin_at_its_top_edges(width, length, include_dir):
    # from the kit's initialisation ngspice bins as min <= value < max, so the converter stops below both tops
    deck = "\n".join(["* special nfet at a top edge", f'.include "{include_dir / "tt.spice"}"', "VD d 0 1.8",
                      f"X1 d d 0 0 sky130_fd_pr__special_nfet_01v8 w={width} l={length} m=1 mult=1",
                      OPTIONS, ".control", "op", "print all", ".endc", ".end"]) + "\n"
    with pytest.raises(pytest.fail.Exception, match="could not find a valid modelname") as error:
        run_ngspice(deck)
    print(f"w={width} l={length}: {str(error.value).splitlines()[0]}")


def test_write_cell_netlist(tmp_path):
    hdll = kit.library("hdll")
    path = netlist.write_cell_netlist(hdll, "conb_1", tmp_path / "sub" / "conb_1.sp")
    assert path.read_text() == netlist.cell_subckt(hdll, "conb_1")
    assert "XrI12 VGND LO sky130_fd_pr__res_generic_po w=0.48 l=0.045" in path.read_text()


GARBLED = [
    ("garbled.cdl", "cdl", "few_nodes", "needs 4 nodes, found 3"),
    ("garbled.cdl", "cdl", "bad_model", "unknown device model 'sky130_fd_pr__nfet_99v9'"),
    ("garbled.cdl", "cdl", "no_width", "device without w"),
    ("garbled.cdl", "cdl", "bad_width", "w=0.65u is not a plain number"),
    ("garbled.cdl", "cdl", "m_zero", "m=0 must be a positive finite number"),
    ("garbled.cdl", "cdl", "m_half", "m=2.5 must be a whole number"),
    ("garbled.cdl", "cdl", "extra_param", "unsupported parameter 'nf'"),
    ("garbled.cdl", "cdl", "bare_resistor", "resistor without w and l"),
    ("garbled.cdl", "cdl", "diode", "unsupported device line"),
    ("garbled.cdl", "cdl", "wrong_ends", "ends with '.ends helvtest__other'"),
    ("garbled.cdl", "cdl", "unterminated", "unterminated subckt"),
    ("garbled.cdl", "cdl", "at_end", "unterminated subckt"),
    ("garbled.cdl", "cdl", "nokit", "no such cell"),
    ("absent.cdl", "cdl", "good_1", "not found"),
    ("narrow.cdl", "cdl", "too_narrow", "no model for sky130_fd_pr__nfet_01v8 at w=0.35 l=0.15"),
    ("narrow.cdl", "cdl", "too_long", "no model for sky130_fd_pr__nfet_01v8 at w=0.36 l=0.19"),
    ("narrow.cdl", "cdl", "at_length_edge", "no model for sky130_fd_pr__nfet_01v8 at w=0.41 l=0.18"),
    ("garbled.spice", "spice", "few_nodes", "needs 4 nodes, found 3"),
    ("garbled.spice", "spice", "bad_model", "unknown device model 'sky130_fd_pr__nfet_99v9'"),
    ("garbled.spice", "spice", "m_device", "unsupported device line"),
    ("garbled.spice", "spice", "unterminated", "unterminated subckt"),
    ("absent.spice", "spice", "good_1", "not found"),
]


@pytest.mark.parametrize("netlist_file, netlist_format, cell, message", GARBLED)
def test_garbled_fails(netlist_file, netlist_format, cell, message):
    library = case_library(netlist_file, netlist_format)
    with pytest.raises(netlist.NetlistError) as error:
        netlist.cell_subckt(library, cell)
    assert str(error.value).startswith(f"helvtest__{cell}: ")
    assert message in str(error.value)
    print(error.value)


def test_good_cells_of_the_case_files_pass():
    # the neighbours of the garbled cells are read without complaint
    assert netlist.cell_subckt(case_library("garbled.cdl", "cdl"), "after").count("\n") == 3
    assert netlist.cell_subckt(case_library("garbled.spice", "spice"), "good_1").count("\n") == 4


@pytest.mark.parametrize("short, cell", [("hd", "nokit"), ("hdll", "nokit"), ("hdll", "dfxtp_1")])
def test_unknown_kit_cell_fails(short, cell):
    library = kit.library(short)
    with pytest.raises(netlist.NetlistError, match=f"^{library.cell(cell)}: no such cell"):
        netlist.cell_subckt(library, cell)


# output pins and the value each takes with every input low, and with every input high
OUTPUTS = {"Y", "X", "Q", "HI", "LO"}
EXPECTED = {
    "inv_1": ({"Y": 1}, {"Y": 0}),
    "inv_8": ({"Y": 1}, {"Y": 0}),
    "nand2_1": ({"Y": 1}, {"Y": 0}),
    "nand3_1": ({"Y": 1}, {"Y": 0}),
    "buf_1": ({"X": 0}, {"X": 1}),
    "conb_1": ({"HI": 1, "LO": 0}, {"HI": 1, "LO": 0}),
    "a21oi_2": ({"Y": 1}, {"Y": 0}),
    "mux2i_1": ({"Y": 1}, {"Y": 0}),
    "dfrtp_4": ({"Q": 0}, {"Q": None}),  # RESET_B low clears Q; high, Q holds either state
    "dfxtp_1": ({"Q": None}, {"Q": None}),
}
VDD = 1.8
RAIL = 1e-3  # an output within 1 mV of its rail


@pytest.mark.slow
@pytest.mark.parametrize("short, cell", [(short, cell) for short in ("hd", "hdll") for cell in CELLS]
                         + [("hd", "dfxtp_1")])
def test_cell_operating_point(short, cell, include_dir):
    library = kit.library(short)
    full = library.cell(cell)
    subckt = netlist.cell_subckt(library, cell)
    pins = subckt.splitlines()[0].split()[2:]
    supplies = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    inputs = [pin for pin in pins if pin not in supplies and pin not in OUTPUTS]
    outputs = [pin for pin in pins if pin in OUTPUTS]
    assert set(outputs) == set(EXPECTED[cell][0]), pins
    lines = [f"* {full} operating point", f'.include "{include_dir / "tt.spice"}"', subckt.strip(), OPTIONS,
             f"VDD vdd 0 {VDD}"]
    for vector, level in enumerate(("0", "vdd")):
        nodes = [supplies.get(pin) or (level if pin in inputs else f"{pin.lower()}{vector}") for pin in pins]
        lines.append(f"X{vector} {' '.join(nodes)} {full}")
    probes = [f"v({pin.lower()}{vector})" for vector in (0, 1) for pin in outputs]
    lines += [".control", "set numdgt=8", "op", f"print {' '.join(probes)}", ".endc", ".end"]
    output = run_ngspice("\n".join(lines) + "\n")
    report = []
    for vector in (0, 1):
        for pin in outputs:
            name = f"v({pin.lower()}{vector})"
            found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
            assert len(found) == 1, (name, output[-1500:])
            value = float(found[0])
            want = EXPECTED[cell][vector][pin]
            rails = (0.0, VDD) if want is None else (want * VDD,)
            assert min(abs(value - rail) for rail in rails) < RAIL, (full, name, value, want)
            report.append(f"{pin}{vector}={value:.4f}")
    print(f"{full}: inputs {' '.join(inputs) or 'none'} low then high: {' '.join(report)}")


# m=4 against four m=1 devices
N_SAMPLES = 200
DECK_SIZE = 200  # instances per deck: ngspice's set-up time grew faster than linear past 400
CONFIDENCE = 0.999


def mos_deck(include, seed, instances):
    library = case_library("multiplier.cdl", "cdl")
    lines = [f"* multiplier, seed {seed}", f'.include "{include}"', netlist.cell_subckt(library, "mos_m4").strip(),
             netlist.cell_subckt(library, "mos_m1").strip(), f"{OPTIONS} seed={seed}", "VG g 0 1.8"]
    for name, device in instances:
        lines.append(f"V{name} d{name} 0 1.8")
        lines.append(f"X{name} d{name} g 0 0 {device}")
    lines += [".control", "set numdgt=12", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_currents(output, names):
    currents = {}
    for match in re.finditer(r"^v(\S+)#branch\s*=\s*(\S+)", output, re.M):
        currents[match.group(1)] = -float(match.group(2))
    missing = [name for name in names if name.lower() not in currents]
    assert not missing, f"no current for {missing[:5]}"
    return [currents[name.lower()] for name in names]


def m4_as_m_only():
    # the m=4 device as it would be with m alone: ngspice's multiplier, no mult for the mismatch
    line = netlist.cell_subckt(case_library("multiplier.cdl", "cdl"), "mos_m4").splitlines()[1]
    assert " m=4 mult=4 " in line
    return " ".join(line.replace(" mult=4 ", " mult=1 ").split()[5:])


@pytest.mark.slow
def test_multiplier_nominal_current(include_dir):
    library = case_library("multiplier.cdl", "cdl")
    only_mult = netlist.cell_subckt(library, "mos_m4").splitlines()[1].replace(" m=4 ", " ").split()[5:]
    deck = mos_deck(include_dir / "tt.spice", 1, [("a", "helvtest__mos_m4"), ("b", "helvtest__mos_m1"),
                                                 ("c", " ".join(only_mult))])
    four, one, mult_only = drain_currents(run_ngspice(deck), ["a", "b", "c"])
    print(f"m=4: {four * 1e6:.3f} uA, m=1: {one * 1e6:.3f} uA, mult=4 without m: {mult_only * 1e6:.3f} uA")
    assert abs(four - 4 * one) < 1e-6 * four
    # mult alone does not scale the current in models_fet.spice: the reason the conversion also sets m
    assert abs(mult_only - one) < 1e-6 * one


@pytest.mark.slow
def test_multiplier_sigma(include_dir):
    include = include_dir / "tt_mm.spice"
    decks = {"m4": [], "m1": [], "m_only": []}
    decks["m4"].append([(f"a{i}", "helvtest__mos_m4") for i in range(N_SAMPLES)])
    singles = [(f"b{i}_{k}", "helvtest__mos_m1") for i in range(N_SAMPLES) for k in range(4)]
    decks["m1"] += [singles[start:start + DECK_SIZE] for start in range(0, len(singles), DECK_SIZE)]
    decks["m_only"].append([(f"c{i}", m4_as_m_only()) for i in range(N_SAMPLES)])
    jobs = []
    seed = 100
    for kind, groups in decks.items():
        for instances in groups:
            seed += 1
            jobs.append((kind, instances, mos_deck(include, seed, instances)))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        outputs = list(pool.map(run_ngspice, [deck for _, _, deck in jobs]))
    currents = {kind: [] for kind in decks}
    for (kind, instances, _), output in zip(jobs, outputs):
        currents[kind] += drain_currents(output, [name for name, _ in instances])

    # each instance draws its own mismatch: no two currents alike
    for kind, values in currents.items():
        assert len(set(values)) == len(values), kind
    m4 = currents["m4"]
    four_m1 = [sum(currents["m1"][4 * i:4 * i + 4]) for i in range(N_SAMPLES)]
    m_only = currents["m_only"]

    # For normal samples s1^2/s2^2 follows F(n-1, n-1); the sigma ratio of two samples from one
    # distribution lies in this two-sided interval with probability CONFIDENCE.
    low, high = (stats.f.ppf(q, N_SAMPLES - 1, N_SAMPLES - 1) ** 0.5 for q in ((1 - CONFIDENCE) / 2, (1 + CONFIDENCE) / 2))
    assert high < 2 and low > 0.5  # a factor of 2 either way lies outside
    sigma = {name: statistics.stdev(values) for name, values in (("m4", m4), ("4 x m1", four_m1), ("m only", m_only))}
    mean = {name: statistics.mean(values) for name, values in (("m4", m4), ("4 x m1", four_m1), ("m only", m_only))}
    for name in sigma:
        print(f"{name:7s} mean {mean[name] * 1e6:9.3f} uA  sigma {sigma[name] * 1e6:7.3f} uA "
              f"({100 * sigma[name] / mean[name]:.3f} %)")
    ratio = sigma["m4"] / sigma["4 x m1"]
    wrong = sigma["m only"] / sigma["4 x m1"]
    print(f"sigma ratio m4 / 4 x m1 = {ratio:.4f}, m only / 4 x m1 = {wrong:.4f}, "
          f"bound [{low:.4f}, {high:.4f}] at {CONFIDENCE} for n={N_SAMPLES}")
    assert low <= ratio <= high
    assert not low <= wrong <= high
    # the means agree within the same confidence (z for the two-sided level, standard error of the difference)
    z = stats.norm.ppf((1 + CONFIDENCE) / 2)
    error = (sigma["m4"] ** 2 / N_SAMPLES + sigma["4 x m1"] ** 2 / N_SAMPLES) ** 0.5
    assert abs(mean["m4"] - mean["4 x m1"]) < z * error


# Netlists as the netlist step keeps them

EXTRACTED = (CASES / "extracted.spice").read_text()
GOOD = "helvtest__good_1"
GARBLED_EXTRACTED = [
    ("Cw0 A Y 4.1e-16", "Cw0 A Y", "a capacitor line is NAME NODE NODE VALUE"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y 4.1e-16 0", "a capacitor line is NAME NODE NODE VALUE"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y c=4.1e-16", "a capacitor line is NAME NODE NODE VALUE"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y 4.1e-16x", "value=4.1e-16x is not a number"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y 4.1ef", "value=4.1ef is not a number"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y 0", "capacitance 0 must be positive"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y -4.1e-16", "capacitance -4.1e-16 must be positive"),
    ("Cw0 A Y 4.1e-16", "Cw0 A Y 1e999", "value=1e999 is not finite"),
    ("Cw1 Y VGND 2.5f", "Cw0 Y VGND 2.5f", "two elements named Cw0"),
    ("ad=0.27 pd=2.54 as=0.27 ps=2.54", "ad=0.27 pd=2.54", "all four or none"),
    ("ad=0.27 pd=2.54", "ad=0.27 pd=x2.54", "pd=x2.54 is not a number"),
    ("ad=0.27 pd=2.54", "ad=-0.27 pd=2.54", "ad=-0.27 must be positive"),
    ("w=1 l=0.15", "w=1 l=0.15 nf=2", "unsupported parameter 'nf'"),
    ("w=1 l=0.15", "w=0 l=0.15", "w=0 must be positive"),
    ("w=1 l=0.15", "w=1 l=0.15 m=2 mult=3", "m and mult differ"),
    ("X1 VGND A Y VNB", "X1 VGND A Y", "needs 4 nodes, found 3"),
    ("X1 VGND A Y VNB", "R1 VGND A Y VNB", "unsupported line"),
    (".ends helvtest__good_1", ".ends helvtest__good_1\nX9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15",
     "line outside its subckt"),
    (".ends helvtest__good_1", "", "unterminated subckt"),
]


def test_extracted_netlist_is_read():
    subckt = netlist.parse_cell(EXTRACTED, GOOD, "extracted.spice")
    print(subckt.text("read back"))
    assert subckt.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [device.name for device in subckt.devices] == ["X0", "X1"]
    assert subckt.devices[1].get("as") == "0.169" and subckt.devices[1].get("ad") == "0"
    assert [capacitor.line() for capacitor in subckt.capacitors] == ["Cw0 A Y 4.1e-16", "Cw1 Y VGND 2.5f"]
    assert netlist.parse_cell(subckt.text("again"), GOOD, "written") == subckt


@pytest.mark.parametrize("old, new, message", GARBLED_EXTRACTED)
def test_garbled_extracted_netlist_fails(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(netlist.NetlistError) as error:
        netlist.parse_cell(EXTRACTED.replace(old, new, 1), GOOD, "garbled.spice")
    print(error.value)
    assert message in str(error.value)


def test_missing_extracted_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist .*absent.spice; run the netlist step") as error:
        netlist.read_cell(tmp_path / "absent.spice", GOOD)
    print(error.value)


@pytest.mark.parametrize("text, value", [("650000u", 0.65), ("0.65", 0.65), ("2.5f", 2.5e-15), ("1Meg", 1e6),
                                         ("1m", 1e-3), ("4.1e-16", 4.1e-16), (".5", 0.5)])
def test_spice_value(text, value):
    # Set abs=0 on every approx of a value in farads or square metres: pytest's default absolute
    # tolerance of 1e-12 would pass any femto- or atto-scale value, even zero.
    assert netlist.spice_value("cell", "line", "w", text) == pytest.approx(value, rel=1e-12, abs=0)


# factors written out here, not read from netlist.SCALES, so that a wrong entry there shows
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def test_every_scale_suffix_is_checked():
    print(f"SCALES {sorted(netlist.SCALES)}")
    assert sorted(netlist.SCALES) == sorted(SUFFIXES)


@pytest.mark.parametrize("suffix", sorted(SUFFIXES))
def test_scale_suffix_in_any_case(suffix):
    for written in sorted({suffix, suffix.upper(), suffix.capitalize()}):
        value = netlist.spice_value("cell", "line", "ad", f"1.5{written}")
        print(f"1.5{written} -> {value:g}")
        assert value == pytest.approx(1.5 * SUFFIXES[suffix], rel=1e-12, abs=0)


def step_file(*lines):
    # good_1 as the netlist step would keep it, holding these lines
    text = "\n".join([f".subckt {GOOD} A VGND VNB VPB VPWR Y", *lines, f".ends {GOOD}"]) + "\n"
    return netlist.parse_cell(text, GOOD, "hand.spice")


@pytest.mark.parametrize("second", ["ad=0.171p as=0.35p pd=2.18u ps=2.6u",
                                    "ad=171000a as=350000a pd=2180n ps=2600000p"], ids=["p", "a"])
def test_merged_areas_with_scale_suffixes(second):
    # the means of both fingers: ad 0.17p, as 0.3p, pd 2u, ps 2.4u
    nfet = netlist.PRIMITIVE_PREFIX + "nfet_01v8"
    subckt = step_file(f"X1 Y A VGND VNB {nfet} w=0.65 l=0.15 ad=0.169p as=0.25p pd=1.82u ps=2.2u",
                       f"X2 Y A VGND VNB {nfet} w=0.65 l=0.15 {second}")
    (device,) = netlist.merge_fingers(subckt).devices
    print(f"merged: {device.line()}")
    expected = {"ad": 0.17e-12, "as": 0.3e-12, "pd": 2e-6, "ps": 2.4e-6}
    for key, value in expected.items():
        merged = netlist.spice_value(device.name, device.line(), key, device.get(key))
        assert merged == pytest.approx(value, rel=1e-9, abs=0), (key, merged, value)
    assert device.get("m") == "2" and device.get("mult") == "2"


def test_capacitor_with_a_scale_suffix():
    assert "Cw0 A Y 4.1e-16" in EXTRACTED
    subckt = netlist.parse_cell(EXTRACTED.replace("Cw0 A Y 4.1e-16", "Cw0 A Y 0.41p", 1), GOOD, "extracted.spice")
    capacitor = subckt.capacitors[0]
    value = netlist.spice_value(capacitor.name, capacitor.line(), "value", capacitor.value)
    print(f"{capacitor.line()}: {value:g} F")
    assert capacitor.line() == "Cw0 A Y 0.41p"
    assert value == pytest.approx(4.1e-13, rel=1e-12, abs=0)


@pytest.mark.parametrize("inserted", ["* wiring of Y", "", "* wiring of Y\n\n*"], ids=["comment", "blank", "both"])
def test_comment_and_blank_lines_inside_the_subckt(inserted):
    # the lines go between the devices, between the capacitors and before .ends
    text = EXTRACTED
    for anchor in ("X1 VGND", "Cw1 Y", ".ends "):
        assert text.count(anchor) == 1, anchor
        text = text.replace(anchor, f"{inserted}\n{anchor}", 1)
    plain = netlist.parse_cell(EXTRACTED, GOOD, "extracted.spice")
    spliced = netlist.parse_cell(text, GOOD, "spliced.spice")
    print(f"{text.count(chr(10)) - EXTRACTED.count(chr(10))} lines inserted: "
          f"{len(spliced.devices)} devices, {len(spliced.capacitors)} capacitors")
    assert text != EXTRACTED
    assert spliced == plain
    assert [device.name for device in spliced.devices] == ["X0", "X1"]


def test_kit_spice_reads_as_a_netlist_step_file():
    # hd's SPICE gives sizes with a scale suffix, which the nominal form keeps as written
    hd = kit.library("hd")
    subckt = netlist.parse_cell(netlist.cell_subckt(hd, "inv_8"), hd.cell("inv_8"), hd.netlist)
    merged = netlist.merge_fingers(subckt)
    print(merged.text("merged"))
    assert len(subckt.devices) == 16 and len(merged.devices) == 2
    assert {(device.get("w"), device.get("m")) for device in merged.devices} == {("1e+06u", "8"), ("650000u", "8")}
