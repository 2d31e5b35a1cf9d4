"""Size tables"""

import json
import math
from pathlib import Path

from .kit import load_kit


class DesignError(Exception):
    pass


# Gates are contacted at one end, so a longer finger is split instead.
MAX_FINGER = 2.0


def load_design(path, cells):
    """The size table at path and its kit, with the sizes of every cell in cells checked."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"size table {path} not found; it holds the sizes of every cell")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"size table {path} is not valid JSON: {error}") from None
    if not isinstance(design, dict):
        raise DesignError(f"size table {path} does not hold a table")
    kit = load_kit(design.get("kit", ""))
    for cell in cells:
        if hasattr(cell, "SIZES_FROM") and cell.NAME in design:
            raise DesignError(f"{cell.NAME} takes its sizes from the {cell.SIZES_FROM} section, "
                              "so it has no section of its own")
        check_sizes(cell, sizes_of(cell, design), kit)
    return design, kit


def sizes_of(cell, design):
    """A cell's size section: its own, or, for a cell that copies another's devices
    (SIZES_FROM), that cell's, so that the copy cannot drift from it."""
    return design.get(getattr(cell, "SIZES_FROM", cell.NAME))


def check_sizes(cell, sizes, kit):
    """Every role of the cell has a legal size, and the cell's drawing rules hold."""
    name = cell.NAME
    if not isinstance(sizes, dict):
        raise DesignError(f"size table has no {getattr(cell, 'SIZES_FROM', name)} section")
    missing = sorted(set(cell.ROLES) - set(sizes))
    if missing:
        raise DesignError(f"{name} sizes missing for: {', '.join(missing)}")
    extra = sorted(set(sizes) - set(cell.ROLES))
    if extra and not hasattr(cell, "SIZES_FROM"):
        raise DesignError(f"{name} sizes for unknown roles: {', '.join(extra)}")
    for role in cell.ROLES:
        size = sizes[role]
        check_size(f"{name}.{role}", size, kit)
    for role in getattr(cell, "SPLIT", ()):
        if sizes[role]["nf"] % 2 and sizes[role]["nf"] != 1:
            raise DesignError(f"{name}.{role}: nf must be 1 or even, because a device of more fingers "
                              "is split in two halves")
    for first, second in getattr(cell, "SAME_LENGTH", ()):
        if float(sizes[first]["l"]) != float(sizes[second]["l"]):
            raise DesignError(f"{name}: {first} and {second} are drawn together and need one L")
    for first, second in getattr(cell, "SAME_FINGERS", ()):
        if float(sizes[first]["l"]) != float(sizes[second]["l"]):
            raise DesignError(f"{name}: {first} and {second} are drawn together and need one L")
        if int(sizes[first]["nf"]) != int(sizes[second]["nf"]):
            raise DesignError(f"{name}: {first} and {second} share their gates and need one nf")


def check_size(role, size, kit):
    try:
        w, l, nf = size["w"], size["l"], size["nf"]
    except (KeyError, TypeError):
        raise DesignError(f"{role}: needs numbers w, l and nf, got {size!r}") from None
    numbers = all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (w, l))
    if not numbers or not all(math.isfinite(v) for v in (w, l)):
        raise DesignError(f"{role}: needs numbers w, l and nf, got {size!r}")
    if isinstance(nf, bool) or not isinstance(nf, int):
        raise DesignError(f"{role}: needs numbers w, l and nf, with nf a whole number, got {size!r}")
    if nf < 1:
        raise DesignError(f"{role}: nf must be 1 or more, got {nf}")
    if w / nf > MAX_FINGER + 1e-9:
        raise DesignError(f"{role}: W per finger = {w / nf:.3f} um is over {MAX_FINGER} um, "
                          "so the gate must be split into more fingers")
    if l < kit.min_l - 1e-9:
        raise DesignError(f"{role}: L = {l} um is below the kit's minimum of {kit.min_l} um")
    if w / nf < kit.min_w - 1e-9:
        raise DesignError(
            f"{role}: W per finger = {w / nf:.3f} um is below the kit's minimum of {kit.min_w} um")
    # layout grid is 5 nm, so every finger must land on it
    if abs(round(w / nf / 0.005) * 0.005 - w / nf) > 1e-6 or abs(round(l / 0.005) * 0.005 - l) > 1e-6:
        raise DesignError(f"{role}: W per finger and L must be multiples of 5 nm")


def with_sizes(design, changes):
    """A copy of design with each change, CELL.ROLE=W,NF, in place of that role's width and
    finger count; a study tries sizes this way without editing the size table."""
    design = json.loads(json.dumps(design))
    for change in changes:
        name, equals, size = change.partition("=")
        cell, dot, role = name.partition(".")
        parts = size.split(",")
        if not equals or not dot or len(parts) != 2:
            raise DesignError(f"size change {change!r} is not CELL.ROLE=W,NF")
        if role not in design.get(cell, {}):
            raise DesignError(f"size change {change!r} names no role of the size table")
        try:
            w, nf = float(parts[0]), int(parts[1])
        except ValueError:
            raise DesignError(f"size change {change!r} needs a number W and a whole NF") from None
        design[cell][role] = dict(design[cell][role], w=w, nf=nf)
    return design
