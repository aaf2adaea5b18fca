# ngspice runs

import math
import os
import re
import subprocess
from pathlib import Path

import jinja2

TAG = "HVC"
SPICEINIT = "set num_threads=1\nset noaskquit\n"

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


def run(deck: str, run_dir, name: str = "deck") -> str:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)

    # one thread a run, from the run folder's own init file
    (run_dir / ".spiceinit").write_text(SPICEINIT)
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
