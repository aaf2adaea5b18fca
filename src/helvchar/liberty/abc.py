# ABC's Liberty reader

import re
import shutil
import subprocess
from pathlib import Path


class AbcError(RuntimeError):
    pass


def read(path):
    """Read a library with yosys-abc's read_lib, as Yosys' abc pass does; returns its cell count.

    ABC leaves flip-flops to dfflibmap and skips them as sequential; every other skip fails.
    """
    path = Path(path)
    abc = shutil.which("yosys-abc")
    if abc is None:
        raise AbcError("yosys-abc is not on PATH")
    if not path.is_file():
        raise AbcError(f"{path}: no such library")
    text = path.read_text()
    declared = len(re.findall(r'^\s*cell\s*\(', text, re.MULTILINE))
    sequential = len(re.findall(r'^\s*(ff|latch)\s*\(', text, re.MULTILINE))

    # ABC exits 0 even when it cannot read the file, so its summary line decides
    result = subprocess.run([abc, "-c", f"read_lib {path.name}"], capture_output=True, text=True,
                            cwd=path.parent, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AbcError(f"{path}: yosys-abc exited with {result.returncode}: {output.strip()[-300:]}")
    summary = re.search(r'^Library "[^"]+" from "[^"]+" has (\d+) cells \((\d+) skipped: (\d+) seq;', output,
                        re.MULTILINE)
    if not summary:
        raise AbcError(f"{path}: yosys-abc printed no library summary: {output.strip()[-300:]}")
    cells, skipped, seq = (int(group) for group in summary.groups())
    if skipped != seq or seq != sequential:
        raise AbcError(f"{path}: yosys-abc skipped {skipped} cells ({seq} sequential) of a file with "
                       f"{sequential} flip-flops or latches")
    if cells + skipped != declared:
        raise AbcError(f"{path}: yosys-abc read {cells} cells and skipped {skipped} of the {declared} in the file")
    return cells + skipped
