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
# split into two halves for common-centroid placement
SPLIT = ("stage_n", "stage_p", "latch_n", "latch_p")
# PMOS and NMOS drawn with shared gates
SAME_FINGERS = [("stage_n", "stage_p"), ("latch_n", "latch_p")]
SAME_LENGTH = [("switch_n", "switch_p"), ("dummy_n", "dummy_p"), ("stage_n", "latch_n"), ("starve_n", "starve_p")]


def context(design):
    return {}


def entries(devices, sizes):
    """The tile's one row: the starving devices at one end, beside the core, so that sn and
    sp stay short and nothing stands over or under the core's outputs."""
    d = {device.name: device for device in devices}
    dummies = lambda index: Pair(f"D{index}", [dummy(f"DP{index}", "p", sizes["dummy_p"])],
                                 [dummy(f"DN{index}", "n", sizes["dummy_n"])])
    a, b, la, lb = ({kind: halves(d[kind + name]) for kind in "PN"} for name in ("A", "B", "LA", "LB"))
    starving = [
        Taps("T0"),
        # the PMOS and NMOS starving devices one over the other, on gates of their own
        Pair("S", [d["PS"]], [d["NS"]]),
        Pair("NF", [], [d["NF"]]),
        # taps between them and the core keep every diffusion within the latch-up distance
        Taps("T1"),
    ]
    core = [
        dummies(1),
        # common centroid: A B B A for the inverters, LA LB and LB LA for the latch, so that
        # op and on each own one end region of each latch strip; one strip LA LB LB LA would
        # give on both end regions and op only the shared middle one, and load them unequally
        Pair("AB", [a["P"][0], b["P"][0], b["P"][1], a["P"][1]], [a["N"][0], b["N"][0], b["N"][1], a["N"][1]]),
        Pair("L1", [la["P"][0], lb["P"][0]], [la["N"][0], lb["N"][0]]),
        Pair("L2", [lb["P"][1], la["P"][1]], [lb["N"][1], la["N"][1]]),
        dummies(2),
        Pair("WA", [d["PWA"]], [d["NWA"]]),
        Pair("WB", [d["PWB"]], [d["NWB"]]),
        Taps("T2"),
    ]
    return starving, core


# the entries over which the outputs and the links run
CORE = ("D1", "AB", "L1", "L2", "D2", "WA", "WB")


def stackup(devices, sizes):
    starving, core = entries(devices, sizes)
    return [
        # sn lies next to the row, where the core's NMOS sources and the starving NMOS drains
        # meet it; vss at the edge, shared with the cell that abuts there
        Channel("bottom", ["vss", "vctrl", "enb", "en", "sn"], wide={"vss": 0.8, "sn": 0.5},
                full={"vss", "vctrl"}),
        Row("core", starving + core, up={"sp", "vdd", "vbp"}, down={"sn", "vss", "en", "enb", "vctrl"},
            band={"op", "on", "ip", "in"}, band_over=CORE),
        Channel("top", ["sp", "vbp", "vdd"], wide={"sp": 0.5, "vdd": 0.8}, full={"vdd", "vbp"}),
    ]


# band heights of the tile's own output tracks, apart so that the complementary outputs do
# not run side by side; the ring runs its links on the others
BAND = {"op": 5, "on": 2}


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
        column, = [c for c in built.columns["core"] if c.net == net]
        record.pin(net, "met1", column.x - 0.115, column.low, column.x + 0.115, column.high)
    return record
