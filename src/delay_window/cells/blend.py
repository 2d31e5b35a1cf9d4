"""Blend cell"""

from ..layout.placer import Pair, Taps, replace_model
from ..layout.primitives import Canvas
from ..layout.record import CellRecord
from ..layout.rows import Channel, Row, band_track, build

NAME = "blend"
PORTS = ["vdd", "vss", "a", "b", "an", "bn", "y", "yn"]
ROLES = {"half_n": "n", "half_p": "p", "latch_n": "n", "latch_p": "p"}
SAME_FINGERS = [("half_n", "half_p"), ("latch_n", "latch_p")]


def context(design):
    return {}


def stackup(devices):
    d = {device.name: device for device in devices}
    # one input an item, so that a via from above can land on each gate column; the halves
    # of y (a, b) sit at the left and those of yn (an, bn) at the right, the latch between,
    # so that no input stands beside its complement and each output track stays short
    row = [
        Taps("T"),
        Pair("A", [d["PA"]], [d["NA"]]),
        Pair("B", [d["PB"]], [d["NB"]]),
        Pair("L", [d["PLA"], d["PLB"]], [d["NLA"], d["NLB"]]),
        Pair("C", [d["PC"]], [d["NC"]]),
        Pair("D", [d["PD"]], [d["ND"]]),
    ]
    return [
        Channel("bottom", ["vss"], wide={"vss": 0.8}, full={"vss"}),
        Row("blend", row, up={"vdd"}, down={"vss"}, band={"a", "b", "an", "bn", "y", "yn"}),
        Channel("top", ["vdd"], wide={"vdd": 0.8}, full={"vdd"}),
    ]


# band heights of the outputs, clear of the gate contact lanes where the inputs are reached,
# and of the ties that join a to b and an to bn where both inputs take one node
BAND = {"y": 0, "yn": 3}
TIES = {"a": ("b", 1), "an": ("bn", 2)}


def draw(devices, design, kit, library, records):
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices]
    canvas = Canvas(NAME, library)
    built = build(canvas, stackup(devices), kit.min_w)
    record = CellRecord(NAME, canvas, outline=(0.0, 0.0, built.width, built.height), built=built)
    built.tracks["band"] = {}
    for net, index in BAND.items():
        track = band_track(canvas, built, "blend", net, index)
        built.tracks["band"][net] = track
        record.pin(net, "met2", track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)
    input_and_rail_pins(record, built)
    return record


def input_and_rail_pins(record, built):
    """Pins on the input gate columns and the rails, which the blend and its dummy share."""
    for net in ("a", "b", "an", "bn"):
        column, = [c for c in built.columns["blend"] if c.net == net]
        record.pin(net, "met1", column.x - 0.115, column.low, column.x + 0.115, column.high)
    for channel, net in (("top", "vdd"), ("bottom", "vss")):
        track = built.tracks[channel][net]
        record.pin(net, "met2", 0.2, track.y - track.width / 2, 0.6, track.y + track.width / 2)
