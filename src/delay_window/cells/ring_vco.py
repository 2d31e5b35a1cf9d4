"""Ring VCO"""

import sys
from dataclasses import replace

from ..layout import rules as r
from ..layout.placer import Pair, Taps, check_placement, replace_model
from ..layout.primitives import Canvas, via_stack
from ..layout.record import CellRecord, transform
from ..layout.rows import Channel, Row, Track, band_level, build
from ..netlist import parse, render
from . import blend as blend_cell
from . import blend_dummy

PORTS_OF = {"blend": blend_cell.PORTS, "blend_dummy": blend_dummy.PORTS}

NAME = "ring_vco"
# the outputs that the detector takes: ck4 is clk_int and ck0 its complement's dummy load,
# b3 and b4 start and end A, and b0 and b7 are their blends' other outputs
OUTPUTS = ["ck0", "ck4", "b0", "b3", "b4", "b7"]
# vn and vbp are the starving bias, which the delay line shares
PORTS = ["vdd", "vss", "vctrl", "en", "vn", "vbp"] + OUTPUTS
ROLES = {
    "bias_n": "n", "bias_floor_n": "n", "bias_p": "p",
    "enable_n": "n", "enable_p": "p",
    "pass_n": "n", "pass_p": "p", "cut_n": "n", "cut_p": "p",
}
# devices drawn one over the other in the bias block share a gate length
SAME_LENGTH = [("bias_n", "bias_p"), ("pass_n", "pass_p"), ("cut_n", "cut_p")]
SAME_FINGERS = [("enable_n", "enable_p")]

# ring node p(j) is output op or on of a stage; p(j+1) lags p(j) by one stage delay
STAGE_OUTPUTS = {1: ("p0", "p4"), 2: ("p5", "p1"), 3: ("p2", "p6"), 4: ("p7", "p3")}


def stages():
    result = []
    for k in range(1, 5):
        op, on = STAGE_OUTPUTS[k]
        # crossed feedback from stage 4
        ip, inn = (STAGE_OUTPUTS[4][1], STAGE_OUTPUTS[4][0]) if k == 1 else STAGE_OUTPUTS[k - 1]
        # stage 1 is held by en low with op high and on low; the others keep their switches off
        en, enb = ("en", "enb") if k == 1 else ("vdd", "vss")
        result.append({"k": k, "op": op, "on": on, "ip": ip, "in": inn, "en": en, "enb": enb})
    return result


# the blend cells whose outputs the macro uses: b0 with b4, b3 with b7, and ck0 with ck4;
# the other five positions hold blend_dummy on the same nodes
WHOLE = ("I0", "I3", "J1")


def context(design):
    return {"stages": stages(), "outputs": OUTPUTS, "whole": WHOLE}


# The tiles stand in two rows of two, on one shared vss rail: stages 1 and 2 over stages 4
# and 3, the right-hand tiles mirrored and the lower row upside down, so that the ring turns
# into itself under a half turn. The cores meet in the middle and the starving devices stand
# at the outer ends. Links 1-2 and 3-4 run along a row over the load's core; links 2-3 and
# 4-1 rise or fall straight to the load's row. Tile k: x origin index (0 left, 2 right),
# mirrored, upside down.
PLACES = {1: (0, False, False), 2: (2, True, False), 3: (2, True, True), 4: (0, False, True)}
# band heights of the links over the tiles; the tiles' own outputs take heights 4 and 2, and
# complementary nodes never take neighbouring heights where they run side by side
LINK_ROWS = {"p0": 5, "p4": 1, "p2": 5, "p6": 1, "p7": 0, "p3": 3, "p5": 0, "p1": 3}
# blends over the upper cores and under the lower ones, two over each core: (name, row,
# position from the middle outwards, left or right). The interpolating blend of stages k and
# k+1 stands over stage k+1, and the joined blend of stage k next to it over stage k.
BLENDS = {
    "J1": ("top", 0, "left"), "I3": ("top", 1, "left"),
    "J2": ("top", 0, "right"), "I0": ("top", 1, "right"),
    "J4": ("bottom", 0, "left"), "I2": ("bottom", 1, "left"),
    "J3": ("bottom", 0, "right"), "I1": ("bottom", 1, "right"),
}
# fourth-metal verticals: two 0.33 um via pads at one height keep 0.3 um apart at this pitch
PITCH = 0.65
# a drop moved off its pin moves by a pad and a space, and keeps its third-metal pad (0.64 um)
# a space from every other pin's
STUB = 0.65
STUB_ROOM = 0.95
# the farthest that a track runs on past its end to reach a blend pin
REACH = 5.0
# a tie's vertical is as wide as a via pad, so it keeps a pad and a space from the next
TIE_PITCH = 0.95
# third-metal straps at the left end, where the lower row has no bias block: the far rails of
# both blend rows to the shared vss, and the lower row's vdd, vn and vbp to the bias block's
STRAPS = {"vss": 0.6, "vdd": 1.3, "vn": 2.0, "vbp": 2.7}


def bias_stackup(devices, tile):
    """The bias branch and enable inverter, in a row and channels that line up with the tile's."""
    d = {device.name: device for device in devices}
    core = [
        Taps("TB"),
        Pair("bias", [d["BP"]], [d["BN"]]),
        Pair("bias_floor", [], [d["BF"]]),
        Pair("cut", [d["CP"]], [d["CN"]]),
        Pair("pass", [d["TP"]], [d["TN"]]),
        Pair("enable", [d["EP"]], [d["EN"]]),
    ]
    channels = {part.name: renamed_channel(part) for part in tile if isinstance(part, Channel)}
    return [
        channels["bottom"],
        Row("core", core, up={"vbp", "vdd"}, down={"vss", "en", "enb", "vctrl", "vn"}),
        channels["top"],
    ]


# The tile's vctrl track carries vn in the ring, and the bias block takes the port vctrl on
# the height of the tile's sn track, which the bias block does not use; the bias block's
# tracks keep the tile's heights, so that the tracks of vn and the rails join by abutment.
RENAMED = {"bottom": {"vctrl": "vn", "sn": "vctrl"}}


def renamed_channel(channel):
    """A tile's channel with its nets named as in the bias block."""
    names = RENAMED.get(channel.name, {})
    name = lambda net: names.get(net, net)
    return replace(channel, nets=[name(n) for n in channel.nets],
                   wide={name(n): w for n, w in channel.wide.items()}, full={name(n) for n in channel.full})


def renamed_frame(frame, dy=0.0):
    """The tile's frame with the heights of its tracks under the bias block's names, raised
    by dy."""
    origins, levels, extents, height = frame
    levels = {channel: {RENAMED.get(channel, {}).get(net, net): y + dy for net, y in nets.items()}
              for channel, nets in levels.items()}
    origins = {row: y + dy for row, y in origins.items()}
    extents = {row: (low + dy, high + dy) for row, (low, high) in extents.items()}
    return origins, levels, extents, height + dy


class Placement:
    """Where each tile stands: tile coordinates to ring coordinates."""

    def __init__(self, x0, width, height):
        self.x0, self.width, self.height = x0, width, height

    def origin(self, k):
        index, flip_x, flip_y = PLACES[k]
        return self.x0 + index * self.width, self.height, flip_x, flip_y

    def x(self, k, x):
        ox, _, flip_x, _ = self.origin(k)
        return ox - x if flip_x else ox + x

    def y(self, k, y):
        _, oy, _, flip_y = self.origin(k)
        return oy - y if flip_y else oy + y

    def track(self, k, track):
        left, right = sorted((self.x(k, track.left), self.x(k, track.right)))
        return Track(track.net, left, right, self.y(k, track.y), track.width)

    def column(self, k, column, net):
        low, high = sorted((self.y(k, column.low), self.y(k, column.high)))
        return replace(column, x=self.x(k, column.x), low=low, high=high, net=net)

    def upper(self, k):
        return not PLACES[k][2]


def draw(devices, design, kit, library, records):
    tile, blend = records["vco_stage"], records["blend"]
    cells = {"blend": blend, "blend_dummy": records["blend_dummy"]}
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices if device.model in kinds]
    canvas = Canvas(NAME, library)
    width, height = tile.outline[2], tile.outline[3]

    # bias block at the left end of the upper row, on the tile's frame
    parts = bias_stackup(devices, tile.built.stackup)
    check_placement(devices, [e for part in parts if hasattr(part, "entries") for e in part.entries])
    bias = build(canvas, parts, kit.min_w, frame=renamed_frame(tile.built.frame, height))
    x0 = bias.width
    at = Placement(x0, width, height)
    for k in PLACES:
        ox, oy, flip_x, flip_y = at.origin(k)
        canvas.place(tile.canvas, ox, oy, flip_x=flip_x, flip_y=flip_y)
    stages = {s["k"]: s for s in context(design)["stages"]}
    levels = {**tile.built.levels["bottom"], **tile.built.levels["top"]}

    # en and enb run from the enable inverter into stage 1, which stands beside it
    for net in ("en", "enb"):
        track = tile.built.tracks["bottom"][net]
        start = bias.tracks["bottom"][net].right
        y = at.y(1, levels[net])
        canvas.box(r.MET2, start - 0.2, y - r.TRACK / 2, at.x(1, track.right), y + r.TRACK / 2)

    # blends: the upper row upside down over the upper tiles' vdd rail, the lower row upright
    # under the lower tiles' vdd rail
    bwidth, bheight = blend.outline[2], blend.outline[3]
    middle = x0 + width
    rows = {"top": (2 * height + bheight, True), "bottom": (-bheight, False)}
    blends = {i.name: i for i in parse_instances(design, kit)}
    instances, pins = {}, {}
    for name, (row, index, side) in BLENDS.items():
        yb, flip_y = rows[row]
        flip_x = side == "right"
        # the rows stand half a pitch right and left of the middle, so that the pins of a
        # blend over a tile and of the one under the tile below stand a pitch apart, and the
        # verticals between the rows pass the lower blend's drops
        centre = middle + (PITCH / 2 if row == "top" else -PITCH / 2)
        origin = centre + (index + 1) * bwidth if flip_x else centre - (index + 1) * bwidth
        instances[name] = (origin, yb, flip_x, flip_y)
        cell = cells[blends[name].cell]
        canvas.place(cell.canvas, origin, yb, flip_x=flip_x, flip_y=flip_y)
        ports = dict(zip(PORTS_OF[blends[name].cell], blends[name].nets))
        for port, pin in cell.pins.items():
            pins[(name, port)] = (ports[port], transform(pin.box, origin, yb, flip_x, flip_y))

    # a joined blend takes one node on both a and b, so b is tied to a at the blend
    for name, (origin, yb, flip_x, flip_y) in instances.items():
        if name.startswith("J"):
            tie_inputs(canvas, cells[blends[name].cell], origin, yb, flip_x, flip_y)

    # links: each node on one band height from its driver to its load's gate column. Along a
    # row (stages 1 to 2 and 3 to 4) the link runs on third metal from the driver's nearest
    # output column; between the rows (2 to 3 and 4 to 1) a fourth-metal vertical leaves the
    # driver's own output track where the interpolating blend over the load takes the node,
    # passes the load's band, where a third-metal piece takes it to the gate column, and runs
    # on to that blend's pin.
    columns = tile.built.columns["core"]
    half = r.LINK / 2
    owns = {stage[port]: at.track(k, tile.built.tracks["band"][port])
            for k, stage in stages.items() for port in ("op", "on")}
    segments, taken, done = {}, [], set()
    for k, stage in stages.items():
        for port in ("op", "on"):
            net = stage[port]
            load, load_port = next((j, p) for j, s in stages.items() for p in ("ip", "in") if s[p] == net)
            gates = [at.column(load, c, net) for c in columns if c.net == load_port]
            if len(gates) != 1:
                raise ValueError(f"the ring takes a tile whose inverters stand in one strip, with one "
                                 f"gate column a side; this tile has {len(gates)} of {load_port}")
            gate = gates[0]
            own = owns[net]
            y = at.y(load, band_level(tile.built, "core", LINK_ROWS[net]))
            if at.upper(k) == at.upper(load):
                outputs = [at.column(k, c, net) for c in columns if c.net == port]
                start = min(outputs, key=lambda c: abs(c.x - gate.x))
                ends = (start.x, gate.x)
                for end in (start, gate):
                    riser(canvas, end, y)
            else:
                # the interpolating blend over or under the load that takes this node
                found = next(((key, value) for key, value in pins.items()
                              if key[0].startswith("I") and value[0] == net and key[1] in ("a", "an")
                              and (value[1][1] > height) == at.upper(load)), None)
                if found is None:
                    raise ValueError(f"no interpolating blend on the side of stage {load} takes {net}")
                (name, pin_port), (_, box) = found
                x = round((box[0] + box[2]) / 2, 3)
                pin_y = (box[1] + box[3]) / 2
                if not covers_x(own, x):
                    own = run_on(canvas, own, x, [t for n, t in owns.items() if n != net])
                    if own is None:
                        raise ValueError(f"{net}: no track can run on to the pin of {name}")
                low, high = sorted((own.y, pin_y))
                if free([x], low, high, taken) is None:
                    raise ValueError(f"no room for the link of {net}")
                via_stack(canvas, x, own.y, 2, 4)
                via_stack(canvas, x, y, 3, 4)
                via_stack(canvas, x, pin_y, 1, 4)
                pad = r.STACK[4][1] / 2
                canvas.box(r.MET4, x - r.MET4_WIDTH / 2, low - pad, x + r.MET4_WIDTH / 2, high + pad)
                riser(canvas, gate, y)
                ends = (x, gate.x)
                done.add((name, pin_port))
            track = Track(net, min(ends) - 0.32, max(ends) + 0.32, y, r.LINK)
            canvas.box(r.MET3, track.left, y - half, track.right, y + half)
            segments[net] = [track, own]

    # drops on fourth metal from every node to the other blend inputs it feeds, from the
    # nearest of its tracks on the blend's side of the vss rail
    for (name, port), (net, box) in sorted(pins.items()):
        if port not in ("a", "b", "an", "bn") or (name.startswith("J") and port in ("b", "bn")):
            continue
        if (name, port) in done:
            continue
        x = round((box[0] + box[2]) / 2, 3)
        y = (box[1] + box[3]) / 2
        near = sorted((t for t in segments[net] if (t.y > height) == (y > height)),
                      key=lambda t: abs(t.y - y))
        if not near:
            raise ValueError(f"{name}.{port}: {net} has no track on the blend's side")
        if not any(covers_x(t, x) for t in near):
            # a pin just past the end of a track: run the track on to it
            others = [t for key, pair in segments.items() if key != net for t in pair]
            for index, track in enumerate(near):
                grown = run_on(canvas, track, x, others)
                if grown is not None:
                    segments[net][segments[net].index(track)] = near[index] = grown
                    break
            else:
                raise ValueError(f"{name}.{port} at x = {x:.2f} lies over no track of {net}")
        # where the pin's own x is taken, the drop lands on a short stub beside the pin, as far
        # from the blend's other pins as its via pads need
        pin = x
        others = [(b[0] + b[2]) / 2 for (n, p), (_, b) in pins.items()
                  if (n, p) != (name, port) and p in ("a", "b", "an", "bn") and abs((b[1] + b[3]) / 2 - y) < 0.1]
        for shift, source in ((shift, t) for shift in (0.0, STUB, -STUB, 2 * STUB, -2 * STUB)
                              for t in near):
            x = round(pin + shift, 3)
            if shift and any(abs(x - other) < STUB_ROOM for other in others):
                continue
            if covers_x(source, x) and free([x], min(source.y, y), max(source.y, y), taken) is not None:
                break
        else:
            raise ValueError(f"no room for the drop to {name}.{port}")
        via_stack(canvas, pin, y, 1, 2)
        if x != pin:
            canvas.box(r.MET2, min(x, pin) - 0.23, y - r.TRACK / 2, max(x, pin) + 0.23, y + r.TRACK / 2)
        via_stack(canvas, x, source.y, 3 if source.width == r.LINK else 2, 4)
        via_stack(canvas, x, y, 2, 4)
        pad = r.STACK[4][1] / 2
        canvas.box(r.MET4, x - r.MET4_WIDTH / 2, min(source.y, y) - pad, x + r.MET4_WIDTH / 2, max(source.y, y) + pad)

    for net, (track, _) in segments.items():
        for other, (second, _) in segments.items():
            if other < net and second.y == track.y and second.left - 0.14 < track.right and track.left - 0.14 < second.right:
                raise ValueError(f"links {net} and {other} overlap on one band height")

    # the stages other than the first hold en at vdd and enb at vss: enb drops to vss inside
    # its channel, and en rises to vdd over the starving devices, where no link runs; both
    # on third metal
    starving = [item for item in tile.built.items["core"] if item.name == "S"][0]
    ties = {"enb": ("vss", None), "en": ("vdd", (starving.x0 + 0.6, starving.x1 - 0.6))}
    used = []
    for k in (2, 3, 4):
        for net, (rail, span) in ties.items():
            track = tile.built.tracks["bottom"][net]
            if span is None:
                centre = (track.left + track.right) / 2
                local = [centre + sign * step * 0.05 for step in range(120) for sign in (1, -1)]
                local = [x for x in local if 0.6 < x < width - 0.6]
            else:
                local = [span[1] - step * 0.05 for step in range(int((span[1] - span[0]) / 0.05))]
            ya, yb = sorted((at.y(k, levels[net]), at.y(k, levels[rail])))
            x = free([at.x(k, c) for c in local], ya, yb, used, pitch=TIE_PITCH)
            if x is None:
                raise ValueError(f"no room for the {net} tie of stage {k}")
            ends = sorted((x, at.x(k, (track.left + track.right) / 2)))
            yt = at.y(k, levels[net])
            canvas.box(r.MET2, ends[0] - 0.2, yt - r.TRACK / 2, ends[1] + 0.2, yt + r.TRACK / 2)
            layer, pad, tall = r.STACK[3]
            for yy in (ya, yb):
                via_stack(canvas, x, yy, 2, 3)
            canvas.box(layer, x - pad / 2, ya - tall / 2, x + pad / 2, yb + tall / 2)

    # rails and bias at the left end. The far rail of each blend row runs on to the left end,
    # the lower row's vdd, vn and vbp run on under the bias block, and third-metal straps join
    # them to the bias block's tracks of the same net
    far = {}
    for row, (yb, flip_y) in rows.items():
        rail = blend.built.tracks["bottom"]["vss"]
        y = yb - rail.y if flip_y else yb + rail.y
        right = max(o if fx else o + bwidth for o, b, fx, _ in instances.values() if b == yb)
        canvas.box(r.MET2, 0.2, y - rail.width / 2, right, y + rail.width / 2)
        far[row] = y
    lower = {net: at.y(4, level) for net, level in (("vdd", levels["vdd"]), ("vn", levels["vctrl"]),
                                                    ("vbp", levels["vbp"]))}
    upper = {"vdd": bias.tracks["top"]["vdd"], "vn": bias.tracks["bottom"]["vn"], "vbp": bias.tracks["top"]["vbp"]}
    for net, y in lower.items():
        track = tile.built.tracks["top" if net != "vn" else "bottom"]["vctrl" if net == "vn" else net]
        canvas.box(r.MET2, STRAPS[net] - 0.3, y - track.width / 2, x0 + 0.5, y + track.width / 2)
        strap(canvas, STRAPS[net], y, upper[net].y)
    strap(canvas, STRAPS["vss"], far["bottom"], far["top"], via_at=[bias.tracks["bottom"]["vss"].y])

    record = CellRecord(NAME, canvas, outline=(0.0, -bheight, middle + width, 2 * height + bheight))
    # the ring nodes are labelled for the benches' probes
    for net, (track, _) in segments.items():
        record.label(net, "met3", (track.left + track.right) / 2, track.y)
    for (name, port), (net, box) in pins.items():
        if port in ("y", "yn"):
            x = (box[0] + box[2]) / 2
            record.pin(net, "met2", x - 0.2, box[1], x + 0.2, box[3])
    for channel, net in (("top", "vdd"), ("bottom", "vss"), ("bottom", "vctrl"), ("bottom", "en"),
                         ("bottom", "vn"), ("top", "vbp")):
        track = bias.tracks[channel][net]
        y = track.y
        record.pin(net, "met2", track.right - 0.6, y - track.width / 2, track.right - 0.2, y + track.width / 2)
    return record


def riser(canvas, column, y):
    """A column's first metal run on to height y, with a via stack up to third metal there."""
    canvas.box(r.MET1, column.x - r.MET1_COLUMN / 2, min(column.low, y), column.x + r.MET1_COLUMN / 2,
               max(column.high, y))
    via_stack(canvas, column.x, y, 1, 3)


def covers_x(track, x):
    return track.left + 0.2 <= x <= track.right - 0.2


def run_on(canvas, track, x, others):
    """The track run on by less than REACH to cover x, drawn, where no other net's track of
    its height is in the way; None where it cannot."""
    left, right = min(track.left, x - 0.25), max(track.right, x + 0.25)
    if right - left - (track.right - track.left) >= REACH:
        return None
    if any(other.y == track.y and other.right + 0.3 >= left and other.left - 0.3 <= right for other in others):
        return None
    layer = r.MET3 if track.width == r.LINK else r.MET2
    canvas.box(layer, left, track.y - track.width / 2, right, track.y + track.width / 2)
    return replace(track, left=left, right=right)


def tie_inputs(canvas, cell, origin, yb, flip_x, flip_y):
    """A joined blend's b joined to its a, and bn to its an, on second metal at the blend."""
    for first, (second, row) in blend_cell.TIES.items():
        level = band_level(cell.built, "blend", row)
        ends = []
        for port in (first, second):
            local = cell.pins[port].box
            centre = (local[0] + local[2]) / 2
            low, high = sorted((local[1], local[3]))
            ring_x = origin - centre if flip_x else origin + centre
            ends.append(ring_x)
            ring_y = yb - level if flip_y else yb + level
            # the first input also takes a drop, whose pad on the gate lane the tie meets
            if port == first and abs(level - (low + high) / 2) < 0.3:
                continue
            column = (centre - 0.115, min(low, level - 0.16), centre + 0.115, max(high, level + 0.16))
            canvas.box(r.MET1, *transform(column, origin, yb, flip_x, flip_y))
            via_stack(canvas, ring_x, ring_y, 1, 2)
        canvas.box(r.MET2, min(ends) - 0.23, ring_y - r.TRACK / 2, max(ends) + 0.23, ring_y + r.TRACK / 2)


def strap(canvas, x, y0, y1, via_at=()):
    """A third-metal vertical from a second-metal track at y0 to one at y1, with a via at
    each end and at each height of via_at, and second-metal pads that enclose the vias."""
    pad = r.VIA2_SIZE / 2 + r.VIA2_MET3_END
    low, high = sorted((y0, y1))
    canvas.box(r.MET3, x - r.MET3_CROSSER / 2, low - pad, x + r.MET3_CROSSER / 2, high + pad)
    for y in (y0, y1, *via_at):
        canvas.square(r.VIA2, x, y, r.VIA2_SIZE)
        canvas.box(r.MET2, x - pad, y - r.TRACK / 2, x + pad, y + r.TRACK / 2)


def free(candidates, low, high, taken, pitch=None):
    """The first x of candidates whose third-metal vertical from low to high keeps its
    distance from every vertical already taken; that vertical is then taken too."""
    pitch = pitch or PITCH
    for x in candidates:
        if all(abs(x - other) >= pitch - 1e-6 or high < lo - 0.4 or low > hi + 0.4 for other, lo, hi in taken):
            taken.append((x, low, high))
            return x
    return None


def parse_instances(design, kit):
    return parse(render(sys.modules[__name__], design, kit))[NAME][2]
