# Model include: section lines, failures, and the same figures as the kit's full .lib section (F11, X1)

import re
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from helvchar import kit, models, netlist

import plainspice

SEED = 7


def run_ngspice(deck: str) -> str:
    # one ngspice run in a folder of its own
    with tempfile.TemporaryDirectory(prefix="helvchar-ngspice-") as folder:
        return plainspice.run(folder, deck)


def measured(output: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
    if len(found) != 1:
        pytest.fail(f"{name}: expected one result, found {found}")
    try:
        return float(found[0])
    except ValueError:
        pytest.fail(f"{name}: not a number: {found[0]}")


# ngspice-45 here is built with OpenMP and starts 2 threads unless num_threads is set;
# OMP_NUM_THREADS=1 alone left it at 2 threads, .option num_threads=1 brought it to 1.
OPTIONS = f".option num_threads=1 seed={SEED}"


def delay_deck(model_line: str) -> str:
    hd = kit.library("hd")
    cells = netlist.cell_subckt(hd, "inv_1") + netlist.cell_subckt(hd, "dfxtp_1") + netlist.cell_subckt(hd, "conb_1")
    return f"""* inverter and flip-flop delay, tie cell current
{model_line}
{cells}
{OPTIONS}
VDD vdd 0 1.8
VIN a 0 PWL(0 0 100p 0 150p 1.8)
X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
C1 y 0 5f
VCK ck 0 PULSE(0 1.8 200p 50p 50p 450p 1n)
VD d 0 PWL(0 0 600p 0 650p 1.8)
X2 ck d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
C2 q 0 5f
X3 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
VHI hi 0 1.0
.tran 1p 2n
.meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran tcq trig v(ck) val=0.9 rise=2 targ v(q) val=0.9 rise=1
.meas tran ihi find i(VHI) at=1n
.end
"""


def test_section_name():
    assert models.section_name("tt", False) == "tt"
    assert models.section_name("ss", True) == "ss_mm"
    with pytest.raises(models.ModelError, match="nokit"):
        models.section_name("nokit", False)


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_include_lines(process, tmp_path):
    for mismatch in (False, True):
        path = models.write_include(process, mismatch, tmp_path)
        assert path == tmp_path / f"{models.section_name(process, mismatch)}.spice"
        lines = path.read_text().splitlines()
        assert f".param MC_MM_SWITCH={int(mismatch)}" in lines
        assert ".param mismatch_factor=1" in lines
        names = []
        for line in lines:
            if line.startswith(".include"):
                target = Path(line.split(None, 1)[1].strip('"'))
                assert target.is_absolute() and target.is_file(), line
                names.append(target.name)
        assert names == [f"parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                         "models_global.spice", "models_fet.spice", "models_resistors.spice",
                         f"sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice",
                         "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice",
                         f"sky130_fd_pr__special_pfet_01v8_hvt__{process}.pm3.spice",
                         "sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice"]
        print(f"{path.name}: {len(lines)} lines")


@pytest.mark.slow
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_include_loads(process, tmp_path):
    # every include loads in ngspice and drives the hd inverter and flip-flop to the rails
    hd = kit.library("hd")
    for mismatch in (False, True):
        include = models.write_include(process, mismatch, tmp_path)
        deck = f"""* {include.name} loads
.include "{include}"
{netlist.cell_subckt(hd, "inv_1")}{netlist.cell_subckt(hd, "dfxtp_1")}{OPTIONS}
VDD vdd 0 1.8
X1 0 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
X2 0 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
.control
op
print v(y) v(q)
.endc
.end
"""
        start = time.perf_counter()
        output = run_ngspice(deck)
        seconds = time.perf_counter() - start
        y, q = measured(output, "v(y)"), measured(output, "v(q)")
        print(f"{include.name}: {seconds:.2f} s, v(y)={y:.4f} v(q)={q:.4f}")
        assert abs(y - 1.8) < 1e-3
        assert min(abs(q), abs(q - 1.8)) < 1e-3


@pytest.mark.slow
def test_include_matches_full_section(tmp_path):
    lib_file = kit.models_dir() / "sky130.lib.spice"
    runs = {}
    for mismatch in (False, True):
        section = models.section_name("tt", mismatch)
        include = models.write_include("tt", mismatch, tmp_path)
        runs[("include", section)] = delay_deck(f'.include "{include}"')
        runs[("full", section)] = delay_deck(f'.lib "{lib_file}" {section}')

    def timed(deck):
        start = time.perf_counter()
        output = run_ngspice(deck)
        return output, time.perf_counter() - start

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {key: pool.submit(timed, deck) for key, deck in runs.items()}
        results = {key: future.result() for key, future in futures.items()}

    delays = {}
    for (source, section), (output, seconds) in results.items():
        delays[source, section] = {name: measured(output, name) for name in ("tphl", "tcq", "ihi")}
        print(f"{source:7s} {section:5s} {seconds:5.2f} s  "
              + "  ".join(f"{name}={value * 1e12:.4f} ps" for name, value in delays[source, section].items()
                          if name != "ihi")
              + f"  ihi={delays[source, section]['ihi'] * 1e6:.4f} uA")
    for section in ("tt", "tt_mm"):
        for name in ("tphl", "tcq", "ihi"):
            small, full = delays["include", section][name], delays["full", section][name]
            assert abs(small - full) <= 1e-3 * abs(full), (section, name, small, full)
    # the mismatch run must move each figure by more than the 0.1 % agreement, so that an include
    # that lost the mismatch (giving the nominal delay) would fail the check above
    for name in ("tphl", "tcq", "ihi"):
        nominal, mismatch = delays["full", "tt"][name], delays["full", "tt_mm"][name]
        print(f"{name}: mismatch run moves it by {100 * (mismatch - nominal) / nominal:+.2f} %")
        assert abs(mismatch - nominal) > 1e-3 * nominal, (name, nominal, mismatch)


def test_unknown_process_fails(tmp_path):
    with pytest.raises(models.ModelError, match="nokit"):
        models.write_include("nokit", False, tmp_path)
    assert not list(tmp_path.iterdir())


def fake_kit(tmp_path, drop=(), lib_text=None):
    # a PDK_ROOT of symbolic links to the real kit, less the files in drop
    real = kit.models_dir()
    combined = tmp_path / "sky130A/libs.tech/combined"
    (combined / "continuous").mkdir(parents=True)
    (tmp_path / "sky130A/libs.ref").symlink_to(real.parent.parent / "libs.ref")
    (combined / "corners").symlink_to(real / "corners")
    for path in (real / "continuous").iterdir():
        if path.name not in drop:
            (combined / "continuous" / path.name).symlink_to(path)
    if lib_text is None:
        lib_text = (real / "sky130.lib.spice").read_text()
    (combined / "sky130.lib.spice").write_text(lib_text)
    return tmp_path


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", drop=("models_resistors.spice",))))
    with pytest.raises(models.ModelError, match="models_resistors.spice not found"):
        models.write_include("tt", False, tmp_path / "out")


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(models.ModelError, match="not found"):
        models.write_include("tt", False, tmp_path / "out")


def test_missing_section_fails(tmp_path, monkeypatch):
    text = (kit.models_dir() / "sky130.lib.spice").read_text()
    cut = re.sub(r"^\.lib tt_mm\n.*?^\.endl tt_mm\n", "", text, flags=re.S | re.M)
    assert cut != text
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", lib_text=cut)))
    assert models.write_include("tt", False, tmp_path / "out").is_file()
    with pytest.raises(models.ModelError, match="no section tt_mm"):
        models.write_include("tt", True, tmp_path / "out")


def test_garbled_section_fails(tmp_path, monkeypatch):
    text = (kit.models_dir() / "sky130.lib.spice").read_text()
    for index, (old, new, message) in enumerate(((".endl tt\n", "\n", "no .endl"),
                              (".include continuous/models_fet.spice\n", "\n", r"includes no models_fet\\.spice"),
                              (".param mismatch_factor=1\n", ".parm mismatch_factor=1\n", "unexpected line"))):
        section = re.search(r"^\.lib tt\n.*?^\.endl tt\n", text, flags=re.S | re.M).group(0)
        broken = text.replace(section, section.replace(old, new, 1))
        assert broken != text
        root = fake_kit(tmp_path / f"kit{index}", lib_text=broken)
        monkeypatch.setenv("PDK_ROOT", str(root))
        with pytest.raises(models.ModelError, match=message):
            models.write_include("tt", False, tmp_path / "out")
        print(f"garbled section: {message}")
