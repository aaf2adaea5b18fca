# Corner specification

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-40.0, 125.0)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        return corner_name(self.process, self.vdd, self.temp)

    @property
    def extrapolated(self) -> bool:
        return not (TEMP_RANGE[0] <= self.temp <= TEMP_RANGE[1])

    @property
    def model_section(self) -> str:
        return self.process

    @property
    def mismatch_section(self) -> str:
        return f"{self.process}_mm"


def corner_name(process: str, vdd: float, temp: float) -> str:
    # kit style: tt_025C_1v80, ss_n40C_1v44
    millivolts = round(vdd * 1000)
    volts, rest = divmod(millivolts, 1000)
    if rest % 10:
        raise CornerError(f"supply {vdd} V has a finer step than 10 mV")
    # the kit pads positive temperatures to three digits and writes negative ones bare (n40C)
    degrees = round(temp)
    if abs(temp - degrees) > 1e-9:
        temp_text = f"{abs(temp):g}".replace(".", "p")
    elif temp < 0:
        temp_text = f"{abs(degrees)}"
    else:
        temp_text = f"{degrees:03d}"
    sign = "n" if temp < 0 else ""
    return f"{process}_{sign}{temp_text}C_{volts}v{rest // 10:02d}"


def make_corner(process, vdd, temp, name=None) -> Corner:
    if process not in PROCESSES:
        raise CornerError(f"unknown process '{process}' (expected one of {', '.join(PROCESSES)})")
    for label, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{label} must be a finite number, got {value!r}")
    if not 0.1 <= vdd <= 2.0:
        raise CornerError(f"vdd {vdd} V lies outside 0.1 to 2.0 V")
    corner = Corner(process, float(vdd), float(temp))
    if name is not None and name != corner.name:
        raise CornerError(f"corner name '{name}' disagrees with its values, which give '{corner.name}'")
    return corner


def load_corner(path) -> Corner:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such corner file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None

    # reject unknown or missing keys
    keys = set(data)
    if keys - {"process", "vdd", "temp"}:
        raise CornerError(f"{path}: unknown keys {sorted(keys - {'process', 'vdd', 'temp'})}")
    missing = {"process", "vdd", "temp"} - keys
    if missing:
        raise CornerError(f"{path}: missing keys {sorted(missing)}")

    return make_corner(data["process"], data["vdd"], data["temp"], name=path.stem)
