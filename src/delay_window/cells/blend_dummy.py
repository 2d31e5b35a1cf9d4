"""Blend input dummy"""

from ..layout.placer import Gap, Pair, Taps, check_placement, replace_model
from ..layout.primitives import Canvas
from ..layout.record import CellRecord
from ..layout.rows import Channel, Row, build
from ..layout.rules import snap
from .blend import input_and_rail_pins

NAME = "blend_dummy"
PORTS = ["vdd", "vss", "a", "b", "an", "bn"]
ROLES = {"half_n": "n", "half_p": "p"}
# the dummy copies the blend's input devices, so it takes their sizes from the blend's section
SIZES_FROM = "blend"


def context(design):
    return {}


def stackup(devices, latch_width):
    """The blend's row with the latch left out and its room kept, so that every input
    stands where it stands in the blend."""
    d = {device.name: device for device in devices}
    row = [
        Taps("T"),
        Pair("A", [d["PA"]], [d["NA"]]),
        Pair("B", [d["PB"]], [d["NB"]]),
        Gap("L", latch_width),
        Pair("C", [d["PC"]], [d["NC"]]),
        Pair("D", [d["PD"]], [d["ND"]]),
    ]
    return [
        Channel("bottom", ["vss"], wide={"vss": 0.8}, full={"vss"}),
        Row("blend", row, up={"vdd"}, down={"vss"}, band={"a", "b", "an", "bn"}),
        Channel("top", ["vdd"], wide={"vdd": 0.8}, full={"vdd"}),
    ]


def latch_room(built):
    """How far the blend's row moves on from its second input to its third."""
    items = {item.name: item for item in built.items["blend"]}
    return snap(items["L"].x1 - items["B"].x1)


def draw(devices, design, kit, library, records):
    model = records["blend"]
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices]
    parts = stackup(devices, latch_room(model.built))
    check_placement(devices, [e for part in parts if hasattr(part, "entries") for e in part.entries])
    canvas = Canvas(NAME, library)
    built = build(canvas, parts, kit.min_w, width=model.built.width, frame=model.built.frame)
    record = CellRecord(NAME, canvas, outline=(0.0, 0.0, built.width, built.height), built=built)
    input_and_rail_pins(record, built)
    return record
