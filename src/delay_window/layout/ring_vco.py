"""Ring VCO layout"""

from dataclasses import replace

from ..netlist import STAGE_OUTPUTS, Device
from . import channel
from . import rules as r
from .primitives import LANES, N_EDGE, P_EDGE, Canvas, Side, next_x, stack, taps, wells_and_implants

PORTS = ["vdd", "vss", "vctrl", "en"] + [f"ck{j}" for j in range(8)]
PHASES = [f"p{j}" for j in range(8)]
# nets routed in the channel below the NMOS strip; all others run above the PMOS strip
LOWER_NETS = {"vss", "vctrl", "sn1", "sn2", "sn3", "sn4"}
# stage order along the row and which slices run right to left; of the 96 arrangements
# this one gives the shortest phase tracks
STAGE_ORDER = ((1, False), (4, True), (2, False), (3, True))
CHANNEL_GAP = 0.7
# heights of the phase tracks over the devices, every phase four rows from its complement
PHASE_ROWS = (2.6, 1.85, 1.1, 0.35, -0.4, -1.15, -1.9, -2.65)


def home(net):
    return "n" if net in LOWER_NETS else "p"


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


def pair_entry(name, p_devices, n_devices):
    return ("stack", name, p_devices, n_devices)


def draw_entry(canvas, x, entry, tap_depth):
    if entry[0] == "taps":
        return taps(canvas, x, entry[1], tap_depth)
    _, name, p_devices, n_devices = entry
    p_side = n_side = None
    p_fingers = n_fingers = []
    if p_devices:
        p_side, p_fingers = side(p_devices)
    if n_devices:
        n_side, n_fingers = side(n_devices)
    count = max(len(p_fingers), len(n_fingers))
    lengths = {d.l for d in p_devices + n_devices}
    if len(lengths) != 1:
        raise ValueError(f"{name}: strips must share their gate length")
    gates = []
    for index in range(count):
        gates.append((p_fingers[index].gate if index < len(p_fingers) else None,
                      n_fingers[index].gate if index < len(n_fingers) else None))
    return stack(canvas, x, name, lengths.pop(), gates, p_side, n_side, home)


def jumper(canvas, first, second):
    """First metal across the gap between two neighbouring columns, on the upper lane."""
    y = LANES[0]
    half = r.CONTACT / 2 + r.MET1_MCON_END
    left, right = sorted((first.x, second.x))
    canvas.box(r.MET1, left - r.MET1_COLUMN / 2, y - half, right + r.MET1_COLUMN / 2, y + half)


def dummy(name, kind, size):
    rail = "vss" if kind == "n" else "vdd"
    return Device(name, rail, rail, rail, rail, kind, size["w"], size["l"], size["nf"])


def slice_entries(k, by_name, sizes, mirrored=False):
    """One stage slice, left to right, or right to left where mirrored."""
    s = lambda suffix: by_name[f"S{k}{suffix}"]
    entries = [("taps", f"S{k}T1")]
    entries.append(pair_entry(f"S{k}D1", [dummy(f"S{k}DP1", "p", sizes["dummy_p"])],
                              [dummy(f"S{k}DN1", "n", sizes["dummy_n"])]))
    # common centroid: A B B A for the inverters, LA LB LB LA for the latch
    a, b, la, lb = ({kind: halves(s(kind + name)) for kind in "PN"} for name in ("A", "B", "LA", "LB"))
    entries.append(pair_entry(f"S{k}AB", [a["P"][0], b["P"][0], b["P"][1], a["P"][1]],
                              [a["N"][0], b["N"][0], b["N"][1], a["N"][1]]))
    # The latch takes two strips, so that op and on each own one end region of each and
    # carry equal drain junctions.
    entries.append(pair_entry(f"S{k}L1", [la["P"][0], lb["P"][0]], [la["N"][0], lb["N"][0]]))
    entries.append(pair_entry(f"S{k}L2", [lb["P"][1], la["P"][1]], [lb["N"][1], la["N"][1]]))
    entries.append(pair_entry(f"S{k}D2", [dummy(f"S{k}DP2", "p", sizes["dummy_p"])],
                              [dummy(f"S{k}DN2", "n", sizes["dummy_n"])]))
    entries.append(pair_entry(f"S{k}WA", [s("PWA")], [s("NWA")]))
    entries.append(pair_entry(f"S{k}WB", [s("PWB")], [s("NWB")]))
    entries.append(("taps", f"S{k}T2"))
    # each output buffer sits beside its own input buffer, so every t and ck net is alike
    first, second = (int(node[1:]) for node in STAGE_OUTPUTS[k])
    buffer = lambda j, n: pair_entry(f"T{j}{n}", [by_name[f"T{j}P{n}"]], [by_name[f"T{j}N{n}"]])
    blends = lambda j: [pair_entry(f"{side}{j}", [by_name[f"{side}{j}P"]], [by_name[f"{side}{j}N"]])
                        for side in "LR"]
    # the buffer pairs keep their order in a mirrored slice, so t always jumps one gap
    entries += [(buffer(first, 1), buffer(first, 2))] + blends(first)
    entries += blends(second) + [(buffer(second, 1), buffer(second, 2))]
    entries = entries[::-1] if mirrored else entries
    return [part for entry in entries for part in (entry if isinstance(entry[0], tuple) else (entry,))]


def bias_entries(by_name):
    """Bias branch, enable inverter and the starving devices of every stage."""
    entries = [("taps", "BT"),
               pair_entry("bias", [by_name["BP"]], [by_name["BN"]]),
               pair_entry("bias_floor", [], [by_name["BF"]]),
               pair_entry("enable", [by_name["EP"]], [by_name["EN"]])]
    for k in range(1, 5):
        entries.append(("taps", f"S{k}T0"))
        entries.append(pair_entry(f"S{k}starve", [by_name[f"S{k}PS"]], [by_name[f"S{k}NS"]]))
        entries.append(pair_entry(f"S{k}floor", [], [by_name[f"S{k}NF"]]))
    return entries


def check_placement(devices, entries):
    placed = []
    for entry in entries:
        if entry[0] == "stack":
            placed += [d.name for d in entry[2] + entry[3]]
    base = [name[:-2] if name[-2:] in ("_1", "_2") else name for name in placed]
    missing = {d.name for d in devices} - set(base)
    if missing:
        raise ValueError(f"devices left out of the placement: {', '.join(sorted(missing))}")
    for d in devices:
        count = base.count(d.name)
        if count not in (1, 2) or (count == 2 and f"{d.name}_1" not in placed):
            raise ValueError(f"{d.name} is placed {count} times")


def draw_ring(devices, design, kit, order=None):
    """Draw ring_vco from its netlist devices; return the canvas, items and tracks."""
    sizes = design["ring_vco"]
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    by_name = {d.name: replace(d, model=kinds[d.model]) for d in devices}
    entries = bias_entries(by_name)
    for k, mirrored in order or STAGE_ORDER:
        entries += slice_entries(k, by_name, sizes, mirrored)
    entries.append(("taps", "END"))
    check_placement(list(by_name.values()), entries)

    canvas = Canvas("ring_vco")
    items, x = [], 0.0
    for entry in entries:
        item = draw_entry(canvas, x, entry, kit.min_w)
        items.append(item)
        x = next_x(item)
    wells_and_implants(canvas, items)

    # each input buffer drives its output buffer through a jumper across the gap
    local = set()
    for j in range(8):
        net = f"t{j}"
        ends = [c for item in items for c in item.columns if c.net == net]
        if len(ends) != 2 or abs(ends[0].x - ends[1].x) > 1.0:
            raise ValueError(f"{net} does not join neighbouring buffers")
        jumper(canvas, *ends)
        local.add(net)

    # phases run over the devices, so their risers stay short
    phase_columns = [c for item in items for c in item.columns if c.net in PHASES]
    phase_tracks = channel.over_row(phase_columns, PHASES, PHASE_ROWS)
    channel.draw(canvas, phase_columns, phase_tracks)
    channel.label(canvas, phase_tracks, PHASES)

    columns = {"p": [], "n": []}
    for item in items:
        for column in item.columns:
            if column.net not in PHASES and column.net not in local:
                columns["p" if column.up else "n"].append(column)
    points = {kind: [(c.net, c.x) for c in columns[kind]] for kind in columns}
    spans = {kind: channel.spans_of(points[kind]) for kind in columns}
    crossers = channel.pick_crossers(spans["n"], spans["p"])
    for kind in columns:
        points[kind] += [(net, x) for net, x in crossers]

    depth_p = max(item.p_depth for item in items)
    depth_n = max(item.n_depth for item in items)
    tracks = {
        "p": channel.assign_tracks(points["p"], wide={"vdd": 1.0}, floor=P_EDGE + depth_p + CHANNEL_GAP),
        "n": channel.assign_tracks(points["n"], wide={"vss": 1.0},
                                   floor=-(N_EDGE + depth_n + CHANNEL_GAP), direction=-1),
    }
    for kind in columns:
        channel.draw(canvas, columns[kind], tracks[kind])
        channel.label(canvas, tracks[kind], [net for net in PORTS if net in tracks[kind]
                                             and (kind == "p" or net not in tracks["p"])])
    channel.draw_crossers(canvas, crossers, tracks["n"], tracks["p"])
    tracks["phases"] = phase_tracks
    return canvas, items, tracks
