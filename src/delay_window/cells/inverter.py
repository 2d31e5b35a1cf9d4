"""Inverter"""

from ..layout.placer import Pair, Taps
from .ao22 import draw_gate

NAME = "inverter"
PORTS = ["vdd", "vss", "a", "y"]
ROLES = {"inv_n": "n", "inv_p": "p"}
# PMOS and NMOS drawn with shared gates
SAME_FINGERS = [("inv_n", "inv_p")]


def context(design):
    return {}


def entries(devices):
    d = {device.name: device for device in devices}
    return [Taps("T"), Pair("I", [d["PI"]], [d["NI"]])]


def draw(devices, design, kit, library, records):
    return draw_gate(NAME, PORTS, entries, devices, design, kit, library)
