"""Row planning, placement and channel helpers"""

import pytest

from delay_window.layout.placer import Pair, Taps, check_placement, fingers, halves, regions_for, side
from delay_window.layout.primitives import Canvas, Column, N_EDGE, P_EDGE, Side, stack
from delay_window.layout.rows import BAND_PITCH, CHANNEL_GAP, TRACK_END, Channel, Row, band_level, build, join, plan
from delay_window.layout.rules import TRACK
from delay_window.netlist import Device


def device(name, drain="d", gate="g", source="s", kind="n", w=1.0, nf=1):
    return Device(name, drain, gate, source, "vss", kind, w, 0.15, nf)


def stackup(p_fingers=(1.0,), n_fingers=(0.6,)):
    """Two channels around one row; the first PMOS device has two fingers, so that depths
    are taken per finger."""
    entries = []
    for index, (p_width, n_width) in enumerate(zip(p_fingers, n_fingers)):
        nf = 2 if index == 0 else 1
        entries.append(Pair(f"E{index}", [device(f"P{index}", kind="p", w=p_width * nf, nf=nf)],
                            [device(f"N{index}", w=n_width)]))
    return [
        Channel("bottom", ["vss", "x"], wide={"vss": 0.8}),
        Row("core", entries),
        Channel("top", ["vdd", "y"], wide={"vdd": 0.5}),
    ]


# row planning

def test_tracks_stack_in_the_listed_order_with_the_listed_widths():
    _, levels, _, height = plan(stackup(), 0.42)
    # heights worked by hand for this stackup
    assert list(levels["bottom"]) == ["vss", "x"]
    assert levels["bottom"] == pytest.approx({"vss": 0.4, "x": 1.12})
    assert list(levels["top"]) == ["vdd", "y"]
    assert levels["top"] == pytest.approx({"vdd": 5.25, "y": 5.82})
    assert height == pytest.approx(5.96)


def test_row_sits_a_channel_gap_above_the_channel_below():
    origins, levels, extents, _ = plan(stackup(), 0.42)
    low, high = extents["core"]
    assert low == pytest.approx(levels["bottom"]["x"] + TRACK / 2 + CHANNEL_GAP)
    assert origins["core"] == pytest.approx(low + N_EDGE + 0.6)
    assert high == pytest.approx(origins["core"] + P_EDGE + 1.0)
    assert levels["top"]["vdd"] - 0.25 == pytest.approx(high + CHANNEL_GAP)


@pytest.mark.parametrize("p_fingers, n_fingers, rise", [
    ((1.3, 1.0), (0.6, 0.6), 0.0), ((1.0, 1.3), (0.6, 0.6), 0.0),
    ((1.0, 1.0), (0.9, 0.6), 0.3), ((1.0, 1.0), (0.6, 0.9), 0.3),
], ids=["p first", "p last", "n first", "n last"])
def test_wider_finger_raises_everything_above_by_the_difference(p_fingers, n_fingers, rise):
    origins, levels, extents, height = plan(stackup((1.0, 1.0), (0.6, 0.6)), 0.42)
    wider = plan(stackup(p_fingers, n_fingers), 0.42)
    assert wider[1]["bottom"] == pytest.approx(levels["bottom"])
    assert wider[0]["core"] == pytest.approx(origins["core"] + rise)
    assert wider[2]["core"] == pytest.approx((extents["core"][0], extents["core"][1] + 0.3))
    assert wider[1]["top"] == pytest.approx({net: y + 0.3 for net, y in levels["top"].items()})
    assert wider[3] == pytest.approx(height + 0.3)


@pytest.mark.parametrize("last", [False, True], ids=["taps first", "taps last"])
@pytest.mark.parametrize("depth, origin_rise, height_rise", [(0.5, 0.0, 0.0), (0.8, 0.2, 0.2), (1.2, 0.6, 0.8)])
def test_taps_deeper_than_the_fingers_set_the_row(depth, origin_rise, height_rise, last):
    origins, _, _, height = plan(stackup(), depth)
    tapped = stackup()
    tapped[1].entries.insert(len(tapped[1].entries) if last else 0, Taps("T"))
    tapped_origins, _, _, tapped_height = plan(tapped, depth)
    assert tapped_origins["core"] - origins["core"] == pytest.approx(origin_rise)
    assert tapped_height - height == pytest.approx(height_rise)


# a band over some entries of a row

def band_stackup(over=("C",), tracks=0, tall_p=2.0, tall_n=1.0):
    """A row of a tall device, 2 um PMOS and 1 um NMOS fingers unless given, beside a short
    one of 1 um and 0.6 um, whose band runs over the short one."""
    tall = Pair("S", [device("PS", "vdd", "g", "vdd", kind="p", w=2 * tall_p, nf=2)],
                [device("NS", "vss", "h", "vss", w=2 * tall_n, nf=2)])
    short = Pair("C", [device("PC", "o", "i", "vdd", kind="p", w=1.0)], [device("NC", "o", "i", "vss", w=0.6)])
    return [
        Channel("bottom", ["vss", "h"], full={"vss"}),
        Row("core", [tall, short], up={"vdd", "g"}, down={"vss", "h"}, band={"o", "i"},
            band_over=over, band_tracks=tracks),
        Channel("top", ["vdd", "g"], full={"vdd"}),
    ]


def band_of(stackup):
    built = build(Canvas("band"), stackup, 0.42)
    origin = built.rows["core"]
    low, high = built.bands["core"]
    return low - origin, high - origin


def test_band_spans_only_the_entries_it_runs_over():
    assert band_of(band_stackup()) == pytest.approx((-N_EDGE - 0.6, P_EDGE + 1.0))
    # without band_over it spans the whole row, the tall device's strips
    assert band_of(band_stackup(over=())) == pytest.approx((-N_EDGE - 1.0, P_EDGE + 2.0))


def test_band_that_holds_its_tracks_does_not_grow():
    # four tracks need 0.28 + 0.05 + 3 pitches = 2.43 um, and the short strips give 2.94 um
    assert band_of(band_stackup(tracks=4)) == pytest.approx((-N_EDGE - 0.6, P_EDGE + 1.0))


def test_band_too_low_for_its_tracks_grows_evenly_and_stops_at_the_row():
    # six tracks need 3.83 um: 0.445 um more at each end, but the row ends 0.4 um below the
    # short NMOS strip, so the rest goes to the top
    low, high = band_of(band_stackup(tracks=6))
    assert high - low == pytest.approx(0.28 + 0.05 + 5 * BAND_PITCH)
    assert low == pytest.approx(-N_EDGE - 1.0)
    assert high == pytest.approx(P_EDGE + 1.0 + 0.445 + 0.045)


def test_band_too_low_for_its_tracks_stops_at_the_top_of_the_row():
    # the tall device's PMOS is as short as the short one's, so the row ends at the short
    # PMOS strip and the band grows down by all 0.89 um
    low, high = band_of(band_stackup(tracks=6, tall_p=1.0, tall_n=2.0))
    assert high == pytest.approx(P_EDGE + 1.0)
    assert low == pytest.approx(P_EDGE + 1.0 - (0.28 + 0.05 + 5 * BAND_PITCH))


def test_band_grown_to_its_tracks_takes_the_highest():
    built = build(Canvas("band"), band_stackup(tracks=6), 0.42)
    low, high = built.bands["core"]
    assert band_level(built, "core", 5) + TRACK / 2 == pytest.approx(high)
    with pytest.raises(ValueError, match="no room for band track 6"):
        band_level(built, "core", 6)


def test_band_of_more_tracks_than_the_row_holds_fails():
    with pytest.raises(ValueError, match="no room for 9 band tracks"):
        band_of(band_stackup(tracks=9))


def test_band_over_an_entry_the_row_lacks_fails():
    with pytest.raises(ValueError, match="band spans entries it does not hold"):
        band_of(band_stackup(over=("C", "X")))


def test_join_runs_a_track_over_the_given_columns_only():
    canvas = Canvas("join")
    built = build(canvas, band_stackup(), 0.42)
    origin = built.rows["core"]
    # join the short device's output, whose PMOS and NMOS terminals share one column
    output, = [c for c in built.columns["core"] if c.net == "o"]
    track = join(canvas, [output], origin)
    assert (track.net, track.y) == ("o", origin)
    assert (track.left, track.right) == pytest.approx((output.x - TRACK_END, output.x + TRACK_END))
    reached = join(canvas, [output], origin + 1.0, reach=(output.x + 2.0,))
    assert reached.right == pytest.approx(output.x + 2.0 + TRACK_END)


def test_join_of_two_nets_fails():
    canvas = Canvas("join")
    built = build(canvas, band_stackup(), 0.42)
    mixed = [c for c in built.columns["core"] if c.net in ("o", "i")]
    with pytest.raises(ValueError, match=r"one net, got \['i', 'o'\]"):
        join(canvas, mixed, built.rows["core"])


# placer

def test_common_centroid_strip_shares_every_region():
    strip = [device("A1", "op", "ip", "s"), device("B1", "on", "in", "s"),
             device("B2", "on", "in", "s"), device("A2", "op", "ip", "s")]
    assert regions_for(strip) == ["op", "s", "on", "s", "op"]


def test_two_finger_halves_put_sources_outside():
    strip = [device("A1a", "op", "ip", "s"), device("A1b", "op", "ip", "s"),
             device("B1a", "on", "in", "s"), device("B1b", "on", "in", "s")]
    assert regions_for(strip) == ["s", "op", "s", "on", "s"]


def test_strip_without_shared_region_fails():
    with pytest.raises(ValueError, match=r"no chain of shared regions along \['A', 'B'\]"):
        regions_for([device("A", "x", "g", "y"), device("B", "u", "g", "v")])


def test_halves_and_fingers_split_a_device():
    first, second = halves(device("NA", w=1.8, nf=2))
    assert (first.name, second.name, first.w, first.nf) == ("NA_1", "NA_2", 0.9, 1)
    assert [(f.name, f.w, f.nf) for f in fingers(device("NS", w=6.0, nf=3))] == \
        [("NS_f0", 2.0, 1), ("NS_f1", 2.0, 1), ("NS_f2", 2.0, 1)]


def test_strip_of_unequal_fingers_fails():
    with pytest.raises(ValueError, match="fingers of unequal width on one strip"):
        side([device("A", w=1.0), device("B", "d", "h", w=2.0, nf=2), device("C", w=1.05)])


def test_placement_with_every_device_once_or_halved_passes():
    devices = [device("NA", nf=2, w=2.0), device("NS")]
    check_placement(devices, [Taps("T"), Pair("AB", [], list(halves(devices[0]))), Pair("S", [], [devices[1]])])


def test_placement_leaving_a_device_out_fails():
    with pytest.raises(ValueError, match="left out of the placement: NS"):
        check_placement([device("NA"), device("NS")], [Pair("A", [], [device("NA")])])


def test_empty_placement_fails():
    with pytest.raises(ValueError, match="left out of the placement: NA"):
        check_placement([device("NA")], [])


@pytest.mark.parametrize("count", [2, 3])
def test_device_placed_more_than_once_fails(count):
    with pytest.raises(ValueError, match=f"NA is placed {count} times"):
        check_placement([device("NA")], [Pair(f"A{i}", [], [device("NA")]) for i in range(count)])


# channel helpers

def test_three_gate_nets_do_not_fit_the_lanes():
    strip = Side(1.0, ["a", "b", "c", "d"], ["f0", "f1", "f2"])
    with pytest.raises(ValueError, match="at most two gate nets"):
        stack(Canvas("t"), 0.0, "t", 0.15, [("g1", "g1"), ("g2", "g2"), ("g3", "g3")], strip, strip)
