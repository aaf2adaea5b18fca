# VDDmin bench and its ngspice session

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import cellview, netlist
from ..characterise import spice
from ..characterise.combinational import subckt_ports
from . import judge, stimulus

INVERTER = "inv_1"
FLOOR = 0.10
# window length in nominal FO4 delays at the supply tried, and its largest step as a share of a window
WINDOW_FO4 = 100
STEP_DIVISOR = 100
# input edge at the head of each driver chain, in FO4 delays
RAMP_FO4 = 2
# the end level of a window is read this share of a window before its end
END_SHARE = 0.005
OPTIONS = "method=gear chgtol=1e-18 abstol=1e-15"
SENTINEL = "HVC-DONE"
POWER = ("primary_power", "nwell", "backup_power")
GROUND = ("primary_ground", "pwell", "backup_ground")


class BenchError(RuntimeError):
    pass


# FO4 delay against supply

@dataclass
class Fo4:
    supplies: list
    delays: list
    library: str = ""
    section: str = ""
    temp: float = 25.0
    generated_by: str = ""

    def __post_init__(self):
        if len(self.supplies) < 2 or len(self.supplies) != len(self.delays):
            raise BenchError(f"FO4 table needs two or more supplies with one delay each, got "
                             f"{len(self.supplies)} and {len(self.delays)}")
        for value in (*self.supplies, *self.delays):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise BenchError(f"FO4 table holds a value that is not a positive number: {value!r}")
        if any(b <= a for a, b in zip(self.supplies, self.supplies[1:])):
            raise BenchError("FO4 table supplies must increase")

    def delay(self, supply):
        """The nominal FO4 delay at a supply, interpolated linearly in log time.

        Below the table's lowest supply, down to FLOOR, the line through its lowest two points is extended,
        which follows the exponential rise of a subthreshold delay.
        """
        if not FLOOR - 1e-9 <= supply <= self.supplies[-1] + 1e-9:
            raise BenchError(f"supply {supply:.4f} V lies outside the FO4 table "
                             f"({FLOOR:.3f} to {self.supplies[-1]:.3f} V)")
        if supply < self.supplies[0]:
            first, second = math.log(self.delays[0]), math.log(self.delays[1])
            slope = (second - first) / (self.supplies[1] - self.supplies[0])
            return math.exp(first + slope * (supply - self.supplies[0]))
        for index in range(len(self.supplies) - 1):
            low, high = self.supplies[index], self.supplies[index + 1]
            if supply <= high + 1e-12 or index == len(self.supplies) - 2:
                share = min(max((supply - low) / (high - low), 0.0), 1.0)
                first, second = math.log(self.delays[index]), math.log(self.delays[index + 1])
                return math.exp(first + share * (second - first))
        raise AssertionError("unreachable")

    def write(self, path):
        data = {"format": "helvchar-fo4/1", "library": self.library, "section": self.section, "temp": self.temp,
                "generated_by": self.generated_by, "supplies_v": self.supplies, "delays_s": self.delays}
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        cellview.write_text(path, json.dumps(data, indent=1) + "\n")

    @classmethod
    def read(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except FileNotFoundError:
            raise BenchError(f"{path}: no FO4 table; run helvchar fo4 first") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise BenchError(f"{path}: garbled FO4 table ({error})") from None
        if not isinstance(data, dict) or data.get("format") != "helvchar-fo4/1":
            raise BenchError(f"{path}: not a helvchar FO4 table")
        try:
            return cls(list(data["supplies_v"]), list(data["delays_s"]), data["library"], data["section"],
                       float(data["temp"]), str(data.get("generated_by", "")))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: garbled FO4 table ({error})") from None


# ngspice session in pipe mode

class Session:
    """One ngspice process that keeps a circuit, its models and its mismatch draws between commands."""

    def __init__(self, run_dir, name="session"):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.log = open(self.run_dir / f"{name}.out", "w")
        kit_text, self.settings = spice.kit_initialisation()
        spice._write_init(self.run_dir, spice.init_text(kit_text, self.settings))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.run_dir, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError:
            raise spice.SimulationError(f"{self.run_dir}: ngspice is not on PATH") from None
        try:
            startup = self.command([])
            spice.check_initialisation(startup, self.settings, self.run_dir / name)
        except Exception:
            self.close()
            raise

    def command(self, lines) -> str:
        """Send commands and return what ngspice printed up to the sentinel; any error line is fatal."""
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write(f"echo {SENTINEL}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimulationError(f"{self.run_dir / self.name}: ngspice has exited") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise spice.SimulationError(f"{self.run_dir / self.name}: ngspice ended before the sentinel "
                                            f"({spice._first_error(''.join(output))})")
            if line.strip() == SENTINEL:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        return text

    def values(self, lines, expected) -> dict:
        return spice.parse(_fallbacks_met(self.command(lines)), expected, deck=self.run_dir / self.name)

    def load(self, deck_text, name):
        path = self.run_dir / f"{name}.sp"
        path.write_text(deck_text)
        output = self.command([f"source {path.name}"])
        for line in output.splitlines():
            if spice._ERROR.search(line):
                raise spice.SimulationError(f"{path}: ngspice error: {line.strip()}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


_STEPPING = re.compile(r"^Note: (Starting )?(true gmin|source) stepping( completed)?\s*$", re.IGNORECASE)


def _fallbacks_met(output):
    """Drop each failed dynamic gmin stepping that a later stepping of the same operating point completed.

    ngspice then goes on to true gmin or source stepping, and a solution that one of them completes is as good
    as any other. A fallback that fails too leaves its own error line, and the strict parse stops on it.
    """
    lines = output.splitlines()
    kept = []
    for index, line in enumerate(lines):
        if line.strip() == "Warning: Dynamic gmin stepping failed":
            following = []
            for later in lines[index + 1:]:
                if not _STEPPING.match(later.strip()):
                    break
                following.append(later.strip().lower())
            if any(note.endswith("stepping completed") for note in following):
                continue
        kept.append(line)
    return "\n".join(kept) + "\n"


# bench deck

@dataclass
class Design:
    """The cell under test with its pattern, the inverter of its library, and the files a bench reads."""
    view: dict
    pattern: stimulus.Pattern
    cell_netlist: Path
    inverter_netlist: Path
    inverter_view: dict
    section: str
    models: Path
    temp: float
    transient: bool
    ports: list = field(default_factory=list)
    inverter_ports: list = field(default_factory=list)


def _port_nodes(view, ports, nodes, supply="hv_vdd"):
    kinds = {pin["name"]: pin["pg_type"] for pin in view["pg_pins"]}
    result = []
    for port in ports:
        if port in nodes:
            result.append(nodes[port])
        elif kinds.get(port) in POWER:
            result.append(supply)
        elif kinds.get(port) in GROUND:
            result.append("0")
        else:
            raise BenchError(f"{view['name']}: port {port} is neither a signal pin nor a supply of its view")
    return result


def design(views_dir, netlists_dir, library, cell, section, models, temp, transient=None, run_dir=None):
    """Read a cell's view and netlists and write the run netlists of one bench (mismatch form when section ends in _mm)."""
    views_dir, netlists_dir = Path(views_dir), Path(netlists_dir)
    full = f"sky130_fd_sc_{library}__{cell}"
    inverter = f"sky130_fd_sc_{library}__{INVERTER}"
    view = cellview.load_view(views_dir / f"{full}.json")
    inverter_view = cellview.load_view(views_dir / f"{inverter}.json")
    pattern = stimulus.pattern_for(view)
    dc = stimulus.dc_judged(view)
    if transient is None:
        transient = not dc
    if not transient and not dc:
        raise BenchError(f"{full}: DC judging refused, because " + " and ".join(stimulus.dc_refusal(view)))

    mismatch = section.endswith("_mm")
    run_dir = Path(run_dir) if run_dir else netlists_dir
    run_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in {full, inverter}:
        source = netlists_dir / f"{name}.spice"
        if not source.is_file():
            raise BenchError(f"{source}: no netlist for {name}")
        form = "mm" if mismatch and name == full else "nom"
        written[name] = netlist.write_run_netlist(source, name, run_dir / f"{name}.{form}.spice",
                                                  mismatch=form == "mm")
    result = Design(view, pattern, written[full], written[inverter], inverter_view, section, Path(models), temp,
                    transient)
    result.ports = subckt_ports(written[full].read_text(), full)
    result.inverter_ports = subckt_ports(written[inverter].read_text(), inverter)
    return result


def deck(design: Design, seed=None, vdd=0.9, options=OPTIONS):
    view = design.view
    full = view["name"]
    nodes = {pin: f"hv_i_{pin}" for pin in design.pattern.inputs}
    nodes |= {pin: f"hv_o_{pin}" for pin in design.pattern.outputs}
    dut_ports = _port_nodes(view, design.ports, nodes)

    inverter_view = design.inverter_view
    inverter_in = inverter_view["inputs"]
    inverter_out = [pin["name"] for pin in inverter_view["pins"] if pin["direction"] == "output"]
    if len(inverter_in) != 1 or len(inverter_out) != 1:
        raise BenchError(f"{inverter_view['name']} is not a one-input, one-output cell")

    def inverter_ports(node_in, node_out):
        return " ".join(_port_nodes(inverter_view, design.inverter_ports,
                                    {inverter_in[0]: node_in, inverter_out[0]: node_out}))

    netlists = [design.cell_netlist] if full == inverter_view["name"] else [design.cell_netlist,
                                                                              design.inverter_netlist]
    return spice.render("vddmin.sp.j2", cell=full, section=design.section, temp=f"{design.temp:g}", seed=seed,
                        models=design.models, netlists=netlists, options=options, dut_ports=dut_ports,
                        inverter=inverter_view["name"], inverter_ports=inverter_ports, vdd=f"{vdd:g}",
                        inputs=design.pattern.inputs, outputs=design.pattern.outputs, transient=design.transient)


# judging at one supply

@dataclass
class Outcome:
    supply: float
    passed: bool
    cause: str | None
    window: int | None
    output: str | None


def _number(value):
    return f"{value:.6e}"


def _window_range(end, low, high):
    """The least and greatest level of a window, its end level included.

    ngspice's min and max take the simulated points up to the window's end, while find interpolates the
    level at the end itself, which can lie past them on an edge that is still moving.
    """
    return min(low, end), max(high, end)


class Judge:
    """Runs the pattern at a supply in an open session and judges it; call it as the search's oracle."""

    def __init__(self, session: Session, design: Design, fo4: Fo4, step_divisor=STEP_DIVISOR):
        self.session = session
        self.design = design
        self.fo4 = fo4
        self.step_divisor = step_divisor
        self.outcomes = []
        self.runs = 0
        if not design.transient and not stimulus.dc_judged(design.view):
            raise BenchError(f"{design.view['name']}: DC judging refused, because "
                             + " and ".join(stimulus.dc_refusal(design.view)))

    def __call__(self, supply):
        outcome = self.run(supply)
        return outcome.passed, outcome.cause

    def levels(self, supply):
        """(end, low, high) of every judged window and output at a supply."""
        return self._transient(supply) if self.design.transient else self._dc(supply)

    def run(self, supply) -> Outcome:
        levels = self.levels(supply)
        verdicts = []
        for index, pin in self.design.pattern.judged():
            window = self.design.pattern.windows[index]
            end, low, high = levels[(index, pin)]
            verdicts.append(judge.verdict(window.kinds[pin], window.expected[pin], end, low, high, supply))
        failure = judge.first_failure(verdicts)
        if failure is None:
            outcome = Outcome(supply, True, None, None, None)
        else:
            index, pin = self.design.pattern.judged()[failure[0]]
            outcome = Outcome(supply, False, failure[1], index, pin)
        self.outcomes.append(outcome)
        return outcome

    def window(self, supply):
        return WINDOW_FO4 * self.fo4.delay(supply)

    def _transient(self, supply):
        pattern = self.design.pattern
        window = self.window(supply)
        ramp = RAMP_FO4 * self.fo4.delay(supply)
        lines = [f"alter vhv_vdd dc = {supply:.6g}"]

        # inputs: each level applied at its window's start
        for pin in pattern.inputs:
            levels = [w.inputs[pin] for w in pattern.windows]
            points = [(0.0, levels[0] * supply)]
            for index in range(1, len(levels)):
                if levels[index] != levels[index - 1]:
                    start = index * window
                    points += [(start, levels[index - 1] * supply), (start + ramp, levels[index] * supply)]
            if len(points) == 1:
                points.append((len(levels) * window, levels[0] * supply))
            lines.append(f"alter @vhv_s_{pin}[pwl] = [ "
                         + " ".join(f"{_number(t)} {v:.6g}" for t, v in points) + " ]")

        # run and read each judged window
        step = window / self.step_divisor
        lines.append(f"tran {_number(step)} {_number(len(pattern.windows) * window)} 0 {_number(step)}")
        expected = []
        for index, pin in pattern.judged():
            start, end = index * window, (index + 1 - END_SHARE) * window
            node = f"v(hv_o_{pin})"
            key = f"w{index}_{pin}"
            lines += [f"meas tran hv_e{key} find {node} at={_number(end)}",
                      f"meas tran hv_l{key} min {node} from={_number(start)} to={_number(end)}",
                      f"meas tran hv_h{key} max {node} from={_number(start)} to={_number(end)}",
                      f'echo "{spice.TAG} {key}:end $&hv_e{key}"',
                      f'echo "{spice.TAG} {key}:low $&hv_l{key}"',
                      f'echo "{spice.TAG} {key}:high $&hv_h{key}"']
            expected += [f"{key}:end", f"{key}:low", f"{key}:high"]
        lines.append("destroy all")
        values = self.session.values(lines, expected)
        self.runs += 1
        result = {}
        for index, pin in pattern.judged():
            end, low, high = (values[f"w{index}_{pin}:{name}"] for name in ("end", "low", "high"))
            result[(index, pin)] = (end, *_window_range(end, low, high))
        return result

    def _dc(self, supply):
        pattern = self.design.pattern
        states = []
        for window in pattern.windows:
            if window.inputs not in states:
                states.append(window.inputs)
        lines = [f"alter vhv_vdd dc = {supply:.6g}"]
        expected = []
        for number, state in enumerate(states):
            lines += [f"alter vhv_s_{pin} dc = {level * supply:.6g}" for pin, level in state.items()]
            lines.append("op")
            for pin in pattern.outputs:
                lines += [f"let hv_v = v(hv_o_{pin})", f'echo "{spice.TAG} s{number}_{pin} $&hv_v"']
                expected.append(f"s{number}_{pin}")
        values = self.session.values(lines, expected)
        self.runs += 1
        result = {}
        for index, pin in pattern.judged():
            level = values[f"s{states.index(pattern.windows[index].inputs)}_{pin}"]
            result[(index, pin)] = (level, level, level)
        return result


# FO4 delay of the library's inverter

# the table may end where the inverter stops switching, but not above this supply
FO4_LOWEST_END = 0.3
FO4_SUPPLIES = tuple(round(0.100 + 0.025 * step, 3) for step in range(21)) + \
    tuple(round(0.65 + 0.05 * step, 3) for step in range(24))


def fo4_deck(inverter_netlist, inverter_view, ports, models, temp, section):
    inverter = inverter_view["name"]
    pin_in = inverter_view["inputs"][0]
    pin_out = [pin["name"] for pin in inverter_view["pins"] if pin["direction"] == "output"][0]

    def instance(name, node_in, node_out):
        return f"{name} " + " ".join(_port_nodes(inverter_view, ports, {pin_in: node_in, pin_out: node_out})) \
            + f" {inverter}"

    lines = [f"* helvchar FO4 delay: {inverter} at {section}, {temp:g} C", f'.include "{models}"',
             f'.include "{inverter_netlist}"', f".temp {temp:g}", f".option {OPTIONS}",
             "Vhv_vdd hv_vdd 0 1", "Vhv_s hv_s 0 pwl(0 0 1 0)", instance("X0", "hv_s", "hv_a")]
    # three stages, each loaded by itself and three more inverters
    for stage, (node_in, node_out) in enumerate((("hv_a", "hv_b"), ("hv_b", "hv_c"), ("hv_c", "hv_d")), start=1):
        lines.append(instance(f"X{stage}", node_in, node_out))
        lines += [instance(f"X{stage}f{extra}", node_in, f"hv_f{stage}{extra}") for extra in range(3)]
    lines += [instance("X4", "hv_d", "hv_e"), ".end"]
    return "\n".join(lines) + "\n"


def _fo4_guess(delays, supply):
    """A first delay at a supply: the log-time line through the two nearest supplies measured, or a decade
    a subthreshold swing of 84 mV from a single one, which overstates it above threshold."""
    if not delays:
        return 50e-12
    nearest = sorted(delays, key=lambda measured: abs(measured - supply))[:2]
    if len(nearest) == 1:
        return delays[nearest[0]] * 10 ** ((nearest[0] - supply) / 0.084)
    (first, second) = nearest
    slope = (math.log(delays[second]) - math.log(delays[first])) / (second - first)
    return math.exp(math.log(delays[first]) + slope * (supply - first))


def measure_fo4(design_inverter, run_dir, supplies=FO4_SUPPLIES, tries=6):
    """Nominal FO4 delay of the middle stage, the mean of its rise and fall, at each supply (highest first)."""
    inverter_view, ports, inverter_netlist, models, temp, section = design_inverter
    delays = {}
    with Session(run_dir, "fo4") as session:
        session.load(fo4_deck(inverter_netlist, inverter_view, ports, models, temp, section), "fo4")
        for supply in sorted(supplies, reverse=True):
            guess = _fo4_guess(delays, supply)
            for attempt in range(tries):
                half = 400 * guess
                lines = [f"alter vhv_vdd dc = {supply:.6g}",
                         f"alter @vhv_s[pwl] = [ 0 0 {_number(half * 0.1)} 0 {_number(half * 0.1 + guess)} "
                         f"{supply:.6g} {_number(half)} {supply:.6g} {_number(half + guess)} 0 ]",
                         f"tran {_number(half / 2000)} {_number(2 * half)} 0 {_number(half / 2000)}",
                         f"meas tran hv_r trig v(hv_b) val={supply / 2:.6g} fall=1 targ v(hv_c) val={supply / 2:.6g} rise=1",
                         f"meas tran hv_f trig v(hv_b) val={supply / 2:.6g} rise=1 targ v(hv_c) val={supply / 2:.6g} fall=1",
                         f'echo "{spice.TAG} rise $&hv_r"', f'echo "{spice.TAG} fall $&hv_f"', "destroy all"]
                try:
                    values = session.values(lines, ["rise", "fall"])
                except spice.SimulationError as error:
                    if "failed" not in str(error) and "out of interval" not in str(error):
                        raise
                    guess *= 4
                    continue
                # Below about 0.2 V the pull-down is so much the stronger that one edge can cross half the
                # supply before the edge that drives it, so only the mean must be positive.
                delay = (values["rise"] + values["fall"]) / 2
                if delay <= 0:
                    raise BenchError(f"{run_dir}: non-positive FO4 delay at {supply} V: {values}")
                # run again in a window sized from this delay where it was too short or too coarse
                if not half / 400 <= delay <= half / 20:
                    guess = delay
                    continue
                delays[supply] = delay
                break
            else:
                # Below some 0.2 V the inverter no longer switches rail to rail in any window, and the table
                # ends; delay() extrapolates below it.
                if supply <= FO4_LOWEST_END and len(delays) >= 2:
                    break
                raise BenchError(f"{run_dir}: the FO4 delay at {supply} V did not settle in {tries} windows")
    ordered = sorted(delays)
    return Fo4(ordered, [delays[s] for s in ordered], inverter_view["library"], section, temp)
