"""AND-OR gate"""

import math

from ..layout import rules as r
from ..layout.placer import Pair, Taps, check_placement, dummy, replace_model
from ..layout.primitives import N_EDGE, P_EDGE, Canvas
from ..layout.record import CellRecord
from ..layout.rules import snap
from ..layout.rows import TRACK_END, TRACK_GAP, Channel, Row, build, join, plan

NAME = "ao22"
PORTS = ["vdd", "vss", "a1", "a2", "b1", "b2", "y"]
ROLES = {"aoi_n": "n", "aoi_p": "p", "out_n": "n", "out_p": "p"}
# PMOS and NMOS drawn with shared gates
SAME_FINGERS = [("aoi_n", "aoi_p"), ("out_n", "out_p")]

# the static gates share one frame, so that they abut in a row on common rails
FAMILY = ("ao22", "and2", "driver", "inverter")
ROW = "gates"
OUTPUT = "y"
# track heights over each strip, counted out from its edge at the gate contact lanes; the
# first keeps its second metal clear of the pads that vias from above put on those lanes
FIRST_LEVEL = 0.21
LEVEL_PITCH = r.TRACK_PITCH
# room on each side for this many levels, whatever the fingers
LEVELS = 2
VIA_PAD = r.VIA_SIZE / 2 + r.VIA_MET_END
# a track between the strips keeps this far along the row from an input's gate column
INPUT_ROOM = 0.6


def context(design):
    return {}


def entries(devices):
    """a1 and b1 next to x in both strips: vdd|pm|vdd over vss|na|x, then pm|x|pm over
    vss|nb|x, so that every x terminal of the NMOS strips ends a strip beside the inverter."""
    d = {device.name: device for device in devices}
    return [
        Taps("T"),
        Pair("A", [d["PA2"], d["PA1"]], [d["NA2"], d["NA1"]]),
        Pair("B", [d["PB2"], d["PB1"]], [d["NB2"], d["NB1"]]),
        Pair("O", [d["PO"]], [d["NO"]]),
    ]


def draw(devices, design, kit, library, records):
    return draw_gate(NAME, PORTS, entries, devices, design, kit, library)


def stackup(row, nets):
    return [
        Channel("bottom", ["vss"], wide={"vss": 0.8}, full={"vss"}),
        Row(ROW, row, up={"vdd"}, down={"vss"}, band=set(nets) - {"vdd", "vss"}),
        Channel("top", ["vdd"], wide={"vdd": 0.8}, full={"vdd"}),
    ]


def frame(design, kit):
    """Row origin and rail heights of the family: deep enough for the widest finger of any
    of its cells, and for LEVELS tracks over each strip."""
    room = FIRST_LEVEL + (LEVELS - 1) * LEVEL_PITCH + VIA_PAD
    depth = {"p": room, "n": room}
    # read each role's kind from the end of its name, as every cell's ROLES has it, because
    # the other gates' modules import this one
    for name in FAMILY:
        for role, size in design[name].items():
            kind = role.rpartition("_")[2]
            if kind not in depth:
                raise ValueError(f"{name}.{role}: the frame needs role names that end in _n or _p")
            depth[kind] = max(depth[kind], size["w"] / size["nf"])
    deepest = Pair("deepest", [dummy("P", "p", {"w": depth["p"], "l": kit.min_l, "nf": 1})],
                   [dummy("N", "n", {"w": depth["n"], "l": kit.min_l, "nf": 1})])
    return plan(stackup([Taps("T"), deepest], ()), kit.min_w)


def draw_gate(name, ports, entries, devices, design, kit, library):
    """One row of a static gate on the family's frame, with its inputs pinned on their gate
    columns, its output on a track over the row and the rails in the channels."""
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices]
    row = entries(devices)
    check_placement(devices, row)
    nets = {net for device in devices for net in (device.drain, device.gate, device.source)}

    canvas = Canvas(name, library)
    built = build(canvas, stackup(row, nets), kit.min_w, frame=frame(design, kit))
    record = CellRecord(name, canvas, outline=(0.0, 0.0, built.width, built.height), built=built)
    inputs = [net for net in ports if net not in ("vdd", "vss", OUTPUT)]
    route(name, canvas, built, inputs)

    # pin the inputs, the output and the rails
    for net in inputs:
        column, = [c for c in built.columns[ROW] if c.net == net]
        record.pin(net, "met1", column.x - 0.115, column.low, column.x + 0.115, column.high)
    track = next(built.tracks[side][OUTPUT] for side in ("middle", "p", "n") if OUTPUT in built.tracks[side])
    record.pin(OUTPUT, "met2", track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)
    for channel, net in (("top", "vdd"), ("bottom", "vss")):
        track = built.tracks[channel][net]
        record.pin(net, "met2", 0.2, track.y - track.width / 2, 0.6, track.y + track.width / 2)
    return record


def route(name, canvas, built, inputs):
    """Second-metal tracks over the row for the output and for every inner net of more than
    one column, kept in built.tracks under p, n and middle. A net stays over the PMOS strip,
    over the NMOS strip or between them where its columns allow; a net on both strips takes
    a track over each, both joined to a column that crosses the row (a shared terminal or
    a gate column). Each track takes the first free level of its side, left to right."""
    origin = built.rows[ROW]
    low, high = built.frame[2][ROW]
    items = built.items[ROW]
    columns = built.columns[ROW]
    gate_x = {round(c.x, 4) for c in columns if not any(i.x0 <= c.x <= i.x1 for i in items)}
    input_x = [c.x for c in columns if c.net in inputs]

    def side(column):
        if round(column.x, 4) in gate_x or column.low < origin < column.high:
            return "cross"
        return "p" if column.low > origin else "n"

    # list the tracks each net needs, with the sides it may take
    wants = []
    for net in sorted({c.net for c in columns} - {"vdd", "vss"} - set(inputs)):
        own = {"p": [], "n": [], "cross": []}
        for column in columns:
            if column.net == net:
                own[side(column)].append(column)
        if sum(map(len, own.values())) < 2 and net != OUTPUT:
            stub(canvas, next(c for c in columns if c.net == net))
            continue
        crossing = own["cross"]
        if own["p"] and own["n"]:
            if not crossing:
                raise ValueError(f"{name}: {net} lies on both strips, and no column of it crosses the row")
            middle = sum(c.x for c in own["n"]) / len(own["n"])
            wants.append((net, ["p"], own["p"] + crossing))
            wants.append((net, ["n"], own["n"] + [min(crossing, key=lambda c: abs(c.x - middle))]))
        elif own["p"] or own["n"]:
            kind = "p" if own["p"] else "n"
            wants.append((net, [kind], own[kind] + crossing))
        else:
            left, right = min(c.x for c in crossing), max(c.x for c in crossing)
            clear = not any(left - INPUT_ROOM < x < right + INPUT_ROOM for x in input_x)
            wants.append((net, ["middle", "p", "n"] if clear else ["p", "n"], crossing))

    # give each track the first free level of its side, left to right
    built.tracks.update(p={}, n={}, middle={})
    taken = {"p": [], "n": [], "middle": []}
    for net, sides, joined in sorted(wants, key=lambda want: min(c.x for c in want[2])):
        left, right = min(c.x for c in joined), max(c.x for c in joined)
        for kind in sides:
            y = level(kind, origin, taken[kind], left, right)
            if y is not None and low <= y - VIA_PAD and y + VIA_PAD <= high:
                break
        else:
            raise ValueError(f"{name}: no room over the row for a track of {net}")
        taken[kind].append((y, left, right))
        built.tracks[kind][net] = join(canvas, joined, y)


def stub(canvas, column):
    """A lone terminal's first metal grown about its middle to the rules' minimum area,
    which one contact on the narrowest strip does not reach."""
    height = math.ceil(r.MET1_AREA / r.MET1_COLUMN / (2 * r.GRID)) * 2 * r.GRID
    if column.high - column.low >= height:
        return
    middle = snap((column.low + column.high) / 2)
    canvas.box(r.MET1, column.x - r.MET1_COLUMN / 2, middle - height / 2, column.x + r.MET1_COLUMN / 2,
               middle + height / 2)


def level(kind, origin, taken, left, right):
    """Height of the first level of a side that holds no track near left to right; None
    where the side has none."""
    reach = 2 * TRACK_END + TRACK_GAP
    for index in range(1 if kind == "middle" else 20):
        if kind == "middle":
            y = origin
        else:
            offset = FIRST_LEVEL + index * LEVEL_PITCH
            y = origin + P_EDGE + offset if kind == "p" else origin - N_EDGE - offset
        if not any(abs(y - other) < 1e-6 and left - reach < b and a - reach < right for other, a, b in taken):
            return round(y, 4)
    return None
