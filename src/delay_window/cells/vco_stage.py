"""Ring stage tile"""

from ..layout.placer import Pair, Taps, check_placement, dummy, halves, replace_model
from ..layout.primitives import Canvas
from ..layout.record import CellRecord
from ..layout.rows import Channel, Row, band_track, build

NAME = "vco_stage"
PORTS = ["vdd", "vss", "vctrl", "vbp", "ip", "in", "op", "on", "en", "enb"]
ROLES = {
    "stage_n": "n", "stage_p": "p",
    "latch_n": "n", "latch_p": "p",
    "starve_n": "n", "starve_p": "p",
    "floor_n": "n",
    "switch_n": "n", "switch_p": "p",
    "dummy_n": "n", "dummy_p": "p",
}
# split into two halves for common-centroid placement, where they have more than one finger
SPLIT = ("stage_n", "stage_p", "latch_n", "latch_p")
# PMOS and NMOS drawn with shared gates
SAME_FINGERS = [("stage_n", "stage_p"), ("latch_n", "latch_p")]
SAME_LENGTH = [("switch_n", "switch_p"), ("dummy_n", "dummy_p"), ("stage_n", "latch_n"), ("starve_n", "starve_p")]


def context(design):
    return {}


def split(device):
    """A device as its two halves for common-centroid placement, or whole at one finger."""
    return halves(device) if device.nf > 1 else (device,)


def centroid(name, x, y):
    """Strips for the two sides' devices x and y, each given whole or as two halves, so that
    both share one centroid and each side's drains are alike. Halves of several fingers
    stand in one strip X Y Y X, where every drain region lies inside a half; halves of one
    finger stand in two strips X Y and Y X, so that each side owns one end region of each,
    since one strip X Y Y X would give one side both end regions and the other only the
    shared middle one; whole devices of one finger stand in one strip X Y."""
    if len(x["P"]) == 1:
        return [Pair(name, [x["P"][0], y["P"][0]], [x["N"][0], y["N"][0]])]
    if x["P"][0].nf > 1:
        return [Pair(name, [x["P"][0], y["P"][0], y["P"][1], x["P"][1]],
                     [x["N"][0], y["N"][0], y["N"][1], x["N"][1]])]
    return [Pair(name + "1", [x["P"][0], y["P"][0]], [x["N"][0], y["N"][0]]),
            Pair(name + "2", [y["P"][1], x["P"][1]], [y["N"][1], x["N"][1]])]


def entries(devices, sizes):
    """The tile's one row: the starving devices at one end, beside the core, so that sn and
    sp stay short and nothing stands over or under the core's outputs."""
    d = {device.name: device for device in devices}
    dummies = lambda index: Pair(f"D{index}", [dummy(f"DP{index}", "p", sizes["dummy_p"])],
                                 [dummy(f"DN{index}", "n", sizes["dummy_n"])])
    a, b, la, lb = ({kind: split(d[kind + name]) for kind in "PN"} for name in ("A", "B", "LA", "LB"))
    starving = [
        Taps("T0"),
        # the PMOS and NMOS starving devices one over the other, on gates of their own
        Pair("S", [d["PS"]], [d["NS"]]),
        Pair("NF", [], [d["NF"]]),
        # taps between them and the core keep every diffusion within the latch-up distance
        Taps("T1"),
    ]
    inverters = centroid("AB", a, b)
    latch = centroid("L", la, lb)
    core = [dummies(1)] + inverters + latch + [
        dummies(2),
        Pair("WA", [d["PWA"]], [d["NWA"]]),
        Pair("WB", [d["PWB"]], [d["NWB"]]),
        Taps("T2"),
    ]
    return starving, core


def stackup(devices, sizes):
    starving, core = entries(devices, sizes)
    # the outputs and the links run over the core's devices
    over = tuple(entry.name for entry in core if isinstance(entry, Pair))
    return [
        # sn lies next to the row, where the core's NMOS sources and the starving NMOS drains
        # meet it; vss at the edge, shared with the cell that abuts there
        Channel("bottom", ["vss", "vctrl", "enb", "en", "sn"], wide={"vss": 0.8, "sn": 0.5},
                full={"vss", "vctrl"}),
        Row("core", starving + core, up={"sp", "vdd", "vbp"}, down={"sn", "vss", "en", "enb", "vctrl"},
            band={"op", "on", "ip", "in"}, band_over=over, band_tracks=BAND_TRACKS),
        Channel("top", ["sp", "vbp", "vdd"], wide={"sp": 0.5, "vdd": 0.8}, full={"vdd", "vbp"}),
    ]


# band heights of the tile's own output tracks, apart so that the complementary outputs do
# not run side by side, and one each side of the band's middle, so that both outputs reach
# theirs through columns of the same length; the ring runs its links on the others
BAND = {"op": 4, "on": 2}
BAND_TRACKS = 6
# band heights that join the gates of the two inverter strips, where there are two; the
# ring's links then keep off them over the inverters
INPUT_BAND = {"ip": 0, "in": 5}


def draw(devices, design, kit, library, records):
    sizes = design[NAME]
    kinds = {kit.nfet: "n", kit.pfet: "p"}
    devices = [replace_model(device, kinds) for device in devices]
    parts = stackup(devices, sizes)
    check_placement(devices, [e for part in parts if hasattr(part, "entries") for e in part.entries])

    canvas = Canvas(NAME, library)
    built = build(canvas, parts, kit.min_w)
    record = CellRecord(NAME, canvas, outline=(0.0, 0.0, built.width, built.height), built=built)
    for net, index in BAND.items():
        track = band_track(canvas, built, "core", net, index)
        built.tracks.setdefault("band", {})[net] = track
        record.pin(net, "met2", track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)
    for channel, net in (("top", "vdd"), ("bottom", "vss"), ("bottom", "vctrl"), ("top", "vbp"),
                         ("bottom", "en"), ("bottom", "enb")):
        track = built.tracks[channel][net]
        middle = (track.left + track.right) / 2
        record.pin(net, "met2", middle - 0.2, track.y - track.width / 2, middle + 0.2, track.y + track.width / 2)
    for net in ("ip", "in"):
        columns = sorted((c for c in built.columns["core"] if c.net == net), key=lambda c: c.x)
        if len(columns) > 1:
            # inverters of one-finger halves stand in two strips, whose gates a track joins
            band_track(canvas, built, "core", net, INPUT_BAND[net])
        column = columns[0]
        record.pin(net, "met1", column.x - 0.115, column.low, column.x + 0.115, column.high)
    return record
