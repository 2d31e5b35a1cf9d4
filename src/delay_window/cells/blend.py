"""Blend cell"""

NAME = "blend"
PORTS = ["vdd", "vss", "a", "b", "an", "bn", "y", "yn"]
ROLES = {"half_n": "n", "half_p": "p", "latch_n": "n", "latch_p": "p"}
SAME_FINGERS = [("half_n", "half_p"), ("latch_n", "latch_p")]


def context(design):
    return {}


def stackup(devices):
    from ..layout.placer import Pair, Taps
    from ..layout.rows import Channel, Row
    d = {device.name: device for device in devices}
    # inputs a and an sit at the left, b and bn at the right, the latch between
    row = [
        Taps("T"),
        Pair("A", [d["PA"], d["PC"]], [d["NA"], d["NC"]]),
        Pair("L", [d["PLA"], d["PLB"]], [d["NLA"], d["NLB"]]),
        Pair("B", [d["PB"], d["PD"]], [d["NB"], d["ND"]]),
    ]
    return [
        Channel("bottom", ["vss"], wide={"vss": 0.8}, full={"vss"}),
        Row("blend", row, up={"vdd"}, down={"vss"}, band={"a", "b", "an", "bn", "y", "yn"}),
        Channel("top", ["vdd"], wide={"vdd": 0.8}, full={"vdd"}),
    ]


# band heights: the input stubs take the lowest two, the outputs the next two
BAND = {"left": 0, "right": 1, "y": 2, "yn": 3}
STUB = 0.8


def draw(devices, design, kit, library, records):
    from ..layout import rules as r
    from ..layout.primitives import Canvas
    from ..layout.record import CellRecord
    from ..layout.rows import band_level, band_track, build, draw_tracks
    from ..layout.channel import Track
    from .vco_stage import replace_model
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices]
    canvas = Canvas(NAME, library)
    built = build(canvas, stackup(devices), kit.min_w)
    record = CellRecord(NAME, canvas, outline=(0.0, 0.0, built.width, built.height), built=built)
    built.tracks["band"] = {}
    for net in ("y", "yn"):
        track = band_track(canvas, built, "blend", net, BAND[net])
        built.tracks["band"][net] = track
        record.pin(net, "met2", track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)

    # each input leaves on a short stub, away from its neighbour, so that a via from above
    # can land at the stub's far end
    columns = {c.net: c for c in built.columns["blend"] if c.net in ("a", "b", "an", "bn")}
    for first, second in (("a", "an"), ("b", "bn")):
        left, right = sorted((columns[first], columns[second]), key=lambda c: c.x)
        for column, sign, y in ((left, -1, band_level(built, "blend", BAND["left"])),
                                (right, 1, band_level(built, "blend", BAND["right"]))):
            ends = sorted((column.x - sign * 0.17, column.x + sign * STUB))
            track = Track(column.net, ends[0], ends[1], y)
            draw_tracks(canvas, [column], {column.net: track})
            built.tracks["band"][column.net] = track
            tip = column.x + sign * (STUB - 0.15)
            record.pin(column.net, "met2", tip - 0.15, y - r.TRACK / 2, tip + 0.15, y + r.TRACK / 2)
    for channel, net in (("top", "vdd"), ("bottom", "vss")):
        track = built.tracks[channel][net]
        record.pin(net, "met2", 0.2, track.y - track.width / 2, 0.6, track.y + track.width / 2)
    return record
