"""Rows of devices with channels between them"""

from dataclasses import dataclass, field, replace

from . import rules as r
from .placer import Gap, Taps, draw_entry
from .primitives import LANES, N_EDGE, P_EDGE, PAD_Y, COLUMN_ROOM, wells_and_implants
from .rules import snap

CHANNEL_GAP = 0.4
TRACK_END = 0.2
TRACK_GAP = r.TRACK_PITCH - r.TRACK
EDGE = 0.3
BAND_PITCH = 0.7
VIA_ROOM = 0.6
GAP = 0.52


@dataclass
class Track:
    net: str
    left: float
    right: float
    y: float = 0.0
    width: float = r.TRACK


@dataclass
class Row:
    """Entries placed left to right; each column's net rises to the channel above (up),
    drops to the one below (down) or spans the row for tracks over the devices (band)."""
    name: str
    entries: list
    up: set = field(default_factory=set)
    down: set = field(default_factory=set)
    band: set = field(default_factory=set)
    to: dict = field(default_factory=dict)    # net -> a channel further away, past empty rows
    band_over: tuple = ()                     # entries whose strips the band spans; all where empty
    band_tracks: int = 0                      # band heights the band must hold, grown evenly about them


@dataclass
class Channel:
    """Second-metal tracks, one net a row, listed from the bottom up. Nets in full run the
    whole width of the cell, so that cells placed side by side join them."""
    name: str
    nets: list
    wide: dict = field(default_factory=dict)
    full: set = field(default_factory=set)


@dataclass
class Built:
    width: float
    height: float
    rows: dict          # row name -> origin y
    items: dict         # row name -> items, in cell coordinates
    columns: dict       # row name -> columns, in cell coordinates
    bands: dict         # row name -> (low, high)
    tracks: dict        # channel name -> net -> Track
    levels: dict        # channel name -> net -> y, planned even where a cell has no such track
    frame: tuple = ()   # row origins, track heights, row extents and height, for cells drawn to match
    stackup: list = field(default_factory=list)
    crossers: list = field(default_factory=list)


def row_extent(row, tap_depth):
    """Lowest and highest reach of a row's strips and gate lanes about its origin."""
    p_depth = n_depth = 0.0
    for entry in row.entries:
        if isinstance(entry, Gap):
            continue
        if isinstance(entry, Taps):
            p_depth = max(p_depth, tap_depth if entry.p else 0.0)
            n_depth = max(n_depth, tap_depth if entry.n else 0.0)
        else:
            p_depth = max([p_depth] + [d.w / d.nf for d in entry.p])
            n_depth = max([n_depth] + [d.w / d.nf for d in entry.n])
    low = -N_EDGE - n_depth if n_depth else LANES[1] - PAD_Y
    high = P_EDGE + p_depth if p_depth else LANES[0] + PAD_Y
    return low, high, p_depth, n_depth


def plan(stackup, tap_depth):
    """Origins of rows and heights of tracks, bottom up, for a list of channels and rows."""
    y = 0.0
    origins, levels, extents = {}, {}, {}
    previous = None
    for part in stackup:
        if isinstance(part, Channel):
            y += CHANNEL_GAP if previous is not None else 0.0
            levels[part.name] = {}
            for index, net in enumerate(part.nets):
                width = part.wide.get(net, r.TRACK)
                if index:
                    y += TRACK_GAP
                levels[part.name][net] = snap(y + width / 2)
                y += width
        else:
            low, high, _, _ = row_extent(part, tap_depth)
            y += CHANNEL_GAP - low
            origins[part.name] = snap(y)
            extents[part.name] = (snap(y + low), snap(y + high))
            y += high
        previous = part
    return origins, levels, extents, snap(y)


def build(canvas, stackup, tap_depth, width=None, frame=None):
    """Draw the rows, the channel tracks and the columns between them, and join nets that
    have tracks in two channels with third-metal crossers. A frame from another build puts
    rows and tracks at that cell's heights."""
    frame = frame or plan(stackup, tap_depth)
    origins, levels, extents, height = frame
    channels = [part for part in stackup if isinstance(part, Channel)]
    rows = [part for part in stackup if isinstance(part, Row)]

    # draw each row from x = EDGE at its origin
    items, columns, joined = {}, {}, {}
    for row in rows:
        canvas.origin = (0.0, origins[row.name])
        placed, x = [], EDGE - COLUMN_ROOM + 0.25
        if not row.entries:
            items[row.name], columns[row.name] = [], []
            canvas.origin = (0.0, 0.0)
            continue
        for entry in row.entries:
            if isinstance(entry, Gap):
                x = snap(x + entry.width)
                continue
            item = draw_entry(canvas, x, entry, tap_depth)
            placed.append(item)
            x = snap(item.x1 + GAP - COLUMN_ROOM)
        canvas.origin = (0.0, 0.0)
        dy = origins[row.name]
        items[row.name] = placed
        columns[row.name] = [replace(c, low=c.low + dy, high=c.high + dy)
                             for item in placed for c in item.columns]
        joined[row.name] = {round(c.x, 4) for entry, item in zip([e for e in row.entries if not isinstance(e, Gap)], placed)
                            if getattr(entry, "join", False) for c in item.columns}
    right = max(item.x1 for placed in items.values() for item in placed) + EDGE
    rows = [row for row in rows if row.entries]
    width = snap(max(width or 0.0, right))

    # implants per row, and wells joined across rows
    wells = []
    for row in rows:
        canvas.origin = (0.0, origins[row.name])
        wells_and_implants(canvas, items[row.name], nwell=False, left=0.0, right=width)
        canvas.origin = (0.0, 0.0)
        _, _, p_depth, _ = row_extent(row, tap_depth)
        if p_depth:
            wells.append([origins[row.name] + P_EDGE - r.NWELL_PDIFF,
                          origins[row.name] + P_EDGE + p_depth + r.NWELL_PDIFF])
    # one well over every PMOS strip, so that one row of well taps serves them all
    # a well under the top rail meets the well of a cell placed above, upside down
    if wells:
        high = height if row_extent(rows[-1], tap_depth)[2] else max(high for _, high in wells)
        canvas.box(r.NWELL, 0.0, min(low for low, _ in wells), width, high)

    # route every column to its channel or band
    neighbours = {}
    for index, part in enumerate(stackup):
        if isinstance(part, Row):
            below = stackup[index - 1] if index and isinstance(stackup[index - 1], Channel) else None
            above = stackup[index + 1] if index + 1 < len(stackup) and isinstance(stackup[index + 1], Channel) else None
            neighbours[part.name] = (below, above)
    routed = {channel.name: [] for channel in channels}
    bands = {}
    ties = set()
    for row in rows:
        below, above = neighbours[row.name]
        bands[row.name] = extents[row.name]
        if row.band_over:
            over = [item for item in items[row.name] if item.name in row.band_over]
            if len(over) != len(row.band_over):
                raise ValueError(f"row {row.name}: the band spans entries it does not hold")
            dy = origins[row.name]
            low, high = dy - N_EDGE - max(i.n_depth for i in over), dy + P_EDGE + max(i.p_depth for i in over)
            # a band too low for its tracks grows at both ends, within the row
            need = r.TRACK + 0.05 + (row.band_tracks - 1) * BAND_PITCH if row.band_tracks else 0.0
            grow = max(0.0, need - (high - low)) / 2
            bottom, top = extents[row.name]
            low, high = low - grow, high + grow
            if low < bottom:
                low, high = bottom, high + bottom - low
            if high > top:
                low, high = low - (high - top), top
            if low < bottom - 1e-9:
                raise ValueError(f"row {row.name} has no room for {row.band_tracks} band tracks")
            bands[row.name] = (snap(low), snap(high))
        for column in columns[row.name]:
            ways = [way for way, nets in (("up", row.up), ("down", row.down), ("band", row.band),
                                          ("to", row.to)) if column.net in nets]
            if round(column.x, 4) in joined[row.name]:
                ways = ["both"]
            if len(ways) != 1:
                raise ValueError(f"row {row.name}: net {column.net} needs exactly one way out, has {ways}")
            way = ways[0]
            if way == "band":
                # tracks over the row reach these columns, each only as far as it needs
                continue
            if way == "both":
                if below is None or above is None or not column.free:
                    raise ValueError(f"row {row.name}: {column.net} cannot join the channels on both sides")
                routed[below.name].append(column)
                routed[above.name].append(column)
                ties.add((below.name, above.name, column.net))
                continue
            channel = above if way == "up" else below
            if way == "to":
                channel = next(c for c in channels if c.name == row.to[column.net])
            if channel is None:
                raise ValueError(f"row {row.name}: no channel {way} for {column.net}")
            if not column.free and way != "to" and column.up != (way == "up"):
                raise ValueError(f"row {row.name}: {column.net} at x = {column.x:.2f} cannot leave "
                                 f"its strip {way}, because the other strip lies in the way")
            if column.net not in levels[channel.name]:
                raise ValueError(f"channel {channel.name} has no track for {column.net}")
            routed[channel.name].append(column)

    tracks = {}
    for channel in channels:
        tracks[channel.name] = {}
        for net, y in levels[channel.name].items():
            xs = [c.x for c in routed[channel.name] if c.net == net]
            if net in channel.full:
                left, right_end = 0.0, width
            elif xs:
                left = max(min(xs) - TRACK_END, 0.1)
                right_end = min(max(xs) + TRACK_END, width - 0.1)
            else:
                continue
            tracks[channel.name][net] = Track(net, snap(left), snap(right_end), y,
                                              channel.wide.get(net, r.TRACK))
        draw_tracks(canvas, routed[channel.name], tracks[channel.name])

    built = Built(width, height, origins, items, columns, bands, tracks, levels, frame, stackup)
    cross(canvas, built, channels, ties)
    return built


def draw_tracks(canvas, columns, tracks):
    half_pad = r.VIA_SIZE / 2 + r.VIA_MET
    end_pad = r.VIA_SIZE / 2 + r.VIA_MET_END
    for track in tracks.values():
        canvas.box(r.MET2, track.left, track.y - track.width / 2, track.right, track.y + track.width / 2)
    last, previous = {}, {}
    for column in sorted(columns, key=lambda c: c.x):
        track = tracks[column.net]
        low = min(column.low, track.y - end_pad)
        high = max(column.high, track.y + end_pad)
        canvas.box(r.MET1, column.x - r.MET1_COLUMN / 2, low, column.x + r.MET1_COLUMN / 2, high)
        canvas.box(r.MET1, column.x - half_pad, track.y - end_pad, column.x + half_pad, track.y + end_pad)
        # columns of one net from both sides of a track can land side by side: bridge them
        # and keep one via
        near = previous.get(column.net)
        previous[column.net] = column.x
        if near is not None and column.x - near < VIA_ROOM:
            canvas.box(r.MET1, near, track.y - end_pad, column.x, track.y + end_pad)
        if column.net in last and column.x - last[column.net] < VIA_ROOM:
            continue
        canvas.square(r.VIA, column.x, track.y, r.VIA_SIZE)
        last[column.net] = column.x


def cross(canvas, built, channels, ties=(), pitch=r.MET3_PITCH):
    """Third-metal verticals joining each net's tracks in consecutive channels, where no
    tap column ties them already."""
    taken = []
    for lower, upper in zip(channels, channels[1:]):
        for net, low_track in built.tracks[lower.name].items():
            # the next channel up that also holds the net
            above = [c for c in channels[channels.index(lower) + 1:] if net in built.tracks[c.name]]
            if not above or above[0] is not upper or (lower.name, upper.name, net) in ties:
                continue
            high_track = built.tracks[upper.name][net]
            left = max(low_track.left, high_track.left) + 0.5
            right = min(low_track.right, high_track.right) - 0.5
            if left > right:
                raise ValueError(f"tracks of {net} in {lower.name} and {upper.name} do not overlap")
            x = None
            for step in range(int((right - left) / 0.05) + 1):
                candidate = snap(right - step * 0.05)
                if all(abs(candidate - other) >= pitch for other in taken):
                    x = candidate
                    break
            if x is None:
                raise ValueError(f"no room for a crosser of {net}")
            taken.append(x)
            built.crossers.append((net, x, low_track.y, high_track.y))
            pad = r.VIA2_SIZE / 2 + r.VIA2_MET3_END
            canvas.box(r.MET3, x - r.MET3_CROSSER / 2, low_track.y - pad, x + r.MET3_CROSSER / 2,
                       high_track.y + pad)
            canvas.square(r.VIA2, x, low_track.y, r.VIA2_SIZE)
            canvas.square(r.VIA2, x, high_track.y, r.VIA2_SIZE)


def band_level(built, row, index):
    """Height of band track index over a row, counted from the bottom of its strips."""
    low, high = built.bands[row]
    y = snap(low + r.TRACK / 2 + 0.05 + index * BAND_PITCH)
    if y + r.TRACK / 2 > high + 1e-6:
        raise ValueError(f"row {row} has no room for band track {index}")
    return y


def band_track(canvas, built, row, net, index, reach=()):
    """A second-metal track over a row at band height index, joined to every column of
    net in that row and stretched over the extra x positions in reach."""
    y = band_level(built, row, index)
    columns = [c for c in built.columns[row] if c.net == net]
    if not columns:
        raise ValueError(f"row {row} has no column of {net}")
    return join(canvas, columns, y, reach)


def join(canvas, columns, y, reach=()):
    """A second-metal track at height y joined to the given columns, all of one net, and
    stretched over the extra x positions in reach; each column runs on to the track."""
    nets = {c.net for c in columns}
    if len(nets) != 1:
        raise ValueError(f"a track joins columns of one net, got {sorted(nets)}")
    net = nets.pop()
    xs = [c.x for c in columns] + list(reach)
    track = Track(net, snap(min(xs) - TRACK_END), snap(max(xs) + TRACK_END), y)
    draw_tracks(canvas, columns, {net: track})
    return track
