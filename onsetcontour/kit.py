"""Process kit paths and corners"""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped: bool
    borrows: str | None = None


CORNERS = {corner.name: corner for corner in [
    Corner("tt_025C_1v80", "tt", 1.80, 25, True),
    Corner("tt_100C_1v80", "tt", 1.80, 100, True),
    Corner("ss_n40C_1v60", "ss", 1.60, -40, True),
    Corner("ss_100C_1v60", "ss", 1.60, 100, True),
    Corner("ff_n40C_1v95", "ff", 1.95, -40, True),
    Corner("ff_100C_1v95", "ff", 1.95, 100, True),
    Corner("ss_125C_1v60", "ss", 1.60, 125, False, "ss_100C_1v60"),
    Corner("ff_125C_1v95", "ff", 1.95, 125, False, "ff_100C_1v95"),
]}

KITS = {"sky130hd": ("sky130A", "sky130_fd_sc_hd")}


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: str

    @property
    def cells(self):
        return self.root / "libs.ref" / self.library

    @property
    def spice(self):
        return self.cells / "spice" / f"{self.library}.spice"

    @property
    def lef(self):
        return self.cells / "lef" / f"{self.library}.lef"

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def liberty(self, corner):
        return self.cells / "lib" / f"{self.library}__{corner}.lib"

    def mag(self, cell):
        return self.cells / "mag" / f"{cell}.mag"

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.root.name}.magicrc"


def kit(name="sky130hd"):
    """The kit by its signoff name, from $PDK_ROOT."""
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: onsetcontour knows {', '.join(KITS)}")
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    pdk, library = KITS[name]
    root = Path(os.environ["PDK_ROOT"]) / pdk
    if not root.is_dir():
        raise KitError(f"{root} is missing: PDK_ROOT must hold {pdk}")
    return Kit(name, root, library)


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}: onsetcontour knows {', '.join(CORNERS)}")
    return CORNERS[name]
