# Cell netlists in ngspice form

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from helvchar.kit import Library

PRIMITIVE_PREFIX = "sky130_fd_pr__"

# device models that helvchar.models.write_include loads, with their node counts
MOS_MODELS = {
    PRIMITIVE_PREFIX + name: 4
    for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt",
                 "special_nfet_01v8", "special_pfet_01v8_hvt")
}
RESISTOR_MODELS = {PRIMITIVE_PREFIX + "res_generic_po": 2}
DEVICE_MODELS = {**MOS_MODELS, **RESISTOR_MODELS}

# CDL transistor parameters: kept, folded into the multiplier, or dropped
CDL_MOS_KEEP = ("sa", "sb", "sd")
CDL_MOS_DROP = ("topography", "area", "perim")

# The hdll CDL draws some flip-flop and latch transistors as nfet_01v8 w=0.36 l=0.15. The
# continuous nfet_01v8 model has no bin narrower than 0.42 um (ngspice: "could not find a valid
# modelname" at w=0.41, a current at w=0.42), so they would not simulate. hd's CDL names its own
# w=0.36 l=0.15 flip-flop transistors special_nfet_01v8, whose model takes that size; the same
# name is used here for nfet_01v8 narrower than 0.42 um.
NARROW_NFET = (PRIMITIVE_PREFIX + "nfet_01v8", 0.42, PRIMITIVE_PREFIX + "special_nfet_01v8")
# w from hd's narrowest use of the special model up to nfet_01v8's first bin; l within the special model's one bin.
# Both ranges exclude their top: under the kit's initialisation ngspice bins as min <= value < max, and
# finds no model at l=0.18 or w=0.42.
SPECIAL_NFET_SIZE = ((0.36, 0.42), (0.15, 0.18))

# The CDL gives res_generic_po no w or l. The model then takes w=1 and l=0, so r = 0 and its
# mismatch term divides by sqrt(w*l*mult) = 0, and ngspice stops on r = nan. These w and l
# (microns) were measured from the poly resistor marker (GDS layer 66/15) of the cell in
# $PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds: two 0.48 x 0.045 boxes, the same
# geometry as hd's conb_1, whose kit SPICE gives w=480000u l=45000u.
CDL_RESISTOR_GEOMETRY = {
    "sky130_fd_sc_hdll__conb_1": ("0.48", "0.045"),
}


class NetlistError(ValueError):
    pass


@dataclass
class _Line:
    text: str
    raw: list[str] = field(default_factory=list)


def _logical_lines(text: str, strip_dollar: bool) -> list[_Line]:
    # join '+' continuation lines; comment lines stay as lines of their own
    lines: list[_Line] = []
    last = None
    for raw in text.splitlines():
        body = raw.split("$", 1)[0] if strip_dollar else raw
        stripped = body.strip()
        if stripped.startswith("+") and last is not None:
            last.text += " " + stripped[1:].strip()
            last.raw.append(raw)
            continue
        line = _Line(stripped, [raw])
        lines.append(line)
        if stripped and not stripped.startswith("*"):
            last = line
    return lines


def _find_block(lines: list[_Line], cell: str, path: Path) -> list[_Line]:
    start = None
    for index, line in enumerate(lines):
        words = line.text.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if start is not None:
                raise NetlistError(f"{cell}: defined twice in {path}")
            start = index
    if start is None:
        raise NetlistError(f"{cell}: no such cell in {path}")
    for index in range(start + 1, len(lines)):
        words = lines[index].text.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".ends":
            if len(words) > 1 and words[1] != cell:
                raise NetlistError(f"{cell}: subckt ends with '.ends {words[1]}' in {path}")
            return lines[start:index + 1]
        if keyword == ".subckt":
            raise NetlistError(f"{cell}: unterminated subckt (next .subckt {words[1:2]} before .ends) in {path}")
    raise NetlistError(f"{cell}: unterminated subckt (no .ends) in {path}")


def _split_device(cell: str, text: str) -> tuple[str, list[str], str, dict[str, str]]:
    words = text.split()
    positional = []
    params: dict[str, str] = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{cell}: malformed parameter '{word}' in: {text}")
            key = key.lower()
            if key in params:
                raise NetlistError(f"{cell}: parameter '{key}' given twice in: {text}")
            params[key] = value
        elif params:
            raise NetlistError(f"{cell}: node or model after parameters in: {text}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{cell}: device line without nodes or model: {text}")
    return positional[0], positional[1:-1], positional[-1], params


def _check_model(cell: str, library: Library, text: str, model: str, nodes: list[str]) -> None:
    if model not in DEVICE_MODELS:
        if model.startswith(library.name + "__"):
            raise NetlistError(f"{cell}: instantiates cell {model}, which is not supported: {text}")
        raise NetlistError(f"{cell}: unknown device model '{model}' in: {text}")
    expected = DEVICE_MODELS[model]
    if len(nodes) != expected:
        raise NetlistError(f"{cell}: {model} needs {expected} nodes, found {len(nodes)} in: {text}")


def _number(cell: str, text: str, key: str, value: str) -> float:
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"{cell}: {key}={value} is not a plain number in: {text}") from None
    if not (math.isfinite(number) and number > 0):
        raise NetlistError(f"{cell}: {key}={value} must be a positive finite number in: {text}")
    return number


def _count(cell: str, text: str, key: str, value: str) -> int:
    number = _number(cell, text, key, value)
    if number != int(number):
        raise NetlistError(f"{cell}: {key}={value} must be a whole number in: {text}")
    return int(number)


def _spice_block(library: Library, cell: str, block: list[_Line]) -> str:
    # kit SPICE: check each device, return the lines verbatim
    for line in block[1:-1]:
        if not line.text or line.text.startswith("*"):
            continue
        if line.text[0] not in "xX":
            raise NetlistError(f"{cell}: unsupported device line: {line.text}")
        _, nodes, model, params = _split_device(cell, line.text)
        _check_model(cell, library, line.text, model, nodes)
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{cell}: device without {key}: {line.text}")
    return "\n".join(raw for line in block for raw in line.raw) + "\n"


def _cdl_mos(cell: str, library: Library, text: str) -> tuple[str, str]:
    name, nodes, model, params = _split_device(cell, text)
    if not model.startswith(PRIMITIVE_PREFIX):
        model = PRIMITIVE_PREFIX + model
    _check_model(cell, library, text, model, nodes)
    if model not in MOS_MODELS:
        raise NetlistError(f"{cell}: {model} is not a transistor model: {text}")
    for key in params:
        if key not in ("w", "l", "m", "mult") + CDL_MOS_KEEP + CDL_MOS_DROP:
            raise NetlistError(f"{cell}: unsupported parameter '{key}' in: {text}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{cell}: device without {key}: {text}")
        _number(cell, text, key, params[key])
    width, length = float(params["w"]), float(params["l"])
    if model == NARROW_NFET[0] and width < NARROW_NFET[1]:
        (w_low, w_high), (l_low, l_high) = SPECIAL_NFET_SIZE
        if not (w_low <= width < w_high and l_low <= length < l_high):
            raise NetlistError(f"{cell}: no model for {model} at w={params['w']} l={params['l']}: {text}")
        model = NARROW_NFET[2]
    for key in CDL_MOS_KEEP:
        if key in params:
            _number(cell, text, key, params[key])
    # One instance stands for m * mult parallel fingers. In models_fet.spice the subckt
    # parameter mult only scales the mismatch draw (by 1/sqrt(l*w*mult)); the current is
    # multiplied by ngspice's instance multiplier m. Both are set so that the drive and the
    # sigma match that many separately drawn fingers.
    fingers = _count(cell, text, "m", params.get("m", "1")) * _count(cell, text, "mult", params.get("mult", "1"))
    words = [f"X{name[1:]}", *nodes, model, f"w={params['w']}", f"l={params['l']}", f"m={fingers}", f"mult={fingers}"]
    words += [f"{key}={params[key]}" for key in CDL_MOS_KEEP if key in params]
    return words[0], " ".join(words)


def _cdl_resistor(cell: str, library: Library, text: str) -> tuple[str, str]:
    name, nodes, model, params = _split_device(cell, text)
    _check_model(cell, library, text, model, nodes)
    if model not in RESISTOR_MODELS:
        raise NetlistError(f"{cell}: {model} is not a resistor model: {text}")
    for key in params:
        if key not in ("w", "l"):
            raise NetlistError(f"{cell}: unsupported parameter '{key}' in: {text}")
    if "w" in params and "l" in params:
        width, length = params["w"], params["l"]
    elif not params and cell in CDL_RESISTOR_GEOMETRY:
        width, length = CDL_RESISTOR_GEOMETRY[cell]
    else:
        raise NetlistError(f"{cell}: resistor without w and l, and no measured geometry for this cell: {text}")
    _number(cell, text, "w", width)
    _number(cell, text, "l", length)
    instance = f"X{name}"
    return instance, " ".join([instance, *nodes, model, f"w={width}", f"l={length}"])


def _cdl_block(library: Library, cell: str, block: list[_Line]) -> str:
    header = block[0].text.split()
    out = [" ".join([".subckt", *header[1:]])]
    names = set()
    for line in block[1:-1]:
        if not line.text or line.text.startswith("*"):
            continue
        letter = line.text[0].lower()
        if letter == "m":
            instance, converted = _cdl_mos(cell, library, line.text)
        elif letter == "r":
            instance, converted = _cdl_resistor(cell, library, line.text)
        else:
            raise NetlistError(f"{cell}: unsupported device line: {line.text}")
        if instance.lower() in names:
            raise NetlistError(f"{cell}: two devices convert to the name {instance}")
        names.add(instance.lower())
        out.append(converted)
    out.append(".ends")
    return "\n".join(out) + "\n"


def cell_subckt(library: Library, cell: str) -> str:
    cell = library.cell(cell)
    path = Path(library.netlist)
    if library.netlist_format not in ("spice", "cdl"):
        raise NetlistError(f"{cell}: unknown netlist format '{library.netlist_format}'")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{cell}: netlist file {path} not found") from None
    cdl = library.netlist_format == "cdl"
    block = _find_block(_logical_lines(text, strip_dollar=cdl), cell, path)
    if len(block[0].text.split()) < 3:
        raise NetlistError(f"{cell}: subckt has no pins in {path}")
    return _cdl_block(library, cell, block) if cdl else _spice_block(library, cell, block)


def write_cell_netlist(library: Library, cell: str, path) -> Path:
    text = cell_subckt(library, cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Cell netlists as the netlist step writes them: extracted, or converted from the schematic

MOS_AREAS = (("ad", "as"), ("pd", "ps"))
MOS_PARAMS = ("w", "l", "ad", "as", "pd", "ps", "m", "mult") + CDL_MOS_KEEP
RESISTOR_PARAMS = ("w", "l")
# a value, then at most one SPICE scale suffix and nothing else
SPICE_NUMBER = re.compile(r"^(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|[tgkmunpfa])?$", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


def spice_value(cell: str, text: str, key: str, value: str) -> float:
    match = SPICE_NUMBER.match(value)
    if not match:
        raise NetlistError(f"{cell}: {key}={value} is not a number in: {text}")
    number = float(match["mantissa"]) * SCALES.get((match["scale"] or "").lower(), 1.0)
    if not math.isfinite(number):
        raise NetlistError(f"{cell}: {key}={value} is not finite in: {text}")
    return number


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: tuple[tuple[str, str], ...]

    def get(self, key, default=None):
        return dict(self.params).get(key, default)

    def line(self) -> str:
        return " ".join([self.name, *self.nodes, self.model] + [f"{key}={value}" for key, value in self.params])


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple[str, str]
    value: str

    def line(self) -> str:
        return " ".join([self.name, *self.nodes, self.value])


@dataclass(frozen=True)
class Subckt:
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Capacitor, ...] = ()

    def text(self, note: str) -> str:
        lines = [f"* {self.cell}: {note}", " ".join([".subckt", self.cell, *self.ports])]
        lines += [device.line() for device in self.devices]
        lines += [capacitor.line() for capacitor in self.capacitors]
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"


def fingers(device: Device) -> int:
    """Parallel fingers that one instance stands for: its m, which mult must equal where given."""
    count = int(spice_value(device.name, device.line(), "m", device.get("m", "1")))
    mult = device.get("mult")
    if mult is not None and spice_value(device.name, device.line(), "mult", mult) != count:
        raise NetlistError(f"{device.name}: m and mult differ in: {device.line()}")
    return count


def _device(cell: str, text: str) -> Device:
    name, nodes, model, params = _split_device(cell, text)
    if model not in DEVICE_MODELS:
        raise NetlistError(f"{cell}: unknown device model '{model}' in: {text}")
    if len(nodes) != DEVICE_MODELS[model]:
        raise NetlistError(f"{cell}: {model} needs {DEVICE_MODELS[model]} nodes, found {len(nodes)} in: {text}")
    allowed = MOS_PARAMS if model in MOS_MODELS else RESISTOR_PARAMS
    for key, value in params.items():
        if key not in allowed:
            raise NetlistError(f"{cell}: unsupported parameter '{key}' in: {text}")
        number = spice_value(cell, text, key, value)
        # sizes and multipliers are positive, diffusion areas and perimeters may be zero
        if number < 0 or (number == 0 and key not in ("ad", "as", "pd", "ps")):
            raise NetlistError(f"{cell}: {key}={value} must be positive in: {text}")
        if key in ("m", "mult") and number != int(number):
            raise NetlistError(f"{cell}: {key}={value} must be a whole number in: {text}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{cell}: device without {key}: {text}")
    given = [key for pair in MOS_AREAS for key in pair if key in params]
    if given and len(given) != 4:
        raise NetlistError(f"{cell}: diffusion areas and perimeters must be given all four or none: {text}")
    device = Device(name, tuple(nodes), model, tuple(params.items()))
    fingers(device)
    return device


def _capacitor(cell: str, text: str) -> Capacitor:
    words = text.split()
    if len(words) != 4 or any("=" in word for word in words):
        raise NetlistError(f"{cell}: a capacitor line is NAME NODE NODE VALUE: {text}")
    value = spice_value(cell, text, "value", words[3])
    if value <= 0:
        raise NetlistError(f"{cell}: capacitance {words[3]} must be positive in: {text}")
    return Capacitor(words[0], (words[1], words[2]), words[3])


def parse_cell(text: str, cell: str, where) -> Subckt:
    """The one subckt of a netlist step's file; any other line than comments fails."""
    lines = _logical_lines(text, strip_dollar=False)
    block = _find_block(lines, cell, where)
    inside = {id(line) for line in block}
    for line in lines:
        if id(line) not in inside and line.text and not line.text.startswith("*"):
            raise NetlistError(f"{cell}: line outside its subckt in {where}: {line.text}")
    ports = block[0].text.split()[2:]
    if not ports:
        raise NetlistError(f"{cell}: subckt has no pins in {where}")
    devices, capacitors, names = [], [], set()
    for line in block[1:-1]:
        if not line.text or line.text.startswith("*"):
            continue
        letter = line.text[0].lower()
        if letter == "x":
            element = _device(cell, line.text)
            devices.append(element)
        elif letter == "c":
            element = _capacitor(cell, line.text)
            capacitors.append(element)
        else:
            raise NetlistError(f"{cell}: unsupported line in {where}: {line.text}")
        if element.name.lower() in names:
            raise NetlistError(f"{cell}: two elements named {element.name} in {where}")
        names.add(element.name.lower())
    if not devices:
        raise NetlistError(f"{cell}: subckt has no devices in {where}")
    return Subckt(cell, tuple(ports), tuple(devices), tuple(capacitors))


def read_cell(path, cell: str) -> Subckt:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{cell}: no netlist {path}; run the netlist step (make) first") from None
    return parse_cell(text, cell, path)


def _number_text(value: float) -> str:
    return f"{value:.10g}"


def merge_fingers(subckt: Subckt) -> Subckt:
    """Nominal form: parallel fingers of one model and size on the same four nodes as one instance.

    A finger with drain and source the other way round has its ad/as and pd/ps exchanged, so that each
    area stays on its node, and the areas are averaged over the fingers, which keeps every junction
    capacitance; m and mult become the number of fingers.
    """
    groups: dict[tuple, list[tuple[Device, bool]]] = {}
    for device in subckt.devices:
        if device.model not in MOS_MODELS:
            groups[("own", device.name)] = [(device, False)]
            continue
        drain, gate, source, bulk = device.nodes
        values = {key: spice_value(device.name, device.line(), key, value) for key, value in device.params
                  if key not in ("ad", "as", "pd", "ps", "m", "mult")}
        key = ("mos", device.model, gate, bulk, frozenset((drain, source)), tuple(sorted(values.items())),
               device.get("ad") is not None)
        group = groups.setdefault(key, [])
        reversed_ = bool(group) and drain != group[0][0].nodes[0]
        group.append((device, reversed_))

    merged = []
    for members in groups.values():
        first = members[0][0]
        if len(members) == 1:
            merged.append(first)
            continue
        counts = [fingers(device) for device, _ in members]
        total = sum(counts)
        params = [(key, value) for key, value in first.params if key not in ("ad", "as", "pd", "ps", "m", "mult")]
        if first.get("ad") is not None:
            for pair in MOS_AREAS:
                for index, key in enumerate(pair):
                    mean = 0.0
                    for (device, reversed_), count in zip(members, counts):
                        taken = pair[1 - index] if reversed_ else key
                        mean += count * spice_value(device.name, device.line(), taken, device.get(taken))
                    params.append((key, _number_text(mean / total)))
        params += [("m", str(total)), ("mult", str(total))]
        merged.append(Device(first.name, first.nodes, first.model, tuple(params)))
    return Subckt(subckt.cell, subckt.ports, tuple(merged), subckt.capacitors)


def split_fingers(subckt: Subckt) -> Subckt:
    """Mismatch form: one instance a finger, so that each finger draws its own threshold shift."""
    split, names = [], {device.name.lower() for device in subckt.devices}
    for device in subckt.devices:
        count = fingers(device)
        params = tuple((key, value) for key, value in device.params if key not in ("m", "mult"))
        if count == 1:
            split.append(Device(device.name, device.nodes, device.model, params))
            continue
        for index in range(1, count + 1):
            name = f"{device.name}_{index}"
            if name.lower() in names:
                raise NetlistError(f"{subckt.cell}: splitting {device.name} makes the name {name} twice")
            names.add(name.lower())
            split.append(Device(name, device.nodes, device.model, params))
    return Subckt(subckt.cell, subckt.ports, tuple(split), subckt.capacitors)


def write_run_netlist(source, cell: str, path, mismatch: bool = False) -> Path:
    """The netlist a run simulates: merged fingers for nominal runs, one instance a finger for mismatch runs."""
    subckt = read_cell(source, cell)
    if mismatch:
        text = split_fingers(subckt).text(f"from {source}, one instance a finger for mismatch runs")
    else:
        text = merge_fingers(subckt).text(f"from {source}, parallel fingers merged for nominal runs")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
