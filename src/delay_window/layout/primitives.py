"""Drawing primitives"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import rules as r
from .rules import snap


class Canvas:
    """One cell of a layout; shapes are drawn relative to origin."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.origin = (0.0, 0.0)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x0, y0, x1, y1):
        dx, dy = self.origin
        x0, x1 = sorted((snap(x0 + dx), snap(x1 + dx)))
        y0, y1 = sorted((snap(y0 + dy), snap(y1 + dy)))
        self.cell.shapes(self.layer(spec)).insert(kdb.DBox(x0, y0, x1, y1))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, spec, text, x, y):
        dx, dy = self.origin
        self.cell.shapes(self.layer(spec)).insert(kdb.DText(text, snap(x + dx), snap(y + dy)))

    def place(self, child, x, y, flip_x=False, flip_y=False):
        """An instance of another canvas's cell with its origin at x, y; flip_x mirrors it
        left to right and flip_y upside down, both about its origin."""
        dx, dy = self.origin
        rotation = {(False, False): kdb.DTrans.R0, (True, False): kdb.DTrans.M90,
                    (False, True): kdb.DTrans.M0, (True, True): kdb.DTrans.R180}[(flip_x, flip_y)]
        trans = kdb.DTrans(rotation, kdb.DVector(snap(x + dx), snap(y + dy)))
        self.cell.insert(kdb.DCellInstArray(child.cell.cell_index(), trans))

    def write(self, path):
        options = kdb.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)


# PMOS diffusion sits above y = P_EDGE, NMOS diffusion below -N_EDGE; gate contacts lie
# between them on two lanes
P_EDGE = 0.67
N_EDGE = 0.67
LANES = (0.29, -0.29)
# gate contact columns sit left of the diffusion, one per lane used
COLUMN_ROOM = 0.44
COLUMN_PITCH = 0.43
PAD_X = r.CONTACT / 2 + r.LICON_POLY
PAD_Y = r.CONTACT / 2 + r.LICON_POLY_END


@dataclass
class Column:
    """A first-metal riser from a terminal, whose own metal spans low to high, to the
    channel above (up) or below."""
    x: float
    net: str
    low: float
    high: float
    up: bool
    free: bool = True

    @property
    def start(self):
        return self.low if self.up else self.high


@dataclass
class Finger:
    name: str
    kind: str
    w: float
    l: float


@dataclass
class Side:
    """One diffusion strip: finger width and the nets of its source and drain regions."""
    width: float
    regions: list
    names: list


@dataclass
class Item:
    name: str
    x0: float
    x1: float
    p_depth: float = 0.0
    n_depth: float = 0.0
    p_kind: str = ""          # "p" device or "ntap" over the well edge
    n_kind: str = ""          # "n" device or "ptap"
    columns: list = field(default_factory=list)
    fingers: list = field(default_factory=list)


def contact_centres(low, high, enclosure):
    """Centres of a column of contacts between low and high, top first."""
    height = high - low
    count = max(1, math.floor((height - 2 * enclosure + r.LICON_SPACE) / (r.CONTACT + r.LICON_SPACE)))
    span = count * r.CONTACT + (count - 1) * r.LICON_SPACE
    middle = (low + high) / 2
    top = middle + span / 2 - r.CONTACT / 2
    return [snap(top - i * (r.CONTACT + r.LICON_SPACE)) for i in range(count)]


def terminal(canvas, x, low, high, enclosure):
    """Contacts, li1 and first-metal contacts over one diffusion region; returns the
    lowest and highest first-metal contact edges."""
    centres = contact_centres(low, high, enclosure)
    for y in centres:
        canvas.square(r.LICON, x, y, r.CONTACT)
    top = centres[0] + r.CONTACT / 2 + r.LI_LICON_END
    bottom = centres[-1] - r.CONTACT / 2 - r.LI_LICON_END
    canvas.box(r.LI1, x - r.LI_WIDTH / 2, bottom, x + r.LI_WIDTH / 2, top)
    count = max(1, math.floor((top - bottom - r.CONTACT) / (r.CONTACT + r.MCON_SPACE)) + 1)
    span = count * r.CONTACT + (count - 1) * r.MCON_SPACE
    first = (top + bottom) / 2 + span / 2 - r.CONTACT / 2
    mcons = [snap(first - i * (r.CONTACT + r.MCON_SPACE)) for i in range(count)]
    for y in mcons:
        canvas.square(r.MCON, x, y, r.CONTACT)
    low_edge = mcons[-1] - r.CONTACT / 2 - r.MET1_MCON_END
    high_edge = mcons[0] + r.CONTACT / 2 + r.MET1_MCON_END
    canvas.box(r.MET1, x - r.MET1_COLUMN / 2, low_edge, x + r.MET1_COLUMN / 2, high_edge)
    return low_edge, high_edge


def stack(canvas, x, name, l, gates, p=None, n=None):
    """A PMOS strip over an NMOS strip sharing gate positions.

    gates holds one (p_gate, n_gate) pair a finger; a shared gate runs straight through
    both strips. Regions that carry the same net in both strips are joined by a strap,
    other regions rise to the channel above (PMOS) or drop to the one below (NMOS).
    Each gate net leaves on a first-metal column left of the strips."""
    nets = []
    for p_gate, n_gate in gates:
        for net in (p_gate, n_gate):
            if net is not None and net not in nets:
                nets.append(net)
    split = any(p_gate != n_gate and None not in (p_gate, n_gate) for p_gate, n_gate in gates)
    if len(nets) > 2:
        raise ValueError(f"{name}: at most two gate nets fit on the lanes, got {nets}")
    if split:
        lane_of = {gates[0][0]: 0, gates[0][1]: 1}
    elif p is None:
        lane_of = {net: 1 - index for index, net in enumerate(nets)}
    else:
        lane_of = {net: index for index, net in enumerate(nets)}

    pitch = r.CONTACT + 2 * r.LICON_GATE + l
    x0 = snap(x + COLUMN_ROOM + COLUMN_PITCH * (len(nets) - 1))
    counts = {sign: sum(1 for g in gates if g[0 if sign > 0 else 1] is not None) for sign in (1, -1)}
    if counts[1] and counts[-1] and counts[1] != counts[-1] and not split:
        raise ValueError(f"{name}: shared gates need equal finger counts")
    centres = [snap(x0 + r.LICON_DIFF_END + r.CONTACT / 2 + i * pitch) for i in range(len(gates) + 1)]
    x1 = snap(centres[max(counts.values())] + r.CONTACT / 2 + r.LICON_DIFF_END)
    item = Item(name, x0, x1)

    # diffusion strips and their terminals
    ends = {}
    for side, sign in ((p, 1), (n, -1)):
        if side is None:
            continue
        count = counts[sign]
        if len(side.regions) != count + 1:
            raise ValueError(f"{name}: {count} fingers need {count + 1} regions")
        low, high = (P_EDGE, P_EDGE + side.width) if sign > 0 else (-N_EDGE - side.width, -N_EDGE)
        canvas.box(r.DIFF, x0, low, snap(centres[count] + r.CONTACT / 2 + r.LICON_DIFF_END), high)
        if sign > 0:
            item.p_depth, item.p_kind = side.width, "p"
        else:
            item.n_depth, item.n_kind = side.width, "n"
        for index in range(count + 1):
            ends[(sign, index)] = terminal(canvas, centres[index], low, high, r.LICON_DIFF_SIDE)
        for finger_name in side.names:
            item.fingers.append(Finger(finger_name, "p" if sign > 0 else "n", side.width, l))

    for index, xc in enumerate(centres):
        p_net = p.regions[index] if p and index < len(p.regions) else None
        n_net = n.regions[index] if n and index < len(n.regions) else None
        if p_net is not None and p_net == n_net:
            # strap the two regions and take the net up
            low = ends[(-1, index)][0]
            high = ends[(1, index)][1]
            canvas.box(r.MET1, xc - r.MET1_COLUMN / 2, low, xc + r.MET1_COLUMN / 2, high)
            item.columns.append(Column(xc, p_net, low, high, True))
            continue
        if p_net is not None:
            item.columns.append(Column(xc, p_net, *ends[(1, index)], True, n is None))
        if n_net is not None:
            item.columns.append(Column(xc, n_net, *ends[(-1, index)], False, p is None))

    # gate fingers
    for index, (p_gate, n_gate) in enumerate(gates):
        gx = centres[index] + r.CONTACT / 2 + r.LICON_GATE
        middle = gx + l / 2
        pieces = []
        if p_gate is not None and p_gate == n_gate:
            pieces.append((-N_EDGE - n.width - r.POLY_ENDCAP, P_EDGE + p.width + r.POLY_ENDCAP, p_gate))
        else:
            if p_gate is not None:
                lane = LANES[lane_of[p_gate]]
                pieces.append((lane - PAD_Y, P_EDGE + p.width + r.POLY_ENDCAP, p_gate))
            if n_gate is not None:
                lane = LANES[lane_of[n_gate]]
                pieces.append((-N_EDGE - n.width - r.POLY_ENDCAP, lane + PAD_Y, n_gate))
        for low, high, net in pieces:
            canvas.box(r.POLY, gx, low, gx + l, high)
            lane = LANES[lane_of[net]]
            half = max(PAD_X, l / 2)
            canvas.box(r.POLY, middle - half, lane - PAD_Y, middle + half, lane + PAD_Y)
            canvas.square(r.LICON, middle, lane, r.CONTACT)
            canvas.box(r.LI1, middle - r.LI_WIDTH / 2, lane - PAD_Y, middle + r.LI_WIDTH / 2, lane + PAD_Y)

    # join neighbouring pads of one net on a lane with poly
    for index in range(len(gates) - 1):
        for this, that in zip(gates[index], gates[index + 1]):
            if this is not None and this == that:
                lane = LANES[lane_of[this]]
                a = centres[index] + r.CONTACT / 2 + r.LICON_GATE + l / 2
                b = centres[index + 2] - r.CONTACT / 2 - r.LICON_GATE - l / 2
                canvas.box(r.POLY, a, lane - PAD_Y, b, lane + PAD_Y)

    # lanes to their columns left of the diffusion
    for order, net in enumerate(nets):
        lane = LANES[lane_of[net]]
        xg = snap(x0 - r.LICON_POLY_DIFF - r.CONTACT / 2 - order * COLUMN_PITCH)
        last = max(centres[i] + r.CONTACT / 2 + r.LICON_GATE + l / 2
                   for i, pair in enumerate(gates) if net in pair)
        canvas.box(r.LI1, xg - r.LI_WIDTH / 2, lane - r.LI_WIDTH / 2, last, lane + r.LI_WIDTH / 2)
        canvas.box(r.LI1, xg - r.LI_WIDTH / 2, lane - PAD_Y, xg + r.LI_WIDTH / 2, lane + PAD_Y)
        canvas.square(r.MCON, xg, lane, r.CONTACT)
        # tall enough for the first-metal minimum area
        reach = 0.19
        canvas.box(r.MET1, xg - r.MET1_COLUMN / 2, lane - reach, xg + r.MET1_COLUMN / 2, lane + reach)
        item.columns.append(Column(xg, net, lane - reach, lane + reach, True))
    return item


def taps(canvas, x, name, depth, p=True, n=True):
    """A well tap over a substrate tap, tied to vdd above and vss below; either may be left out."""
    width = r.CONTACT + 2 * r.LICON_TAP
    x0 = snap(x + COLUMN_ROOM)
    x1 = snap(x0 + width)
    xc = snap((x0 + x1) / 2)
    item = Item(name, x0, x1)
    if p:
        item.p_depth, item.p_kind = depth, "ntap"
        canvas.box(r.TAP, x0, P_EDGE, x1, P_EDGE + depth)
        item.columns.append(Column(xc, "vdd", *terminal(canvas, xc, P_EDGE, P_EDGE + depth, r.LICON_TAP), True, not n))
    if n:
        item.n_depth, item.n_kind = depth, "ptap"
        canvas.box(r.TAP, x0, -N_EDGE - depth, x1, -N_EDGE)
        item.columns.append(Column(xc, "vss", *terminal(canvas, xc, -N_EDGE - depth, -N_EDGE, r.LICON_TAP), False, not p))
    return item


def wells_and_implants(canvas, items, nwell=True, left=None, right=None):
    """Implants split halfway between unlike neighbours in each strip, one nwell over the
    PMOS strip, and one nitride poly cut stripe over the gate contact lanes."""
    for upper in (True, False):
        strip = [i for i in items if (i.p_kind if upper else i.n_kind)]
        if not strip:
            continue
        depth = max((i.p_depth if upper else i.n_depth) for i in strip)
        if upper:
            y0, y1 = P_EDGE - r.IMPLANT_DIFF, P_EDGE + depth + r.IMPLANT_DIFF
        else:
            y0, y1 = -N_EDGE - depth - r.IMPLANT_DIFF, -N_EDGE + r.IMPLANT_DIFF
        for index, item in enumerate(strip):
            kind = item.p_kind if upper else item.n_kind
            start = item.x0 - r.IMPLANT_DIFF if left is None else left
            end = item.x1 + r.IMPLANT_DIFF if right is None else right
            if index > 0:
                start = (strip[index - 1].x1 + item.x0) / 2
            if index < len(strip) - 1:
                end = (item.x1 + strip[index + 1].x0) / 2
            canvas.box(r.PSDM if kind in ("p", "ptap") else r.NSDM, start, y0, end, y1)
        if upper and nwell:
            canvas.box(r.NWELL, strip[0].x0 - r.NWELL_PDIFF, P_EDGE - r.NWELL_PDIFF,
                       strip[-1].x1 + r.NWELL_PDIFF, P_EDGE + depth + r.NWELL_PDIFF)
    npc = LANES[0] + r.CONTACT / 2 + r.NPC_LICON
    canvas.box(r.NPC, items[0].x0 - 1.0 if left is None else left, -npc,
               items[-1].x1 if right is None else right, npc)


def via_stack(canvas, x, y, low, high):
    """Vias from metal level low up to metal level high at one point, with a pad on
    every level between them and on both ends."""
    for level in range(low, high + 1):
        layer, width, height = r.STACK[level]
        canvas.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for level in range(low, high):
        layer, size = r.VIAS[level]
        canvas.square(layer, x, y, size)
