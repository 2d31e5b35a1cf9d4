"""Process kit"""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    nfet: str
    pfet: str
    min_w: float
    min_l: float

    def model(self, kind):
        if kind == "n":
            return self.nfet
        if kind == "p":
            return self.pfet
        raise KitError(f"unknown device kind {kind!r}")

    def models_lib(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"


KITS = {
    "sky130": dict(
        folder="sky130A",
        nfet="sky130_fd_pr__nfet_01v8",
        pfet="sky130_fd_pr__pfet_01v8",
        min_w=0.42,
        min_l=0.15,
    ),
}


def load_kit(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"kit {name!r} is not supported here (known kits: {known})")
    entry = KITS[name]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / entry["folder"]
    if not root.is_dir():
        raise KitError(f"kit {name!r} is not installed under {pdk_root}")
    return Kit(name, root, entry["nfet"], entry["pfet"], entry["min_w"], entry["min_l"])
