"""AND gate"""

from ..layout.placer import Pair, Taps
from .ao22 import draw_gate

NAME = "and2"
PORTS = ["vdd", "vss", "a", "b", "y"]
ROLES = {"nand_n": "n", "nand_p": "p", "out_n": "n", "out_p": "p"}
# PMOS and NMOS drawn with shared gates
SAME_FINGERS = [("nand_n", "nand_p"), ("out_n", "out_p")]


def context(design):
    return {}


def entries(devices):
    """b at the rail end of the NMOS strip and a at its x end, which stands beside the
    inverter: vdd|x|vdd over vss|nm|x."""
    d = {device.name: device for device in devices}
    return [
        Taps("T"),
        Pair("N", [d["PB"], d["PA"]], [d["NB"], d["NA"]]),
        Pair("O", [d["PO"]], [d["NO"]]),
    ]


def draw(devices, design, kit, library, records):
    return draw_gate(NAME, PORTS, entries, devices, design, kit, library)
