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
SAME_LENGTH = [("switch_n", "switch_p"), ("dummy_n", "dummy_p"), ("stage_n", "latch_n")]


def context(design):
    return {}


def entries(devices, sizes):
    """The three rows of the tile: NMOS starving devices, the stage core, PMOS starving devices."""
    d = {device.name: device for device in devices}
    dummies = lambda index: Pair(f"D{index}", [dummy(f"DP{index}", "p", sizes["dummy_p"])],
                                 [dummy(f"DN{index}", "n", sizes["dummy_n"])])
    a, b, la, lb = ({kind: halves(d[kind + name]) for kind in "PN"} for name in ("A", "B", "LA", "LB"))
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
    ]
    # taps at both ends of the starving rows keep every diffusion of the tile near a tap
    starve_n = [Taps("T0", p=False, join=True), Pair("NS", [], [d["NS"]]), Pair("NF", [], [d["NF"]]),
                Taps("T1", p=False)]
    starve_p = [Taps("T2", n=False, join=True), Pair("PS", [d["PS"]], []), Taps("T3", n=False)]
    return starve_n, core, starve_p


def stackup(devices, sizes):
    starve_n, core, starve_p = entries(devices, sizes)
    return [
        Channel("bottom", ["vss", "vctrl"], wide={"vss": 0.8}, full={"vss", "vctrl"}),
        Row("starve_n", starve_n, up={"sn", "en"}, down={"vctrl", "vss"}),
        Channel("a", ["en", "sn", "vss", "enb"], wide={"sn": 0.5}, full={"vss"}),
        Row("core", core, up={"sp", "vdd"}, down={"sn", "vss", "en", "enb"}, band={"op", "on", "ip", "in"}),
        Channel("b", ["vdd", "sp", "vbp"], wide={"sp": 0.5}, full={"vdd", "vbp"}),
        Row("starve_p", starve_p, up={"vdd"}, down={"sp", "vbp"}),
        Channel("top", ["vdd"], wide={"vdd": 0.8}, full={"vdd"}),
    ]


# band heights of the tile's own output tracks, apart so that the complementary outputs do
# not run side by side and op nearest the blends above; the ring runs its links on the others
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
    for channel, net in (("top", "vdd"), ("bottom", "vss"), ("bottom", "vctrl"), ("b", "vbp"),
                         ("a", "en"), ("a", "enb")):
        track = built.tracks[channel][net]
        middle = (track.left + track.right) / 2
        record.pin(net, "met2", middle - 0.2, track.y - track.width / 2, middle + 0.2, track.y + track.width / 2)
    for net in ("ip", "in"):
        column, = [c for c in built.columns["core"] if c.net == net]
        record.pin(net, "met1", column.x - 0.115, column.low, column.x + 0.115, column.high)
    return record
