"""Output driver"""

from ..layout.placer import Pair, Taps
from .ao22 import draw_gate

NAME = "driver"
PORTS = ["vdd", "vss", "a", "y"]
ROLES = {"in_n": "n", "in_p": "p", "out_n": "n", "out_p": "p"}
# PMOS and NMOS drawn with shared gates
SAME_FINGERS = [("in_n", "in_p"), ("out_n", "out_p")]


def context(design):
    return {}


def entries(devices):
    d = {device.name: device for device in devices}
    return [
        Taps("T"),
        Pair("I", [d["PI"]], [d["NI"]]),
        Pair("O", [d["PO"]], [d["NO"]]),
    ]


def draw(devices, design, kit, library, records):
    return draw_gate(NAME, PORTS, entries, devices, design, kit, library)
