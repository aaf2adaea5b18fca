# Kit locations

import gzip
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@dataclass(frozen=True)
class Library:
    short: str
    name: str
    signoff_kit: str
    netlist: Path
    netlist_format: str
    liberty_dir: Path
    liberty_suffix: str

    def cell(self, base: str) -> str:
        return base if base.startswith(self.name + "__") else f"{self.name}__{base}"

    def base(self, cell: str) -> str:
        prefix = self.name + "__"
        return cell[len(prefix):] if cell.startswith(prefix) else cell

    def liberty(self, corner_name: str) -> Path:
        return self.liberty_dir / f"{self.name}__{corner_name}{self.liberty_suffix}"

    def read_liberty_text(self, corner_name: str) -> str:
        path = self.liberty(corner_name)
        if not path.exists():
            raise KitError(f"{self.name}: the kit ships no Liberty for {corner_name} ({path})")
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as handle:
                return handle.read()
        return path.read_text()


def library(short: str) -> Library:
    root = pdk_root()
    if short == "hd":
        base = root / "sky130A/libs.ref/sky130_fd_sc_hd"
        return Library("hd", "sky130_fd_sc_hd", "sky130hd", base / "spice/sky130_fd_sc_hd.spice",
                       "spice", base / "lib", ".lib")
    if short == "hdll":
        base = root / "sky130_fd_sc_hdll"
        return Library("hdll", "sky130_fd_sc_hdll", "sky130hdll", base / "cdl/sky130_fd_sc_hdll.cdl",
                       "cdl", base / "nldm", ".lib.gz")
    raise KitError(f"unknown library '{short}' (expected hd or hdll)")


def models_dir() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined"


def spinit() -> Path:
    return models_dir() / "spinit"


# reference corner whose Liberty gives functions, units and grids
REFERENCE_CORNER = "tt_025C_1v80"
