"""Ring VCO"""

NAME = "ring_vco"
PORTS = ["vdd", "vss", "vctrl", "en"] + [f"ck{j}" for j in range(8)] + [f"b{j}" for j in range(8)]
ROLES = {
    "bias_n": "n", "bias_floor_n": "n", "bias_p": "p",
    "enable_n": "n", "enable_p": "p",
}
SAME_LENGTH = [("bias_n", "bias_p")]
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


def context(design):
    return {"stages": stages()}


# tiles along the row, left to right, and which are mirrored; every link then spans two
# tile widths and passes over one other tile
ORDER = ((1, False), (4, True), (2, False), (3, True))
# band heights of the links over the tiles; the tiles' own outputs take heights 0 and 1
LINK_ROWS = {"p0": 2, "p4": 3, "p7": 4, "p3": 5, "p5": 2, "p1": 3, "p2": 4, "p6": 5}
# blends from the middle of the row outwards, left half; the right half mirrors it
BLENDS_LEFT = ("I2", "J4", "J1", "I3")
BLENDS_RIGHT = ("I0", "J2", "J3", "I1")


def bias_stackup(devices, tile):
    """The bias branch and enable inverter, in rows and channels that line up with the tile's."""
    from ..layout.placer import Pair, Taps
    from ..layout.rows import Channel, Row
    d = {device.name: device for device in devices}
    core = [
        Taps("TB"),
        Pair("bias", [d["BP"]], [d["BN"]]),
        Pair("bias_floor", [], [d["BF"]]),
        Pair("enable", [d["EP"]], [d["EN"]]),
    ]
    channels = {part.name: part for part in tile if isinstance(part, Channel)}
    return [
        channels["bottom"],
        Row("starve_n", []),
        channels["a"],
        Row("core", core, up={"vbp", "vdd"}, down={"vss", "en", "enb"}, to={"vctrl": "bottom"}),
        channels["b"],
        Row("starve_p", []),
        channels["top"],
    ]


def draw(devices, design, kit, library, records):
    from ..layout import rules as r
    from ..layout.channel import Track
    from ..layout.placer import check_placement
    from ..layout.primitives import Canvas, Column
    from ..layout.record import CellRecord, transform
    from ..layout.rows import band_level, build, draw_tracks
    from .vco_stage import replace_model
    tile, blend = records["vco_stage"], records["blend"]
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices if device.model in kinds]
    canvas = Canvas(NAME, library)

    # bias block at the left end, on the tile's frame
    parts = bias_stackup(devices, tile.built.stackup)
    check_placement(devices, [e for part in parts if hasattr(part, "entries") for e in part.entries])
    bias = build(canvas, parts, kit.min_w, frame=tile.built.frame)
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

    # en and enb of stage 1 come from the enable inverter; the other stages hold theirs
    # at vdd and vss with a third-metal strap in the tile's channel
    stages = {s["k"]: s for s in context(design)["stages"]}
    levels = {**tile.built.levels["a"], "vdd": tile.built.levels["b"]["vdd"]}
    for net in ("en", "enb"):
        track = tile.built.tracks["a"][net]
        start = bias.tracks["a"][net].right
        canvas.box(r.MET2, start - 0.2, levels[net] - r.TRACK / 2, at(1, track.right), levels[net] + r.TRACK / 2)
    # third-metal verticals already in the tiles
    taken = []
    for k in place:
        for _, x, y0, y1 in tile.built.crossers:
            taken.append((at(k, x), min(y0, y1), max(y0, y1)))
    # links: each ring node on one band height from its driver's nearest output column to
    # its load's gate column
    segments = {}
    low, high = tile.built.bands["core"]
    columns = tile.built.columns["core"]
    for k, stage in stages.items():
        for port in ("op", "on"):
            net = stage[port]
            load, load_port = next((j, p) for j, s in stages.items() for p in ("ip", "in") if s[p] == net)
            gate, = [at(load, c.x) for c in columns if c.net == load_port]
            outputs = [at(k, c.x) for c in columns if c.net == port]
            start = min(outputs, key=lambda x: abs(x - gate))
            y = band_level(tile.built, "core", LINK_ROWS[net])
            track = Track(net, min(start, gate) - 0.2, max(start, gate) + 0.2, y)
            draw_tracks(canvas, [Column(start, net, low, high, True), Column(gate, net, low, high, True)],
                        {net: track})
            own = tile.built.tracks["band"][port]
            left, right = sorted((at(k, own.left), at(k, own.right)))
            segments[net] = [track, Track(net, left, right, own.y)]
    # blends in one row over the tiles, sharing the tiles' vdd rail, mirrored about the middle
    middle = x0 + 2 * width
    bwidth, bheight = blend.outline[2], blend.outline[3]
    top = tile.outline[3]
    # the blends' vdd rail lies on the tiles' vdd rail
    yb = top + bheight
    instances = {}
    blends = {i.name: i for i in parse_instances(design, kit)}
    for index, name in enumerate(BLENDS_LEFT):
        instances[name] = (middle - (index + 1) * bwidth, name == "I2")
    for index, name in enumerate(BLENDS_RIGHT):
        instances[name] = (middle + index * bwidth, name != "I0")
    pins = {}
    for name, (x, flip) in instances.items():
        origin = x + bwidth if flip else x
        canvas.place(blend.canvas, origin, yb, flip_x=flip, flip_y=True)
        ports = dict(zip(blend_ports(), blends[name].nets))
        for port, pin in blend.pins.items():
            pins[(name, port)] = (ports[port], transform(pin.box, origin, yb, flip, True))

    # the blends' vss rail runs on over the bias block, where a strap takes it down to the tiles'
    rail = blend.built.tracks["bottom"]["vss"]
    y = yb - rail.y
    left = min(x for x, _ in instances.values())
    canvas.box(r.MET2, 0.2, y - rail.width / 2, left + 0.5, y + rail.width / 2)
    strap(canvas, 0.6, bias.tracks["bottom"]["vss"].y, y)

    # drops from every node to the blend inputs, on third metal
    drops = []
    for (name, port), (net, box) in pins.items():
        if port not in ("a", "b", "an", "bn"):
            continue
        tip = round((box[0] + box[2]) / 2, 3)
        y = (box[1] + box[3]) / 2
        # the via may land anywhere along the pin's stub, which runs away from the tip
        inward = -1 if tip > blend_centre(box, instances, name, bwidth) else 1
        candidates = [round(tip + inward * step * 0.05, 3) for step in range(9)]
        x = free(candidates, min(s.y for s in segments[net]), y, taken)
        if x is None:
            raise ValueError(f"no room for the drop to {name}.{port}")
        under = [s for s in segments[net] if s.left + 0.2 <= x <= s.right - 0.2]
        link = segments[net][0]
        if not under and link.left - 1.0 < x < link.right + 1.0:
            # a pin just past the end of its link: run the link on to it
            link.left, link.right = min(link.left, x - 0.25), max(link.right, x + 0.25)
            canvas.box(r.MET2, link.left, link.y - r.TRACK / 2, link.right, link.y + r.TRACK / 2)
            under = [link]
        if not under:
            raise ValueError(f"{name}.{port} at x = {x:.2f} lies over no track of {net}")
        source = max(under, key=lambda s: s.y)
        strap(canvas, x, source.y, y)
        drops.append((net, x, source.y, y))

    for net, (track, _) in segments.items():
        for other, (second, _) in segments.items():
            if other < net and second.y == track.y and second.left - 0.14 < track.right and track.left - 0.14 < second.right:
                raise ValueError(f"links {net} and {other} overlap on one band height")

    # ties go last, because their tracks can run along to any free place
    for k in (2, 3, 4):
        for net, rail in (("en", "vdd"), ("enb", "vss")):
            track = tile.built.tracks["a"][net]
            middle = (track.left + track.right) / 2
            # the net's row in the channel is its own, so its track may run along to a free place
            candidates = [at(k, middle + sign * step * 0.05) for step in range(120) for sign in (1, -1)
                          if 0.6 < middle + sign * step * 0.05 < width - 0.6]
            x = free(candidates, min(levels[net], levels[rail]), max(levels[net], levels[rail]), taken)
            if x is None:
                raise ValueError(f"no room for the {net} tie of stage {k}")
            ends = sorted((x, at(k, middle)))
            canvas.box(r.MET2, ends[0] - 0.2, levels[net] - r.TRACK / 2, ends[1] + 0.2, levels[net] + r.TRACK / 2)
            strap(canvas, x, levels[net], levels[rail])

    record = CellRecord(NAME, canvas, outline=(0.0, 0.0, middle + 2 * width, top + bheight))
    record.drops = drops
    record.links = segments
    for net, (track, _) in segments.items():
        record.pin(net, "met2", track.left + 0.3, track.y - r.TRACK / 2, track.left + 0.7, track.y + r.TRACK / 2)
        del record.pins[net]
    for (name, port), (net, box) in pins.items():
        if port in ("y", "yn"):
            x = (box[0] + box[2]) / 2
            record.pin(net, "met2", x - 0.2, box[1], x + 0.2, box[3])
    for channel, net in (("top", "vdd"), ("bottom", "vss"), ("bottom", "vctrl"), ("a", "en")):
        track = bias.tracks[channel][net]
        record.pin(net, "met2", track.left + 0.2, track.y - track.width / 2, track.left + 0.6,
                   track.y + track.width / 2)
    return record


def strap(canvas, x, y0, y1):
    """A third-metal vertical from a second-metal track at y0 to one at y1, with a via at
    each end and second-metal pads that enclose the vias."""
    from ..layout import rules as r
    pad = r.VIA2_SIZE / 2 + r.VIA2_MET3_END
    low, high = sorted((y0, y1))
    canvas.box(r.MET3, x - r.MET3_CROSSER / 2, low - pad, x + r.MET3_CROSSER / 2, high + pad)
    for y in (y0, y1):
        canvas.square(r.VIA2, x, y, r.VIA2_SIZE)
        canvas.box(r.MET2, x - pad, y - r.TRACK / 2, x + pad, y + r.TRACK / 2)


def free(candidates, low, high, taken, pitch=0.7):
    """The first x of candidates whose third-metal vertical from low to high keeps its
    distance from every vertical already taken; that vertical is then taken too."""
    for x in candidates:
        if all(abs(x - other) >= pitch or high < lo - 0.4 or low > hi + 0.4 for other, lo, hi in taken):
            taken.append((x, low, high))
            return x
    return None


def blend_centre(box, instances, name, width):
    x, flip = instances[name]
    return x + width / 2


def blend_ports():
    from . import blend
    return blend.PORTS


def parse_instances(design, kit):
    from ..netlist import parse, render
    import sys
    return parse(render(sys.modules[__name__], design, kit))[NAME][2]
