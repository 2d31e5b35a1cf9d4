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


# tiles along the row, left to right, and which are mirrored; every link then spans two
# tile widths and passes over one other tile
ORDER = ((1, False), (4, True), (2, False), (3, True))
# band heights of the links over the tiles; the tiles' own outputs take heights 5 and 2
# complementary nodes never take neighbouring heights, and links that meet at the middle of
# the row take different ones
LINK_ROWS = {"p0": 1, "p4": 4, "p7": 0, "p3": 3, "p5": 1, "p1": 4, "p2": 0, "p6": 3}
# blends from the middle of the row outwards, the joined ones over the tiles and the
# interpolating ones under them, so that every node has one drop up and two down; the right
# half mirrors the left
BLENDS = {"top": (("J4", "J1"), ("J2", "J3")), "bottom": (("I2", "I3"), ("I0", "I1"))}
# mirrored blends: I2 and I1 take a and b from the right, I3 and I0 from the left, and each
# joined blend follows the one under it, so that the drops of the two rows stand one pitch apart
FLIPPED = {"I2", "J4", "I1", "J3"}
# fourth-metal verticals: a 0.3 um line beside a 0.33 um via pad at this pitch keeps 0.3 um apart,
# and the pins of a blend stand two pitches apart
PITCH = 0.62
# the farthest that a track runs on past its end to reach a blend pin; a blend's inputs
# of one node and its complement stand about 4.6 um apart
REACH = 5.0
# a tie's vertical is as wide as a via pad (0.33 um), so it keeps 0.63 um from other verticals
TIE_PITCH = 0.63


def bias_stackup(devices, tile):
    """The bias branch and enable inverter, in rows and channels that line up with the tile's."""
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
        Row("starve_n", []),
        channels["a"],
        Row("core", core, up={"vbp", "vdd"}, down={"vss", "en", "enb", "vctrl"}, to={"vn": "bottom"}),
        channels["b"],
        Row("starve_p", []),
        channels["top"],
    ]


# The tile's vctrl track carries vn in the ring, and the bias block takes the port vctrl on
# the height of the tile's sn track, which the bias block does not use; the bias block's
# tracks keep the tile's heights, so that the tracks of vn and the rails join by abutment.
RENAMED = {"bottom": {"vctrl": "vn"}, "a": {"sn": "vctrl"}}


def renamed_channel(channel):
    """A tile's channel with its nets named as in the bias block."""
    names = RENAMED.get(channel.name, {})
    name = lambda net: names.get(net, net)
    return replace(channel, nets=[name(n) for n in channel.nets],
                   wide={name(n): w for n, w in channel.wide.items()}, full={name(n) for n in channel.full})


def renamed_frame(frame):
    """The tile's frame with the heights of its tracks under the bias block's names."""
    origins, levels, extents, height = frame
    levels = {channel: {RENAMED.get(channel, {}).get(net, net): y for net, y in nets.items()}
              for channel, nets in levels.items()}
    return origins, levels, extents, height


def draw(devices, design, kit, library, records):
    tile, blend = records["vco_stage"], records["blend"]
    cells = {"blend": blend, "blend_dummy": records["blend_dummy"]}
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices if device.model in kinds]
    canvas = Canvas(NAME, library)

    # bias block at the left end, on the tile's frame
    parts = bias_stackup(devices, tile.built.stackup)
    check_placement(devices, [e for part in parts if hasattr(part, "entries") for e in part.entries])
    bias = build(canvas, parts, kit.min_w, frame=renamed_frame(tile.built.frame))
    x0 = bias.width
    width = tile.outline[2]
    place = {}
    for position, (k, flip) in enumerate(ORDER):
        x = x0 + (position + 1) * width if flip else x0 + position * width
        canvas.place(tile.canvas, x, 0.0, flip_x=flip)
        place[k] = (x, flip)

    def at(k, x):
        origin, flip = place[k]
        return origin - x if flip else origin + x

    # en and enb run from the enable inverter into stage 1; the other stages' are tied off
    # at the end
    stages = {s["k"]: s for s in context(design)["stages"]}
    levels = {**tile.built.levels["a"], "vdd": tile.built.levels["b"]["vdd"]}
    for net in ("en", "enb"):
        track = tile.built.tracks["a"][net]
        start = bias.tracks["a"][net].right
        canvas.box(r.MET2, start - 0.2, levels[net] - r.TRACK / 2, at(1, track.right), levels[net] + r.TRACK / 2)
    # fourth-metal verticals: drops, then the en ties
    taken = []
    # links on third metal: each ring node on one band height from its driver's nearest
    # output column to its load's gate column
    segments = {}
    columns = tile.built.columns["core"]
    half = r.LINK / 2
    for k, stage in stages.items():
        for port in ("op", "on"):
            net = stage[port]
            load, load_port = next((j, p) for j, s in stages.items() for p in ("ip", "in") if s[p] == net)
            gate, = [replace(c, x=at(load, c.x), net=net) for c in columns if c.net == load_port]
            outputs = [replace(c, x=at(k, c.x), net=net) for c in columns if c.net == port]
            start = min(outputs, key=lambda c: abs(c.x - gate.x))
            y = band_level(tile.built, "core", LINK_ROWS[net])
            for end in (start, gate):
                canvas.box(r.MET1, end.x - r.MET1_COLUMN / 2, min(end.low, y), end.x + r.MET1_COLUMN / 2, max(end.high, y))
                via_stack(canvas, end.x, y, 1, 3)
            track = Track(net, min(start.x, gate.x) - 0.32, max(start.x, gate.x) + 0.32, y, r.LINK)
            canvas.box(r.MET3, track.left, y - half, track.right, y + half)
            own = tile.built.tracks["band"][port]
            left, right = sorted((at(k, own.left), at(k, own.right)))
            segments[net] = [track, Track(net, left, right, own.y)]

    # blend rows over and under the tiles, upside down so that each meets the tiles' rail of
    # its own supply
    middle = x0 + 2 * width
    bwidth, bheight = blend.outline[2], blend.outline[3]
    top = tile.outline[3]
    rows = {"top": top + bheight, "bottom": 0.0}
    instances = {}
    blends = {i.name: i for i in parse_instances(design, kit)}
    # the upper row stands apart at the middle by one drop pitch, so that each drop of one row
    # falls midway between two of the other's
    for row, (left, right) in BLENDS.items():
        gap = PITCH if row == "top" else 0.0
        for index, name in enumerate(left):
            instances[name] = (middle - gap - (index + 1) * bwidth, name in FLIPPED, rows[row])
        for index, name in enumerate(right):
            instances[name] = (middle + gap + index * bwidth, name in FLIPPED, rows[row])
    pins = {}
    for name, (x, flip, yb) in instances.items():
        origin = x + bwidth if flip else x
        cell = cells[blends[name].cell]
        canvas.place(cell.canvas, origin, yb, flip_x=flip, flip_y=True)
        ports = dict(zip(PORTS_OF[blends[name].cell], blends[name].nets))
        for port, pin in cell.pins.items():
            pins[(name, port)] = (ports[port], transform(pin.box, origin, yb, flip, True))

    # the far rail of each blend row runs on over the bias block, where a strap joins it to
    # the tiles' rail of the same supply, and on over the gap at the middle of the upper row
    for net, channel in (("vss", "bottom"), ("vdd", "top")):
        rail = blend.built.tracks[channel][net]
        y = rows["top"] - rail.y
        canvas.box(r.MET2, middle - 0.8, y - rail.width / 2, middle + 0.8, y + rail.width / 2)
    # and the well of the upper row runs on over that gap
    wells = blend.canvas.cell.dbbox_per_layer(blend.canvas.layer(r.NWELL))
    canvas.box(r.NWELL, middle - 0.8, rows["top"] - wells.top, middle + 0.8, rows["top"] - wells.bottom)
    for row, net, x, target in (("top", "vss", 0.6, bias.tracks["bottom"]["vss"].y),
                                ("bottom", "vdd", 1.3, bias.tracks["top"]["vdd"].y)):
        rail = blend.built.tracks["bottom" if net == "vss" else "top"][net]
        y = rows[row] - rail.y
        left = min(x for x, _, yb in instances.values() if yb == rows[row])
        canvas.box(r.MET2, 0.2, y - rail.width / 2, left + 0.5, y + rail.width / 2)
        strap(canvas, x, target, y)

    # a joined blend takes one node on both a and b, so b is tied to a at the blend
    for name, (x, flip, yb) in instances.items():
        if not name.startswith("J"):
            continue
        origin = x + bwidth if flip else x
        cell = cells[blends[name].cell]
        for first, (second, row) in blend_cell.TIES.items():
            level = band_level(cell.built, "blend", row)
            ends = []
            for port in (first, second):
                local = cell.pins[port].box
                centre = (local[0] + local[2]) / 2
                low, high = sorted((local[1], local[3]))
                ring_x = origin - centre if flip else origin + centre
                ends.append(ring_x)
                # the first input also takes a drop, whose pad on the gate lane the tie meets
                if port == first and abs(level - (low + high) / 2) < 0.3:
                    continue
                column = (centre - 0.115, min(low, level - 0.16), centre + 0.115, max(high, level + 0.16))
                canvas.box(r.MET1, *transform(column, origin, yb, flip, True))
                via_stack(canvas, ring_x, yb - level, 1, 2)
            canvas.box(r.MET2, min(ends) - 0.23, yb - level - r.TRACK / 2, max(ends) + 0.23, yb - level + r.TRACK / 2)

    # drops on fourth metal from every node to the blend inputs, from its link where the link
    # passes, else from the tile's own output track
    for (name, port), (net, box) in pins.items():
        if port not in ("a", "b", "an", "bn") or (name.startswith("J") and port in ("b", "bn")):
            continue
        x = round((box[0] + box[2]) / 2, 3)
        y = (box[1] + box[3]) / 2
        link, own = segments[net]
        covers = lambda t: t.left + 0.2 <= x <= t.right - 0.2
        if not covers(own) and not covers(link):
            # a pin just past the end of a track: run the track on to it, where no other net's
            # track of that height is in the way
            for track in (own, link):
                left, right = min(track.left, x - 0.25), max(track.right, x + 0.25)
                clear = all(other.y != track.y or other.right + 0.3 < left or other.left - 0.3 > right
                            for key, pair in segments.items() if key != net for other in pair)
                if clear and right - left - (track.right - track.left) < REACH:
                    track.left, track.right = left, right
                    layer = r.MET2 if track is own else r.MET3
                    canvas.box(layer, left, track.y - track.width / 2, right, track.y + track.width / 2)
                    break
            else:
                raise ValueError(f"{name}.{port} at x = {x:.2f} lies over no track of {net}")
        # drops up leave from a node's highest track and drops down from its lowest, so that
        # the two rows' drops seldom meet; where they would, the drop lands on a short stub
        # beside the pin
        upward = y > (link.y + own.y) / 2
        under = sorted(((link, 3), (own, 2)), key=lambda pair: pair[0].y, reverse=upward)
        pin = x
        for shift, (source, level) in ((shift, pair) for shift in (0.0, PITCH / 2, -PITCH / 2, PITCH, -PITCH)
                                       for pair in under):
            x = round(pin + shift, 3)
            if source.left + 0.2 <= x <= source.right - 0.2 and \
                    free([x], min(source.y, y), max(source.y, y), taken) is not None:
                break
        else:
            raise ValueError(f"no room for the drop to {name}.{port}")
        via_stack(canvas, pin, y, 1, 2)
        if x != pin:
            canvas.box(r.MET2, min(x, pin) - 0.23, y - r.TRACK / 2, max(x, pin) + 0.23, y + r.TRACK / 2)
        via_stack(canvas, x, source.y, level, 4)
        via_stack(canvas, x, y, 2, 4)
        pad = r.STACK[4][1] / 2
        canvas.box(r.MET4, x - r.MET4_WIDTH / 2, min(source.y, y) - pad, x + r.MET4_WIDTH / 2, max(source.y, y) + pad)

    for net, (track, _) in segments.items():
        for other, (second, _) in segments.items():
            if other < net and second.y == track.y and second.left - 0.14 < track.right and track.left - 0.14 < second.right:
                raise ValueError(f"links {net} and {other} overlap on one band height")

    # ties go last, because their tracks can run along to any free place
    # en rises to vdd over the band on fourth metal; enb drops to vss inside its channel on third
    ties = {"en": ("vdd", 4, taken), "enb": ("vss", 3, [])}
    for k in (2, 3, 4):
        for net, (rail, level, used) in ties.items():
            track = tile.built.tracks["a"][net]
            centre = (track.left + track.right) / 2
            # the net's row in the channel is its own, so its track may run along to a free place
            candidates = [at(k, centre + sign * step * 0.05) for step in range(120) for sign in (1, -1)
                          if 0.6 < centre + sign * step * 0.05 < width - 0.6]
            # the vertical is as wide as a via pad, so it keeps a pad's width and a space from
            # every other vertical
            x = free(candidates, min(levels[net], levels[rail]), max(levels[net], levels[rail]), used,
                     pitch=TIE_PITCH)
            if x is None:
                raise ValueError(f"no room for the {net} tie of stage {k}")
            ends = sorted((x, at(k, centre)))
            canvas.box(r.MET2, ends[0] - 0.2, levels[net] - r.TRACK / 2, ends[1] + 0.2, levels[net] + r.TRACK / 2)
            # the vertical is as wide as the pads, so that no notch is left between them
            layer, pad, height = r.STACK[level]
            for y in (levels[net], levels[rail]):
                via_stack(canvas, x, y, 2, level)
            canvas.box(layer, x - pad / 2, min(levels[net], levels[rail]) - height / 2,
                       x + pad / 2, max(levels[net], levels[rail]) + height / 2)

    record = CellRecord(NAME, canvas, outline=(0.0, -bheight, middle + 2 * width, top + bheight))
    # the ring nodes are labelled for the benches' probes
    for net, (track, _) in segments.items():
        record.label(net, "met3", track.left + 0.5, track.y)
    for (name, port), (net, box) in pins.items():
        if port in ("y", "yn"):
            x = (box[0] + box[2]) / 2
            record.pin(net, "met2", x - 0.2, box[1], x + 0.2, box[3])
    for channel, net in (("top", "vdd"), ("bottom", "vss"), ("a", "vctrl"), ("a", "en"), ("bottom", "vn"),
                         ("b", "vbp")):
        track = bias.tracks[channel][net]
        record.pin(net, "met2", track.left + 0.2, track.y - track.width / 2, track.left + 0.6,
                   track.y + track.width / 2)
    return record


def strap(canvas, x, y0, y1):
    """A third-metal vertical from a second-metal track at y0 to one at y1, with a via at
    each end and second-metal pads that enclose the vias."""
    pad = r.VIA2_SIZE / 2 + r.VIA2_MET3_END
    low, high = sorted((y0, y1))
    canvas.box(r.MET3, x - r.MET3_CROSSER / 2, low - pad, x + r.MET3_CROSSER / 2, high + pad)
    for y in (y0, y1):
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
