# Delay under mismatch at each table's middle point

import math
from dataclasses import dataclass

from .. import logic
from ..characterise import spice
from ..characterise.combinational import Thresholds
from . import bench, stimulus

# each edge's window in nominal FO4 delays at the supply, and its largest step as a share of it
EDGE_FO4 = 40
STEP_DIVISOR = 200


class DelayError(RuntimeError):
    pass


@dataclass
class Arc:
    related_pin: str
    pin: str
    kind: str
    side: dict
    slew: float
    load: float


def _middle(values):
    return float(values[(len(values) - 1) // 2])


def arcs(view):
    """Every delay arc of a cell, with one sensitising side state and its table's middle slew and load (s, F)."""
    found = []
    for pin in view["pins"]:
        if pin["direction"] not in ("output", "inout"):
            continue
        for arc in pin.get("arcs") or []:
            found.append(Arc(arc["related_pin"], pin["name"], "combinational", dict(arc["side_states"][0]),
                             _middle(arc["index_1"]) * 1e-9, _middle(arc["index_2"]) * 1e-12))
        for timing in pin["timing"]:
            if timing["timing_type"] in ("rising_edge", "falling_edge", "clear", "preset"):
                table = next(iter(timing["tables"].values()))
                found.append(Arc(timing["related_pin"], pin["name"], timing["timing_type"], {},
                                 _middle(table["index_1"]) * 1e-9, _middle(table["index_2"]) * 1e-12))
    return found


def column(arc, edge, supply):
    return f"delay_{arc.related_pin}_{arc.pin}_{edge}_" + f"{supply:.2f}".replace(".", "v")


def deck(design: bench.Design, seed):
    view = design.view
    nodes = {pin: f"hv_i_{pin}" for pin in design.pattern.inputs}
    nodes |= {pin: f"hv_o_{pin}" for pin in design.pattern.outputs}
    ports = bench._port_nodes(view, design.ports, nodes)
    lines = [f"* helvchar delay under mismatch: {view['name']} at {design.section}, {design.temp:g} C, seed {seed}",
             f'.include "{design.models}"', f'.include "{design.cell_netlist}"', f".temp {design.temp:g}",
             f".option {bench.OPTIONS}" + ("" if seed is None else f" seed={seed}"),
             "* cell under test, first, so that it draws the mismatch of the bench's cell",
             f"Xdut {' '.join(ports)} {view['name']}", "Vhv_vdd hv_vdd 0 1"]
    lines += [f"Vhv_s_{pin} hv_i_{pin} 0 pwl(0 0 1 0)" for pin in design.pattern.inputs]
    lines += [f"Chv_c_{pin} hv_o_{pin} 0 1f" for pin in design.pattern.outputs]
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Measurer:
    """Runs every arc at each supply in a session that holds the delay circuit."""

    def __init__(self, session, design: bench.Design, fo4: bench.Fo4, thresholds: Thresholds):
        self.session = session
        self.design = design
        self.fo4 = fo4
        self.thresholds = thresholds
        self.arcs = arcs(design.view)
        self.runs = 0
        if stimulus.kind_of(design.view) == stimulus.FLIP_FLOP:
            ff = design.view["ff"][0]
            self.data = stimulus._single_pin(ff["next_state"], "next_state", view_name(design), design.pattern.inputs)
            self.clock = stimulus._single_pin(ff["clocked_on"], "clocked_on", view_name(design),
                                              design.pattern.inputs)[0]
            self.controls = {}
            for key, value in (("clear", 0), ("preset", 1)):
                if ff.get(key):
                    pin, inverted = stimulus._single_pin(ff[key], key, view_name(design), design.pattern.inputs)
                    self.controls[pin] = (0 if inverted else 1, value)

    def columns(self, supplies):
        names = []
        for supply in supplies:
            for arc in self.arcs:
                names += [column(arc, edge, supply) for edge in self._edges(arc)]
        return names

    def _edges(self, arc):
        if arc.kind == "clear":
            return ("fall",)
        if arc.kind == "preset":
            return ("rise",)
        return ("rise", "fall")

    def measure(self, supplies):
        values = {}
        for supply in supplies:
            for number, arc in enumerate(self.arcs):
                values |= self._arc(arc, supply, number)
        return values

    def _pwl(self, points, supply):
        return " ".join(f"{time:.6e} {level * supply:.6g}" for time, level in points)

    def _arc(self, arc, supply, number):
        th = self.thresholds
        span = EDGE_FO4 * self.fo4.delay(supply)
        ramp_rise, ramp_fall = th.ramp(arc.slew, "rise"), th.ramp(arc.slew, "fall")
        span = max(span, 4 * max(ramp_rise, ramp_fall))
        levels = {pin: 0 for pin in self.design.pattern.inputs}
        edges = []

        if arc.kind == "combinational":
            # the related pin rises then falls, the side inputs hold their state
            levels |= arc.side
            waves = {pin: [(0.0, level)] for pin, level in levels.items()}
            t0 = 0.1 * span
            waves[arc.related_pin] = [(0.0, 0), (t0, 0), (t0 + ramp_rise, 1), (t0 + span, 1),
                                      (t0 + span + ramp_fall, 0)]
            output = self._output_sense(arc)
            edges = [("rise", t0, output["rise"]), ("fall", t0 + span, output["fall"])]
            stop = t0 + 2 * span
        else:
            waves, edges, stop = self._sequence(arc, span, ramp_rise, ramp_fall)

        lines = [f"alter vhv_vdd dc = {supply:.6g}", f"alter chv_c_{arc.pin} {arc.load:.6e}"]
        for pin in self.design.pattern.inputs:
            points = waves[pin] if len(waves[pin]) > 1 else waves[pin] + [(stop, waves[pin][0][1])]
            lines.append(f"alter @vhv_s_{pin}[pwl] = [ {self._pwl(points, supply)} ]")
        step = span / STEP_DIVISOR
        lines.append(f"tran {step:.6e} {stop:.6e} 0 {step:.6e}")
        expected = {}
        for index, (input_edge, start, output_edge) in enumerate(edges):
            name = f"hv_a{number}e{index}"
            threshold_in = (th.input_rise if input_edge == "rise" else th.input_fall) * supply
            threshold_out = (th.output_rise if output_edge == "rise" else th.output_fall) * supply
            lines += [f"meas tran {name} trig v(hv_i_{arc.related_pin}) val={threshold_in:.6g} {input_edge}=1 "
                      f"td={start - 0.05 * span:.6e} targ v(hv_o_{arc.pin}) val={threshold_out:.6g} {output_edge}=1 "
                      f"td={start - 0.05 * span:.6e}",
                      f'echo "{spice.TAG} {name} $&{name}"']
            expected[name] = column(arc, output_edge, supply)
        lines.append("destroy all")
        values = self.session.values(lines, list(expected))
        self.runs += 1
        result = {}
        for name, key in expected.items():
            if not 0 < values[name] < 2 * span:
                raise DelayError(f"{self.design.view['name']} {arc.related_pin}->{arc.pin} at {supply} V: "
                                 f"delay {values[name]:.4g} s lies outside its window")
            result[key] = values[name]
        return result

    def _output_sense(self, arc):
        pin = next(pin for pin in self.design.view["pins"] if pin["name"] == arc.pin)
        function = logic.parse(pin["function"])
        low = function.evaluate({**{p: 0 for p in self.design.pattern.inputs}, **arc.side, arc.related_pin: 0})
        high = function.evaluate({**{p: 0 for p in self.design.pattern.inputs}, **arc.side, arc.related_pin: 1})
        if low == high:
            raise DelayError(f"{self.design.view['name']}: side state {arc.side} does not sensitise "
                             f"{arc.related_pin}->{arc.pin}")
        return {"rise": "rise" if high else "fall", "fall": "fall" if high else "rise"}

    def _sequence(self, arc, span, ramp_rise, ramp_fall):
        """Clock edges that make Q rise and fall, or a clear or preset against the opposite value."""
        clock = self.clock
        data, data_inverted = self.data
        inactive = {pin: 1 - active for pin, (active, _) in self.controls.items()}
        waves = {pin: [(0.0, 0)] for pin in self.design.pattern.inputs}
        for pin, level in inactive.items():
            waves[pin] = [(0.0, level)]
        t = 0.1 * span

        def edge(pin, level, time, ramp):
            previous = waves[pin][-1][1]
            waves[pin] += [(time, previous), (time + ramp, level)]

        def clock_pulse(time):
            rise = arc.kind == "rising_edge"
            edge(clock, 1 if rise else 0, time, ramp_rise if rise else ramp_fall)
            edge(clock, 0 if rise else 1, time + span / 2, ramp_fall if rise else ramp_rise)

        if arc.kind == "falling_edge":
            waves[clock] = [(0.0, 1)]
        edges = []
        # clock in 0 from any state, then data 1 and a clock (Q rises), data 0 and a clock (Q falls)
        if arc.kind in ("rising_edge", "falling_edge"):
            launch = "rise" if arc.kind == "rising_edge" else "fall"
            clock_pulse(t)
            edge(data, 1 ^ data_inverted, t + span, ramp_rise)
            clock_pulse(t + 2 * span)
            edges.append((launch, t + 2 * span, "rise"))
            edge(data, 0 ^ data_inverted, t + 3 * span, ramp_fall)
            clock_pulse(t + 4 * span)
            edges.append((launch, t + 4 * span, "fall"))
            return waves, edges, t + 5 * span

        # store the opposite value, then assert the control
        active, value = self.controls[arc.related_pin]
        opposite = 1 - value
        edge(data, opposite ^ data_inverted, t, ramp_rise)
        clock_pulse(t + span)
        start = t + 2 * span
        edge(arc.related_pin, active, start, ramp_rise if active else ramp_fall)
        edges.append(("rise" if active else "fall", start, "fall" if value == 0 else "rise"))
        return waves, edges, start + span


def view_name(design):
    return design.view["name"]


def supplies_of(corners, process, temp):
    """Specification supplies of one process and temperature, from the corner files, lowest first."""
    found = sorted({corner.vdd for corner in corners if corner.process == process and math.isclose(corner.temp, temp)})
    if not found:
        raise DelayError(f"no specification corner at {process} and {temp:g} C")
    return found

