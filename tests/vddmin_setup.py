# VDDmin benches for tests: views, extracted netlists, model includes and the FO4 table of a library

import dataclasses
import shutil
from pathlib import Path

from helvchar import cellview, extraction, kit, models
from helvchar.characterise.combinational import Thresholds
from helvchar.vddmin import bench, samples

import netlists

ROOT = Path(__file__).resolve().parent
# FO4 tables written by `helvchar fo4 LIB --process tt --temp 25` (see each file's generated_by)
FO4_TABLES = {short: ROOT / "cases" / f"{short}_tt_025C_fo4.json" for short in ("hd", "hdll")}
SUPPLIES = [0.9, 1.8]


@dataclasses.dataclass
class Library:
    short: str
    views: Path
    netlists: Path
    models: Path
    fo4: Path
    thresholds: dict

    def design(self, cell, section="tt_mm", transient=None, run_dir=None, netlists=None):
        return bench.design(self.views, netlists or self.netlists, self.short, cell, section,
                            self.models / f"{section}.spice", 25.0, transient=transient,
                            run_dir=run_dir or (self.netlists.parent / "run" / cell))

    def study(self, cell, run, transient=None, step_divisor=bench.STEP_DIVISOR):
        return samples.Study(self.short, cell, "tt", 25.0, self.views, self.netlists, self.models, self.fo4,
                             Path(run), list(SUPPLIES), step_divisor=step_divisor, transient=transient,
                             thresholds=self.thresholds)


def library_setup(short, cells, folder):
    """Views and netlists of the cells (inv_1 always), the tt includes and the committed FO4 table.

    The netlists are those that the netlist step writes: extracted by signoff, or the schematic of a cell that
    the library's sign-off configuration keeps on it.
    """
    folder = Path(folder)
    cells = sorted(set(cells) | {bench.INVERTER})
    views = folder / "cellview"
    cellview.write_views(short, cells, views)
    config = Path("signoff") / f"{short}.toml"
    on_schematic = extraction.schematic_cells(config, ROOT.parent)
    kept = [cell for cell in cells if kit.library(short).cell(cell) in on_schematic]
    found = netlists.extracted(short, [cell for cell in cells if cell not in kept], folder / "extract")
    netlist_dir = folder / "netlists"
    netlist_dir.mkdir(parents=True, exist_ok=True)
    for full, path in found.items():
        shutil.copy(path, netlist_dir / f"{full}.spice")

    # cells whose layout does not match: the netlist step's own schematic netlist
    if kept:
        print(f"{short}: {', '.join(kept)} from the netlist step, on their schematic")
        root = folder / "netlist_step"
        (root / "signoff").mkdir(parents=True)
        for name in (f"{short}.toml", f"{short}.limits.toml"):
            shutil.copy(ROOT.parent / "signoff" / name, root / "signoff" / name)
        out = f"build/{short}/netlists"
        record = extraction.build(short, config, cells, out, ROOT.parent / "signoff" / "pending", root=root)
        for cell in kept:
            full = kit.library(short).cell(cell)
            if record["cells"][full]["source"] != "schematic":
                raise AssertionError(f"{full}: the netlist step did not keep it on its schematic")
            shutil.copy(root / out / f"{full}.spice", netlist_dir / f"{full}.spice")
    model_dir = folder / "models"
    for mismatch in (False, True):
        models.write_include("tt", mismatch, model_dir)
    header = cellview.load_header(views / "header.json")
    flat = {**header["thresholds"], "slew_derate_from_library": header["slew_derate_from_library"]}
    thresholds = dataclasses.asdict(Thresholds.from_header(flat))
    return Library(short, views, netlist_dir, model_dir.resolve(), FO4_TABLES[short], thresholds)
