"""Channel router"""

from dataclasses import dataclass

from . import rules as r
from .rules import snap

TRACK_END = 0.2
TRACK_GAP = r.MET2_SPACE + 0.04


@dataclass
class Track:
    net: str
    left: float
    right: float
    y: float = 0.0
    width: float = r.TRACK


def spans_of(points):
    spans = {}
    for net, x in points:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    return spans


def assign_tracks(points, wide=None, floor=1.0, direction=1):
    """Give every net a horizontal second-metal track over the span of its points
    (net, x), packing nets whose spans do not overlap onto one row. Nets in wide get
    rows of their own nearest the devices. Rows stack from floor upwards, or downwards
    where direction is -1."""
    wide = wide or {}
    tracks = {}
    for net, (left, right) in spans_of(points).items():
        tracks[net] = Track(net, snap(left - TRACK_END), snap(right + TRACK_END), width=wide.get(net, r.TRACK))

    rows = [[tracks[net]] for net in wide if net in tracks]
    packed = []
    for track in sorted((t for t in tracks.values() if t.net not in wide), key=lambda t: (t.left, t.net)):
        for row in packed:
            if row[-1].right + TRACK_GAP <= track.left:
                row.append(track)
                break
        else:
            packed.append([track])
    rows += packed

    y = 0.0
    for row in rows:
        height = max(track.width for track in row)
        for track in row:
            track.y = snap(floor + direction * (y + height / 2))
        y += height + (r.TRACK_PITCH - r.TRACK)
    return tracks


def draw(canvas, columns, tracks):
    for track in tracks.values():
        canvas.box(r.MET2, track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)
    half_pad = r.VIA_SIZE / 2 + r.VIA_MET
    end_pad = r.VIA_SIZE / 2 + r.VIA_MET_END
    for column in columns:
        track = tracks[column.net]
        low = min(column.low, track.y - end_pad)
        high = max(column.high, track.y + end_pad)
        canvas.box(r.MET1, column.x - r.MET1_COLUMN / 2, low, column.x + r.MET1_COLUMN / 2, high)
        canvas.box(r.MET1, column.x - half_pad, track.y - end_pad, column.x + half_pad, track.y + end_pad)
        canvas.square(r.VIA, column.x, track.y, r.VIA_SIZE)


def over_row(columns, nets, rows, length=None):
    """Tracks laid over the devices, one a net at the given heights, each stretched to
    length where one is given."""
    spans = spans_of([(c.net, c.x) for c in columns if c.net in nets])
    if set(spans) != set(nets):
        raise ValueError(f"nets with no terminal: {sorted(set(nets) - set(spans))}")
    longest = max(b - a for a, b in spans.values()) + 2 * TRACK_END
    length = max(length or 0.0, longest)
    tracks = {}
    for net, y in zip(nets, rows):
        left, right = spans[net]
        middle = (left + right) / 2
        tracks[net] = Track(net, snap(middle - length / 2), snap(middle + length / 2), snap(y))
    return tracks


def label(canvas, tracks, nets):
    for net in nets:
        track = tracks[net]
        x = snap((track.left + track.right) / 2)
        canvas.box(r.MET2_PIN, x - 0.1, track.y - track.width / 2, x + 0.1, track.y + track.width / 2)
        canvas.label(r.MET2_LABEL, net, x, track.y)


def pick_crossers(low_spans, high_spans, pitch=r.MET3_PITCH):
    """Choose one x for each net in both channels, inside both spans where they overlap,
    at least a third-metal pitch from every other crosser."""
    taken = []
    windows = {}
    for net in low_spans:
        if net not in high_spans:
            continue
        (a1, b1), (a2, b2) = low_spans[net], high_spans[net]
        left, right = max(a1, a2), min(b1, b2)
        if left > right:
            # spans miss each other: cross at the gap's middle and stretch both tracks
            left = right = (left + right) / 2
        windows[net] = (left, right)
    crossers = []
    for net in sorted(windows, key=lambda n: (windows[n][1] - windows[n][0], n)):
        middle = sum(windows[net]) / 2
        for index in range(4000):
            x = snap(middle + (index + 1) // 2 * 0.05 * (1 if index % 2 else -1))
            if all(abs(x - other) >= pitch for other in taken):
                break
        else:
            raise ValueError(f"no room for a crosser of {net}")
        taken.append(x)
        crossers.append((net, x))
    return crossers


def draw_crossers(canvas, crossers, low_tracks, high_tracks):
    """Third-metal verticals from a track of the lower channel to the same net's track
    of the upper one."""
    for net, x in crossers:
        y0, y1 = sorted((low_tracks[net].y, high_tracks[net].y))
        pad = r.VIA2_SIZE / 2 + r.VIA2_MET3
        canvas.box(r.MET3, x - r.MET3_CROSSER / 2, y0 - pad, x + r.MET3_CROSSER / 2, y1 + pad)
        canvas.square(r.VIA2, x, y0, r.VIA2_SIZE)
        canvas.square(r.VIA2, x, y1, r.VIA2_SIZE)
