"""Cell records"""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import rules as r
from .rules import snap

PIN_LAYERS = {
    "met1": (r.MET1, r.MET1_PIN, r.MET1_LABEL),
    "met2": (r.MET2, r.MET2_PIN, r.MET2_LABEL),
    "met3": (r.MET3, r.MET3_PIN, r.MET3_LABEL),
}


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple      # x0, y0, x1, y1 in the cell's coordinates


@dataclass
class CellRecord:
    name: str
    canvas: object
    pins: dict = field(default_factory=dict)     # net -> Pin
    outline: tuple = (0.0, 0.0, 0.0, 0.0)
    built: object = None                         # the row builder's result, for cells that place this one

    @property
    def cell(self):
        return self.canvas.cell

    def pin(self, net, layer, x0, y0, x1, y1):
        """Label a net on metal already drawn, with a pin shape over the same box."""
        if layer not in PIN_LAYERS:
            raise ValueError(f"no pin layer {layer}")
        self.pins[net] = Pin(net, layer, (snap(x0), snap(y0), snap(x1), snap(y1)))
        _, pin, label = PIN_LAYERS[layer]
        self.canvas.box(pin, x0, y0, x1, y1)
        self.canvas.label(label, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def label(self, net, layer, x, y):
        """Name an inner net on metal already drawn, without a pin."""
        if layer not in PIN_LAYERS:
            raise ValueError(f"no label layer {layer}")
        self.canvas.label(PIN_LAYERS[layer][2], net, x, y)

    def write(self, path):
        self.canvas.write(path)

    def bbox(self):
        return self.cell.dbbox()


def transform(box, x, y, flip_x=False, flip_y=False):
    """A box of a placed cell in the coordinates of the cell that places it."""
    x0, y0, x1, y1 = box
    if flip_x:
        x0, x1 = -x1, -x0
    if flip_y:
        y0, y1 = -y1, -y0
    return (snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y))
