"""Placer entries"""

from dataclasses import dataclass, replace

from ..netlist import Device
from .primitives import Side, stack, taps


@dataclass
class Pair:
    """A PMOS strip over an NMOS strip; either list may be empty."""
    name: str
    p: list
    n: list


@dataclass
class Taps:
    """A well tap over a substrate tap; where join is set, its columns also tie the rail
    tracks on both sides of a single-strip row."""
    name: str
    p: bool = True
    n: bool = True
    join: bool = False


@dataclass
class Gap:
    """Room left empty in a row, where another cell drawn on the same frame has an item."""
    name: str
    width: float


def halves(device):
    half = replace(device, w=device.w / 2, nf=device.nf // 2)
    return replace(half, name=device.name + "_1"), replace(half, name=device.name + "_2")


def regions_for(devices):
    """Source and drain nets along a strip whose fingers are the given single-finger
    devices in order, each sharing a region with its neighbour. Sources are tried on
    the outside first."""

    def extend(regions, rest):
        if not rest:
            return regions
        device = rest[0]
        for near, far in ((device.source, device.drain), (device.drain, device.source)):
            if near == regions[-1]:
                found = extend(regions + [far], rest[1:])
                if found:
                    return found
        return None

    first = devices[0]
    for start in ((first.source, first.drain), (first.drain, first.source)):
        found = extend(list(start), devices[1:])
        if found:
            return found
    raise ValueError(f"no chain of shared regions along {[d.name for d in devices]}")


def fingers(device):
    """A device as nf single-finger devices."""
    one = replace(device, w=device.w / device.nf, nf=1)
    names = [f"{device.name}_f{i}" for i in range(device.nf)] if device.nf > 1 else [device.name]
    return [replace(one, name=name) for name in names]


def side(devices):
    widths = {round(d.w / d.nf, 4) for d in devices}
    if len(widths) != 1:
        raise ValueError(f"fingers of unequal width on one strip: {[d.name for d in devices]}")
    split = [f for d in devices for f in fingers(d)]
    return Side(widths.pop(), regions_for(split), [f.name for f in split]), split


def dummy(name, kind, size):
    rail = "vss" if kind == "n" else "vdd"
    return Device(name, rail, rail, rail, rail, kind, size["w"], size["l"], size["nf"])


def draw_entry(canvas, x, entry, tap_depth):
    if isinstance(entry, Taps):
        return taps(canvas, x, entry.name, tap_depth, entry.p, entry.n)
    p_side = n_side = None
    p_fingers = n_fingers = []
    if entry.p:
        p_side, p_fingers = side(entry.p)
    if entry.n:
        n_side, n_fingers = side(entry.n)
    count = max(len(p_fingers), len(n_fingers))
    lengths = {d.l for d in entry.p + entry.n}
    if len(lengths) != 1:
        raise ValueError(f"{entry.name}: strips must share their gate length")
    gates = []
    for index in range(count):
        gates.append((p_fingers[index].gate if index < len(p_fingers) else None,
                      n_fingers[index].gate if index < len(n_fingers) else None))
    return stack(canvas, x, entry.name, lengths.pop(), gates, p_side, n_side)


def check_placement(devices, entries):
    """Every device of the netlist is placed once, or as its two halves."""
    placed = [d.name for entry in entries if isinstance(entry, Pair) for d in entry.p + entry.n]
    base = [name[:-2] if name[-2:] in ("_1", "_2") else name for name in placed]
    missing = {d.name for d in devices} - set(base)
    if missing:
        raise ValueError(f"devices left out of the placement: {', '.join(sorted(missing))}")
    for d in devices:
        count = base.count(d.name)
        if count not in (1, 2) or (count == 2 and f"{d.name}_1" not in placed):
            raise ValueError(f"{d.name} is placed {count} times")


def replace_model(device, kinds):
    """The device with its kit model named by its kind, n or p, as the placer draws it."""
    return replace(device, model=kinds[device.model])
