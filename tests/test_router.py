"""Placement and routing helpers"""

import pytest

from delay_window.layout import channel
from delay_window.layout.primitives import Canvas, Column, Side, stack
from delay_window.layout.ring_vco import regions_for
from delay_window.netlist import Device


def device(name, drain, gate, source):
    return Device(name, drain, gate, source, "vss", "n", 1.0, 0.15, 1)


def test_common_centroid_strip_shares_every_region():
    strip = [device("A1", "op", "ip", "s"), device("B1", "on", "in", "s"),
             device("B2", "on", "in", "s"), device("A2", "op", "ip", "s")]
    assert regions_for(strip) == ["op", "s", "on", "s", "op"]


def test_two_finger_halves_put_sources_outside():
    strip = [device("A1a", "op", "ip", "s"), device("A1b", "op", "ip", "s"),
             device("B1a", "on", "in", "s"), device("B1b", "on", "in", "s")]
    assert regions_for(strip) == ["s", "op", "s", "on", "s"]


def test_strip_without_shared_region_fails():
    with pytest.raises(ValueError, match="no chain"):
        regions_for([device("A", "x", "g", "y"), device("B", "u", "g", "v")])


def test_packed_tracks_keep_their_spacing():
    points = [("a", 0.0), ("a", 5.0), ("b", 5.1), ("b", 9.0), ("c", 5.6), ("c", 7.0), ("d", 9.9), ("d", 12.0)]
    tracks = channel.assign_tracks(points)
    rows = {}
    for track in tracks.values():
        rows.setdefault(track.y, []).append(track)
    for row in rows.values():
        row.sort(key=lambda t: t.left)
        for left, right in zip(row, row[1:]):
            assert right.left - left.right >= 0.14
    # a and b overlap once stretched to their ends, so they sit on different rows
    assert tracks["a"].y != tracks["b"].y
    assert tracks["a"].y == tracks["d"].y


def test_wide_tracks_sit_nearest_the_devices():
    points = [("vdd", 0.0), ("vdd", 20.0), ("x", 10.0), ("x", 11.0)]
    tracks = channel.assign_tracks(points, wide={"vdd": 1.0}, floor=0.0)
    assert tracks["vdd"].y == pytest.approx(0.5)
    assert tracks["x"].y - 0.14 > tracks["vdd"].y + 0.5


def test_downward_channel_stacks_below_its_floor():
    tracks = channel.assign_tracks([("a", 0.0), ("a", 1.0)], floor=-2.0, direction=-1)
    assert tracks["a"].y < -2.0


def test_stretched_tracks_share_one_length():
    columns = [Column(0.0, "p0", 0, 1, True), Column(4.0, "p0", 0, 1, True),
               Column(1.0, "p1", 0, 1, True), Column(10.0, "p1", 0, 1, True)]
    tracks = channel.over_row(columns, ["p0", "p1"], [1.0, 2.0])
    lengths = {round(t.right - t.left, 6) for t in tracks.values()}
    assert len(lengths) == 1


def test_track_for_a_net_without_terminals_fails():
    with pytest.raises(ValueError, match="p1"):
        channel.over_row([Column(0.0, "p0", 0, 1, True)], ["p0", "p1"], [1.0, 2.0])


def test_crossers_keep_a_pitch_apart():
    crossers = channel.pick_crossers({"a": (0.0, 2.0), "b": (0.0, 2.0)}, {"a": (0.5, 3.0), "b": (1.0, 1.5)})
    xs = sorted(x for _, x in crossers)
    assert xs[1] - xs[0] >= 0.7 - 1e-9


def test_three_gate_nets_do_not_fit_the_lanes():
    side = Side(1.0, ["a", "b", "c", "d"], ["f0", "f1", "f2"])
    with pytest.raises(ValueError, match="two gate nets"):
        stack(Canvas("t"), 0.0, "t", 0.15, [("g1", "g1"), ("g2", "g2"), ("g3", "g3")], side, side)
