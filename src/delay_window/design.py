"""Size tables"""

import json
from pathlib import Path

from .kit import load_kit


class DesignError(Exception):
    pass


RING_ROLES = {
    "stage_n": "n", "stage_p": "p",
    "latch_n": "n", "latch_p": "p",
    "starve_n": "n", "starve_p": "p",
    "floor_n": "n",
    "switch_n": "n", "switch_p": "p",
    "bias_n": "n", "bias_floor_n": "n", "bias_p": "p",
    "enable_n": "n", "enable_p": "p",
    "tap1_n": "n", "tap1_p": "p",
    "tap2_n": "n", "tap2_p": "p",
    "blend_n": "n", "blend_p": "p",
    "dummy_n": "n", "dummy_p": "p",
}

# roles split into two halves for common-centroid placement
SPLIT_ROLES = ("stage_n", "stage_p", "latch_n", "latch_p")
# PMOS and NMOS drawn as one item share the gate length, and where they share gates
# too, the finger count
SAME_LENGTH = [("starve_n", "starve_p"), ("switch_n", "switch_p"), ("bias_n", "bias_p")]
SAME_FINGERS = [("stage_n", "stage_p"), ("latch_n", "latch_p"), ("tap1_n", "tap1_p"),
                ("tap2_n", "tap2_p"), ("blend_n", "blend_p"), ("enable_n", "enable_p")]


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"size table {path} not found; it holds the sizes of every cell")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"size table {path} is not valid JSON: {error}") from None
    kit = load_kit(design.get("kit", ""))
    check_ring_sizes(design.get("ring_vco"), kit)
    return design, kit


def check_ring_sizes(sizes, kit):
    if not isinstance(sizes, dict):
        raise DesignError("size table has no ring_vco section")
    missing = sorted(set(RING_ROLES) - set(sizes))
    if missing:
        raise DesignError(f"ring_vco sizes missing for: {', '.join(missing)}")
    extra = sorted(set(sizes) - set(RING_ROLES))
    if extra:
        raise DesignError(f"ring_vco sizes for unknown roles: {', '.join(extra)}")
    for role, size in sizes.items():
        check_size(role, size, kit)
        if role in SPLIT_ROLES and size["nf"] % 2:
            raise DesignError(f"{role}: nf must be even, because the device is split in two halves")
    for first, second in SAME_LENGTH + SAME_FINGERS:
        if float(sizes[first]["l"]) != float(sizes[second]["l"]):
            raise DesignError(f"{first} and {second} are drawn together and need one L")
    for first, second in SAME_FINGERS:
        if int(sizes[first]["nf"]) != int(sizes[second]["nf"]):
            raise DesignError(f"{first} and {second} share their gates and need one nf")


def check_size(role, size, kit):
    try:
        w, l, nf = float(size["w"]), float(size["l"]), int(size["nf"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{role}: needs numbers w, l and nf, got {size!r}") from None
    if nf < 1:
        raise DesignError(f"{role}: nf must be 1 or more, got {nf}")
    if l < kit.min_l - 1e-9:
        raise DesignError(f"{role}: L = {l} um is below the kit's minimum of {kit.min_l} um")
    if w / nf < kit.min_w - 1e-9:
        raise DesignError(
            f"{role}: W per finger = {w / nf:.3f} um is below the kit's minimum of {kit.min_w} um")
    # layout grid is 5 nm, so every finger must land on it
    if abs(round(w / nf / 0.005) * 0.005 - w / nf) > 1e-6 or abs(round(l / 0.005) * 0.005 - l) > 1e-6:
        raise DesignError(f"{role}: W per finger and L must be multiples of 5 nm")
