# Mismatch form of hdll inv_8: one instance a finger

import re
import time

import pytest

from helvchar import kit, netlist

import plainspice
from test_netlist import include_dir  # noqa: F401 (a fixture)

CELL = "inv_8"
FINGERS = 8
NFET = netlist.PRIMITIVE_PREFIX + "nfet_01v8"
PFET = netlist.PRIMITIVE_PREFIX + "pfet_01v8_hvt"
OPTIONS = ".option num_threads=1"
SEEDS = (1, 2)
GATE = 0.45  # near the nfet threshold, where a threshold shift moves the current most
VDD = 1.8
DISTINCT = 1e-6  # relative step that counts as a different value


@pytest.fixture(scope="module")
def source(tmp_path_factory):
    library = kit.library("hdll")
    path = tmp_path_factory.mktemp("cdl") / f"{CELL}.spice"
    path.write_text(netlist.cell_subckt(library, CELL))
    return library.cell(CELL), path


def pull_downs(subckt):
    return [device for device in subckt.devices if device.model == NFET and device.nodes[2] == "VGND"]


def pull_ups(subckt):
    return [device for device in subckt.devices if device.model == PFET and device.nodes[2] == "VPWR"]


def run_form(source, folder, mismatch):
    full, path = source
    written = netlist.write_run_netlist(path, full, folder / f"{CELL}.{'mm' if mismatch else 'nom'}.spice",
                                        mismatch=mismatch)
    return netlist.parse_cell(written.read_text(), full, written), written


def test_cdl_inv_8_splits_into_fingers(source, tmp_path):
    full, path = source
    assert " m=8 mult=8 " in path.read_text()

    # check the mismatch form
    split, _ = run_form(source, tmp_path, mismatch=True)
    downs, ups = pull_downs(split), pull_ups(split)
    print(f"{full} mismatch form: {len(downs)} pull-down, {len(ups)} pull-up instances")
    assert len(downs) == FINGERS and len(ups) == FINGERS
    assert len(split.devices) == 2 * FINGERS
    for device in split.devices:
        assert netlist.fingers(device) == 1, device.line()
        assert device.get("m") is None and device.get("mult") is None, device.line()

    # check the nominal form
    merged, _ = run_form(source, tmp_path, mismatch=False)
    downs, ups = pull_downs(merged), pull_ups(merged)
    print(f"{full} nominal form: {len(downs)} pull-down, {len(ups)} pull-up instance, "
          f"m={downs[0].get('m')} mult={downs[0].get('mult')}")
    assert len(downs) == 1 and len(ups) == 1 and len(merged.devices) == 2
    for device in merged.devices:
        assert device.get("m") == str(FINGERS) and device.get("mult") == str(FINGERS), device.line()


def drain_current_deck(include, subckt_text, full, names, seed):
    # Y is held at VDD, so the pfets see no drain-source voltage and only the nfets conduct
    lines = [f"* {full} finger currents, seed {seed}", f'.include "{include}"', subckt_text.strip(),
             f"{OPTIONS} seed={seed}", f"VDD vdd 0 {VDD}", f"VA a 0 {GATE}", f"VY y 0 {VDD}",
             f"X1 a 0 0 vdd vdd y {full}"]
    probes = " ".join(f"@m.x1.{name.lower()}.m{NFET}[id]" for name in names)
    lines += [".control", "set numdgt=12", "op", f"print {probes}", "print vy#branch", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def finger_currents(output, names):
    currents = []
    for name in names:
        vector = f"@m.x1.{name.lower()}.m{NFET}[id]"
        found = re.findall(rf"^{re.escape(vector)}\s*=\s*(\S+)", output, re.M | re.I)
        assert len(found) == 1, (vector, output[-1500:])
        currents.append(float(found[0]))
    total = re.findall(r"^vy#branch\s*=\s*(\S+)", output, re.M | re.I)
    assert len(total) == 1, output[-1500:]
    return currents, -float(total[0])


def all_distinct(values):
    ordered = sorted(values)
    return all(high - low > DISTINCT * abs(high) for low, high in zip(ordered, ordered[1:]))


@pytest.mark.slow
def test_seeds_draw_each_finger_apart(source, include_dir, tmp_path):
    full, _ = source
    split, written = run_form(source, tmp_path, mismatch=True)
    names = [device.name for device in pull_downs(split)]
    assert len(names) == FINGERS
    runs = [(f"tt_mm seed {seed}", include_dir / "tt_mm.spice", seed) for seed in SEEDS]
    runs.append(("tt seed 1", include_dir / "tt.spice", 1))

    # run each deck
    currents = {}
    for label, include, seed in runs:
        start = time.monotonic()
        deck = drain_current_deck(include, written.read_text(), full, names, seed)
        output = plainspice.run(tmp_path / label.replace(" ", "_"), deck)
        fingers, total = finger_currents(output, names)
        print(f"{label} ({time.monotonic() - start:.1f} s), A={GATE} V, Y={VDD} V, drain current (nA):")
        print("  " + " ".join(f"{name}={value * 1e9:.4f}" for name, value in zip(names, fingers)))
        print(f"  sum {sum(fingers) * 1e9:.4f}, through VY {total * 1e9:.4f}")
        assert all(value > 0 for value in fingers), label
        # [id] leaves out each drain's junction leakage and impact-ionisation current to the body,
        # which VY also supplies (about 0.1 % at this bias), so the sum is held to 1 %
        assert abs(sum(fingers) - total) < 1e-2 * total, label
        currents[label] = fingers

    # compare fingers and seeds
    first, second = (currents[f"tt_mm seed {seed}"] for seed in SEEDS)
    assert all_distinct(first) and all_distinct(second)
    for name, one, two in zip(names, first, second):
        assert abs(one - two) > DISTINCT * max(abs(one), abs(two)), name
    nominal = currents["tt seed 1"]
    assert max(nominal) - min(nominal) <= DISTINCT * max(nominal)
    spread = [100 * (max(values) - min(values)) / min(values) for values in (first, second)]
    print(f"spread across fingers: seed {SEEDS[0]} {spread[0]:.1f} %, seed {SEEDS[1]} {spread[1]:.1f} %, "
          f"nominal {100 * (max(nominal) - min(nominal)) / min(nominal):.2g} %")


def test_split_refuses_unequal_m_and_mult():
    line = f"XMIN1 Y A VGND VNB {NFET} w=0.65 l=0.15 m=2 mult=3"
    words = line.split()
    device = netlist.Device(words[0], tuple(words[1:5]), words[5],
                            tuple(tuple(word.split("=")) for word in words[6:]))
    subckt = netlist.Subckt("garbled", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), (device,))
    with pytest.raises(netlist.NetlistError, match="m and mult differ") as error:
        netlist.split_fingers(subckt)
    print(f"split_fingers: {error.value}")

    # check the parser refuses the same line
    text = f".subckt garbled A VGND VNB VPB VPWR Y\n{line}\n.ends garbled\n"
    with pytest.raises(netlist.NetlistError, match="m and mult differ") as error:
        netlist.parse_cell(text, "garbled", "garbled.spice")
    print(f"parse_cell: {error.value}")
