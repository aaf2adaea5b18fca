# Plain ngspice runs of reference decks

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from helvchar import kit


def run(folder, deck: str, spinit: bool = True) -> str:
    """One ngspice run of deck in folder, outside helvchar's runner; any error fails the calling test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)

    # start from the kit's spinit, as helvchar does, or from ngspice's default mode
    if spinit:
        shutil.copy(kit.spinit(), folder / ".spiceinit")

    # an empty HOME, so that no user init file is read either
    home = folder / "home"
    home.mkdir(exist_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env={**os.environ, "HOME": str(home), "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        pytest.fail(f"{folder / 'deck.sp'}: ngspice exit {result.returncode}: {errors[:5]}\n{output[-2000:]}")
    return output
