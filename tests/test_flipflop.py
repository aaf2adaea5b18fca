# Flip-flop decks against ngspice

import dataclasses
import time

import pytest

from helvchar import models
from helvchar.characterise import cell, constraint, spice
from helvchar.characterise import combinational as comb
from helvchar.characterise import sequential as seq
from helvchar.corner import make_corner
from helvchar.kit import library

from kitcut import write_cut_views
from netlists import extracted_cell

pytestmark = pytest.mark.slow

NS = 1e-9
PS = 1e-12
FF = 1e-15
CORNER = make_corner("tt", 1.8, 25.0)
CELL = "dfxtp_1"
SLEW = 0.5 * NS
LOAD = 9.0 * FF
DATA_SLEW = 0.01 * NS
# settling time after a clock edge, a little above hd dfxtp_1's clock-to-Q plus transition at 1.8 V
SETTLE = 0.5 * NS


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("flipflop")


@pytest.fixture(scope="module")
def setup(work):
    header, view = write_cut_views("hd", CELL, work)
    include = models.write_include("tt", False, work / "models")
    name = library("hd").cell(CELL)
    source = extracted_cell("hd", CELL, work / "netlist")
    bench = cell.bench_for("hd", name, CORNER, header, view, include, work / "run", source)
    return bench, view, seq.storage_of(view)


def clock_arc(storage):
    (arc,) = [arc for arc in seq.delay_arcs(storage, "Q") if arc.timing_type == "rising_edge"]
    return arc


# Start-up

def test_both_power_up_states_give_the_same_clock_to_q(setup, work):
    bench, _, storage = setup
    arc = clock_arc(storage)
    half = 2 * SETTLE + 1.2 * bench.thresholds.ramp(SLEW, "rise")
    found = {}
    for level in (0.0, CORNER.vdd):
        runner = seq.SequentialRunner(bench, work / f"start_{level:g}", storage, DATA_SLEW)
        runner.initial = [("Q", level)]
        (found[level],) = runner.simulate(arc, arc.states[0], [(SLEW, LOAD)], [(half, SETTLE / 100)],
                                          "start").values()
        print(f"power-up Q {level:g} V: Q at t=0 {found[level]['start']:.4g} V, "
              f"rise {found[level]['delay_rise'] / PS:.3f} ps, fall {found[level]['delay_fall'] / PS:.3f} ps")

    # the two runs did start from opposite stored values
    assert found[0.0]["start"] < 0.1 * CORNER.vdd and found[CORNER.vdd]["start"] > 0.9 * CORNER.vdd
    for edge in ("rise", "fall"):
        low, high = found[0.0][f"delay_{edge}"], found[CORNER.vdd][f"delay_{edge}"]
        assert abs(low - high) <= 0.01 * min(low, high)


def test_data_read_inverted_fails_the_delay_deck(setup, work):
    bench, _, storage = setup
    wrong = dataclasses.replace(storage, data_inverted=True)
    arc = clock_arc(wrong)
    runner = seq.SequentialRunner(bench, work / "inverted", wrong, DATA_SLEW)
    half = 2 * SETTLE + 1.2 * bench.thresholds.ramp(SLEW, "rise")
    # Q never makes the edges the deck waits for, so a measure fails or the state check before an edge does
    with pytest.raises((comb.CharacteriseError, spice.SimulationError)) as error:
        runner.simulate(arc, arc.states[0], [(SLEW, LOAD)], [(half, SETTLE / 100)], "inverted")
    print(f"data read inverted: {error.value}")


# Bisection against a sweep of the offset

SWEEP = """* sweep of the data-to-clock offset: {{ cell }} {{ check }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
{% for port, level in supplies %}
V{{ port }} {{ port }} 0 {{ level }}
{% endfor %}
Vclk CLK 0 pwl({{ clock }})
Vd D 0 pwl(0 0 1 0)
Xdut {{ ports }} {{ cell }}
Cq Q 0 {{ load }}
.control
{% for number, data in offsets %}
alter @Vd[pwl] = [ {{ data }} ]
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran d{{ number }} trig v(CLK) val={{ half_vdd }} rise=2 targ v(Q) val={{ half_vdd }} {{ edge }}=1 td={{ edge_at }}
meas tran q{{ number }} find v(Q) at={{ end }}
echo "HVC s{{ number }}:delay $&d{{ number }}"
echo "HVC s{{ number }}:final $&q{{ number }}"
destroy all
{% endfor %}
quit
.endc
.end
"""


def sweep(bench, kind, limit, resolution, work):
    """Offsets one bisection step apart around the limit, each run as a plain transient with its own .meas."""
    import jinja2

    vdd = CORNER.vdd
    ramp = bench.thresholds.ramp(SLEW, "rise")
    # a first clock pulse writes the stored value, the second edge is measured
    first, second = 0.1 * NS, 0.1 * NS + 4 * SETTLE + 2 * ramp
    clock = (f"0 0 {first:.9e} 0 {first + ramp:.9e} {vdd} {first + ramp + SETTLE:.9e} {vdd} "
             f"{first + 2 * ramp + SETTLE:.9e} 0 {second:.9e} 0 {second + ramp:.9e} {vdd}")
    crossing = second + ramp / 2
    stop = crossing + (1 - 0.5) * ramp + 3 * SETTLE
    offsets = []
    grid = [limit + k * resolution for k in range(-6, 7)] + [2 * SETTLE]
    for number, offset in enumerate(grid):
        if kind == "setup":
            # data rises offset before the measured edge, after holding 0 through the first one
            start = crossing - offset - ramp / 2
            data = f"0 0 {start:.9e} 0 {start + ramp:.9e} {vdd}"
        else:
            # data starts high, falls before the measured edge and rises again offset after it
            fall_at = first + ramp + SETTLE
            start = crossing + offset - ramp / 2
            data = (f"0 {vdd} {fall_at:.9e} {vdd} {fall_at + DATA_SLEW / 0.6:.9e} 0 {start:.9e} 0 "
                    f"{start + ramp:.9e} {vdd}")
        offsets.append((number, data))
    text = jinja2.Template(SWEEP, trim_blocks=True, lstrip_blocks=True).render(
        cell=bench.cell, check=kind, models=bench.models, netlist=bench.netlist, temp=bench.temp,
        supplies=sorted(bench.supplies.items()), clock=clock, ports=" ".join(bench.ports), load=f"{LOAD:.6e}",
        offsets=offsets, step=f"{SETTLE / constraint.STEP_DIVISOR:.4e}", stop=f"{stop:.9e}",
        half_vdd=vdd / 2, edge="rise" if kind == "setup" else "fall", edge_at=f"{second:.9e}",
        end=f"{stop - SETTLE / constraint.STEP_DIVISOR:.9e}")
    output = spice.run(text, work / f"sweep_{kind}", "sweep")
    values = spice.parse(output, [f"s{number}:{name}" for number, _ in offsets for name in ("delay", "final")])
    reference = values[f"s{len(grid) - 1}:delay"]
    passed = []
    for number, offset in enumerate(grid[:-1]):
        delay, final = values[f"s{number}:delay"], values[f"s{number}:final"]
        settled = final > 0.9 * vdd if kind == "setup" else final < 0.1 * vdd
        ok = delay <= 1.1 * reference and settled
        print(f"{kind} offset {offset / PS:9.3f} ps: clock-to-Q {delay / PS:8.3f} ps "
              f"({delay / reference - 1:+.2%}), Q ends at {final:.3f} V: {'pass' if ok else 'fail'}")
        passed.append(ok)
    # the smallest offset from which every larger one passes
    first_pass = next(index for index in range(len(passed)) if all(passed[index:]))
    return grid[first_pass], reference


@pytest.mark.parametrize("kind, timing_type", [("setup", "setup_rising"), ("hold", "hold_rising")])
def test_bisection_agrees_with_a_sweep_within_one_step(setup, work, kind, timing_type):
    bench, _, storage = setup
    check = constraint.Check(timing_type, "D", "CLK", "rise_constraint", [SLEW], [SLEW])
    started = time.perf_counter()
    (row,), resolution, _ = constraint.run_check(bench, check, storage, "Q", LOAD, DATA_SLEW,
                                              lambda pin, slew: SETTLE, work / kind, kind)
    limit = row[0]
    print(f"{kind}: bisection {limit / PS:.3f} ps, step {resolution / PS:.3f} ps "
          f"({time.perf_counter() - started:.1f} s)")
    swept, reference = sweep(bench, kind, limit, resolution, work)
    print(f"{kind}: sweep {swept / PS:.3f} ps, reference clock-to-Q {reference / PS:.3f} ps")
    assert abs(swept - limit) <= resolution * 1.001
