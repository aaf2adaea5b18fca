# ngspice runs

import math
import os
import re
import subprocess
import threading
from pathlib import Path

import jinja2

from .. import kit

TAG = "HVC"
# the run's own settings, after the kit's initialisation
SPICEINIT = "set num_threads=1\nset noaskquit\n"
# lines that the init file echoes back, one a kit variable
INIT_TAG = "HVC-INIT"
_SETTING = re.compile(r"^set\s+([A-Za-z_]\w*)\s*(?:=\s*(\S+))?$")

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("helvchar", "decks"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

# ngspice reports trouble in several spellings; any of them voids the run
_ERROR = re.compile(r"^\s*(error|fatal)\b|\bfailed\b|no such (vector|variable)|"
                    r"out of interval|timestep too small|singular matrix|"
                    r"could not find|unknown (subckt|model|parameter)|"
                    r"unable to find definition", re.IGNORECASE)


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(RuntimeError):
    pass


def render(template: str, **values) -> str:
    return _environment.get_template(template).render(**values)


def kit_initialisation(path=None):
    """The text of the kit's spinit and the variables that it sets (None for a flag)."""
    path = Path(path) if path is not None else kit.spinit()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{path}: the kit's ngspice initialisation is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: the kit's ngspice initialisation can't be read: {error}") from None

    settings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = _SETTING.match(stripped)
        if not match:
            raise SimulationError(f"{path}:{number}: unparsed line in the kit's ngspice initialisation: {stripped}")
        settings[match.group(1)] = match.group(2)
    if not settings:
        raise SimulationError(f"{path}: the kit's ngspice initialisation sets nothing")
    return text, settings


def _expected(value):
    # ngspice echoes $?name as 1 for a flag that is set
    return "1" if value is None else value


def init_text(kit_text: str, settings: dict) -> str:
    """The run folder's .spiceinit: the kit's lines as they stand, the run's own, and an echo of each kit variable."""
    echoes = "".join(f'echo "{INIT_TAG} {name} ${"?" if value is None else ""}{name}"\n'
                     for name, value in settings.items())
    return kit_text.rstrip("\n") + "\n" + SPICEINIT + echoes


def check_initialisation(output: str, settings: dict, deck="deck"):
    """Every variable of the kit's initialisation must come back from the run with the kit's value."""
    seen = {}
    for line in output.splitlines():
        if not line.startswith(INIT_TAG + " "):
            continue
        # a variable that is not set echoes as nothing
        fields = line.split()
        if len(fields) not in (2, 3):
            raise SimulationError(f"{deck}: unparsed initialisation line: {line.strip()}")
        seen[fields[1]] = fields[2] if len(fields) == 3 else ""
    for name, value in settings.items():
        if seen.get(name) != _expected(value):
            found = "not echoed" if name not in seen else "unset" if not seen[name] else f"{seen[name]!r}"
            raise SimulationError(f"{deck}: ngspice did not start from the kit's initialisation ({kit.spinit()}): "
                                  f"{name} is {found}, the kit sets {_expected(value)!r}")


def _write_init(run_dir, text):
    """Put the run folder's .spiceinit in place, whole, unless it already holds the text.

    The side states of an arc run on parallel threads in one folder. Writing the file in place let an
    ngspice that started meanwhile read it empty and run in its default mode (48 of 200 runs on 8 threads).
    """
    path = run_dir / ".spiceinit"
    try:
        if path.read_text() == text:
            return
    except FileNotFoundError:
        pass
    temporary = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    temporary.write_text(text)
    os.replace(temporary, path)


def run(deck: str, run_dir, name: str = "deck") -> str:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)

    # Start from the kit's spinit, read afresh every run. ngspice's default mode bins a device on a bin's top
    # edge differently and makes the ss models at -40 C several percent fast. One thread a run.
    kit_text, settings = kit_initialisation()
    _write_init(run_dir, init_text(kit_text, settings))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError(f"{deck_path}: ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (run_dir / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited with {result.returncode}: {_first_error(output)}")
    check_initialisation(output, settings, deck_path)
    return output


def _first_error(output: str) -> str:
    for line in output.splitlines():
        if _ERROR.search(line):
            return line.strip()
    lines = [line for line in output.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"


def parse(output: str, expected, deck="deck") -> dict:
    """Read the tagged result lines of a run; every expected key must appear once, finite."""
    for line in output.splitlines():
        if _ERROR.search(line):
            raise SimulationError(f"{deck}: ngspice error: {line.strip()}")

    values = {}
    for line in output.splitlines():
        if not line.startswith(TAG + " "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"{deck}: unparsed result line: {line.strip()}")
        key, text = fields[1], fields[2]
        if key in values:
            raise SimulationError(f"{deck}: result {key} printed twice")
        if not _NUMBER.match(text):
            kind = "not finite" if text.lower().lstrip("+-") in ("nan", "inf", "infinity") else "not a number"
            raise SimulationError(f"{deck}: result {key} is {kind}: {text}")
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"{deck}: result {key} is not finite: {text}")
        values[key] = value

    expected = list(expected)
    missing = [key for key in expected if key not in values]
    if missing:
        raise SimulationError(f"{deck}: missing results {', '.join(missing[:5])}"
                              + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    extra = sorted(set(values) - set(expected))
    if extra:
        raise SimulationError(f"{deck}: unexpected results {', '.join(extra[:5])}")
    return values
