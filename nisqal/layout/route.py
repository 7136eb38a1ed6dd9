import copy
from dataclasses import dataclass, field

from nisqal.layout.units import M3_SPACE, M3_WIDE_SPACE, snap, um

BAR = 600
CONTACT = 170
CONTACT_END = 300
BAR_TO_TRACK = 450
ROW_TO_TRACK = 450
BAR_TO_ROW = 600
TRACK = 300
TRACK_PITCH = 500
TRACK_END = 250
STUB = 260
STUB_PAST_TRACK = 160
STUB_INTO_BAR = 300
VIA1 = 260
VIA2 = 300
M2_PAD = 400
M3_PAD = 500
M4_STUB = 400
VIA3 = 320
M4_PAST_VIA = 40
TRUNK = 400
TRUNK_PITCH = 800
TRUNK_END = 200
TRUNK_CLEARANCE = 500
SIDE = 800
REGION_GAP = 1400
NWELL_MARGIN = 400
M4_SPACE = 300
# Magic's sidewall halo in the kit: metal this far apart or nearer couples unless metal lies between,
# so tracks closer than this are fenced and unshielded aggressor trunks keep this far from victim devices.
REACH = 8000
# The vss plane under a shielded trunk stops this far from the centre of each of its via stacks,
# because the plane is wide metal3 and keeps the wide spacing from the stack's pad.
PLANE_GAP = M3_PAD // 2 + M3_WIDE_SPACE

TAP_LAYERS = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}


@dataclass
class Track:
    net: str
    y: int
    xs: list = field(default_factory=list)
    shield: bool = False


@dataclass
class Channel:
    side: str
    tracks: dict = field(default_factory=dict)


@dataclass
class Drawing:
    name: str
    units: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    bbox: tuple = (0, 0, 0, 0)
    shields: dict = field(default_factory=dict)

    def paint(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.paint(layer, x - half, y - half, x + half, y + half)


def _pins(slot, side):
    for pin in slot.unit.pins:
        if pin.side == side:
            yield pin, slot.nets[pin.terminal]


def _channel(row, side, ring):
    nets = {}
    for slot in row.slots:
        for pin, net in _pins(slot, side):
            if net != ring:
                nets.setdefault(net, []).append(slot.x + pin.dx)
    order = sorted(nets, key=lambda net: (min(nets[net]), net))
    channel = Channel(side)
    for net in order:
        channel.tracks[net] = Track(net, 0, sorted(nets[net]))
    return channel


def _crossings(pins, tracks):
    return sum(1 for x in pins for track in tracks if min(track.xs) <= x <= max(track.xs))


def _shield_track(cell, shield, tracks):
    if shield is None:
        raise ValueError(f"{cell.name}: {tracks[0].net} needs a shield track, and there is no p-tap ring "
                         f"whose net could carry it")
    ends = [x for track in tracks for x in track.xs]
    return Track(shield, 0, [min(ends), max(ends)], shield=True)


def _upward(channel):
    """The channel's tracks from the bottom up; a channel lists them from its row outwards."""
    tracks = list(channel.tracks.values())
    return tracks[::-1] if channel.side == "bottom" else tracks


def _separate(cell, channel, shield):
    """Victim tracks at one side of a channel and the others at the other side, with a shield
    track between them, when the channel holds both victims and aggressors."""
    tracks = list(channel.tracks.values())
    victims = [track for track in tracks if track.net in cell.victims]
    aggressors = [track for track in tracks if track.net in cell.aggressors]
    if not victims or not aggressors:
        return
    rest = [track for track in tracks if track not in victims]
    guard = _shield_track(cell, shield, tracks)

    # Each stub runs from the row to its own track, under the tracks nearer the row, so the victims
    # go on the side where fewer stubs of the one group pass under tracks of the other.
    victim_pins = [x for track in victims for x in track.xs]
    aggressor_pins = [x for track in aggressors for x in track.xs]
    if _crossings(aggressor_pins, victims) <= _crossings(victim_pins, aggressors):
        order = victims + [guard] + rest
    else:
        order = rest + [guard] + victims
    channel.tracks = {_key(track, k): track for k, track in enumerate(order)}


def _key(track, k):
    return f"{track.net} shield {k}" if track.shield else track.net


def _facing(channels):
    """Pairs of channels with tracks, the lower first, whose nearest tracks are within REACH."""
    filled = [channel for channel in channels if channel.tracks]
    for lower, upper in zip(filled, filled[1:]):
        if _upward(upper)[0].y - _upward(lower)[-1].y <= REACH + TRACK:
            yield lower, upper


def _fence(cell, channels, shield):
    """A shield track at each side of a channel of aggressors that faces a channel holding victims.

    Magic couples a track to the nearest track beyond a bar or a row, and a row has no metal2 to
    stop it.
    """
    sides = {id(channel): set() for channel in channels}
    for lower, upper in list(_facing(channels)):
        if any(track.net in cell.victims for track in upper.tracks.values()):
            sides[id(lower)].add("top")
        if any(track.net in cell.victims for track in lower.tracks.values()):
            sides[id(upper)].add("bottom")
    for channel in channels:
        tracks = list(channel.tracks.values())
        if not sides[id(channel)] or not any(track.net in cell.aggressors for track in tracks):
            continue
        outer = channel.side in sides[id(channel)]
        inner = len(sides[id(channel)] - {channel.side}) > 0
        order = ([_shield_track(cell, shield, tracks)] if inner else []) + tracks
        order += [_shield_track(cell, shield, tracks)] if outer else []
        channel.tracks = {_key(track, j): track for j, track in enumerate(order)}


def check_separated(cell, channels):
    """Raises when an aggressor track and a victim track share a channel, or face each other from
    neighbouring channels within REACH, with no shield track between them."""
    groups = [_upward(channel) for channel in channels if channel.tracks]
    groups += [_upward(lower) + _upward(upper) for lower, upper in _facing(channels)]
    for order in groups:
        for i, aggressor in enumerate(order):
            if aggressor.net not in cell.aggressors:
                continue
            for j, victim in enumerate(order):
                if victim.net not in cell.victims:
                    continue
                between = order[min(i, j) + 1:max(i, j)]
                if not any(track.shield for track in between):
                    raise ValueError(f"{cell.name}: aggressor {aggressor.net} at {um(aggressor.y)} um and victim "
                                     f"{victim.net} at {um(victim.y)} um have no shield track between them")


def _bar(drawing, tap, x0, y0, x1, y1, horizontal):
    diff, contact = TAP_LAYERS[tap]
    for layer in (diff, "li", "m1"):
        drawing.paint(layer, x0, y0, x1, y1)
    if horizontal:
        centre = (y0 + y1) // 2
        a, b = x0 + BAR + CONTACT_END, x1 - BAR - CONTACT_END
        if b - a >= CONTACT:
            drawing.paint(contact, a, centre - CONTACT // 2, b, centre + CONTACT // 2)
            drawing.paint("mcon", a, centre - CONTACT // 2, b, centre + CONTACT // 2)
    else:
        centre = (x0 + x1) // 2
        a, b = y0 + CONTACT_END, y1 - CONTACT_END
        drawing.paint(contact, centre - CONTACT // 2, a, centre + CONTACT // 2, b)
        drawing.paint("mcon", centre - CONTACT // 2, a, centre + CONTACT // 2, b)


def _stack(regions, cell, shield):
    """Vertical positions of bars, channels and rows, bottom region first."""
    sides = {}
    for region in regions:
        for row in region.rows:
            sides[id(row)] = (_channel(row, "bottom", region.net), _channel(row, "top", region.net))
    sequence = [channel for pair in sides.values() for channel in pair]
    if cell.aggressors:
        for channel in sequence:
            _separate(cell, channel, shield)
        # fences are chosen by the distances before them, which they only widen
        _positions(regions, sides)
        _fence(cell, sequence, shield)
    layout = _positions(regions, sides)
    check_separated(cell, sequence)
    return layout


def _positions(regions, sides):
    y = 0
    layout = []
    for region in regions:
        bottom = y
        bars = [y]
        channels = []
        y += BAR
        for row in region.rows:
            below, above = sides[id(row)]
            if below.tracks:
                for k, track in enumerate(reversed(list(below.tracks.values()))):
                    track.y = y + BAR_TO_TRACK + k * TRACK_PITCH
                y += BAR_TO_TRACK + (len(below.tracks) - 1) * TRACK_PITCH + ROW_TO_TRACK
            else:
                y += BAR_TO_ROW
            row.y = y + row.bottom
            y = row.y + row.top
            if above.tracks:
                for k, track in enumerate(above.tracks.values()):
                    track.y = y + ROW_TO_TRACK + k * TRACK_PITCH
                y += ROW_TO_TRACK + (len(above.tracks) - 1) * TRACK_PITCH + BAR_TO_TRACK
            else:
                y += BAR_TO_ROW
            channels.append((row, below, above, bars[-1], y))
            bars.append(y)
            y += BAR
        layout.append((region, bottom, y, bars, channels))
        y += REGION_GAP
    return layout


def _net_pairs(cell, rings):
    pairs = []
    used = set()
    for group in cell.matched:
        if len(group) != 2:
            continue
        first, second = (cell.device(name) for name in group)
        for terminal in first.terminals:
            a, b = first.terminals[terminal], second.terminals[terminal]
            if a == b or a in rings or b in rings or a in used or b in used:
                continue
            used.update((a, b))
            pairs.append((a, b))
    return pairs


OPPOSITE = {"aggressor": "victim", "victim": "aggressor"}


def _overlap(a, b):
    return a[0] < b[1] and b[0] < a[1]


class Columns:
    """Trunk columns on a pitch about the centre, between left and right, clear of metal3 keep-outs.

    An aggressor trunk never takes the column beside a victim trunk where their spans overlap, and
    keeps clear of the places in guarded, the victims' tracks and devices, where it can.
    """

    def __init__(self, centre, left, right, keepouts=()):
        self.centre = centre
        self.lowest = -((centre - left - TRUNK // 2) // TRUNK_PITCH)
        self.highest = (right - centre - TRUNK // 2) // TRUNK_PITCH
        self.keepouts = list(keepouts)
        self.guarded = []
        self.taken = {}
        self.kinds = {}

    def x(self, k):
        return self.centre + k * TRUNK_PITCH

    def clear(self, k, span, places, margin=0):
        lo, hi = span
        x0, x1 = self.x(k) - TRUNK // 2 - margin, self.x(k) + TRUNK // 2 + margin
        return not any(x0 < a1 and a0 < x1 and lo < b1 and b0 < hi for a0, b0, a1, b1 in places)

    def beside(self, k, span, kind):
        """A neighbouring column whose trunk over span is of the kind that must not sit beside kind."""
        for j in (k - 1, k + 1):
            for other, other_kind in self.kinds.get(j, []):
                if other_kind == OPPOSITE.get(kind) and _overlap(span, other):
                    return j
        return None

    def crossings(self, k, span):
        lo, hi = span
        x0, x1 = self.x(k) - TRUNK // 2, self.x(k) + TRUNK // 2
        return sum(1 for a0, b0, a1, b1 in self.guarded if x0 < a1 and a0 < x1 and lo < b1 and b0 < hi)

    def free(self, k, span, kind=None, margin=0, crossing=0):
        if not self.lowest <= k <= self.highest:
            return False
        lo, hi = span
        for a, b in self.taken.get(k, []):
            if lo < b + TRUNK_CLEARANCE and a < hi + TRUNK_CLEARANCE:
                return False
        if not self.clear(k, span, self.keepouts, margin):
            return False
        if kind == "aggressor" and self.crossings(k, span) > crossing:
            return False
        return self.beside(k, span, kind) is None

    def take(self, k, span, kind=None):
        j = self.beside(k, span, kind)
        if j is not None:
            raise RuntimeError(f"{kind} trunk in column {k} beside the {OPPOSITE[kind]} trunk in column {j} "
                               f"with no shield between them")
        self.taken.setdefault(k, []).append(span)
        self.kinds.setdefault(k, []).append((span, kind))

    def nearest(self, preferred, span, kind=None, strict=False):
        """The free column nearest preferred; for an aggressor, the one that crosses fewest guarded places,
        or with strict one that crosses none."""
        k0 = min(max(round((preferred - self.centre) / TRUNK_PITCH), self.lowest), self.highest)
        for crossing in sorted({0} | {self.crossings(k, span) for k in range(self.lowest, self.highest + 1)}):
            for step in range(0, self.highest - self.lowest + 1):
                for k in ((k0,) if step == 0 else (k0 + step, k0 - step)):
                    if self.free(k, span, kind, crossing=crossing):
                        return k
            if kind != "aggressor" or strict:
                break
        raise RuntimeError("no free trunk column")

    def pair(self, span_left, span_right, kinds=(None, None)):
        for step in range(1, min(-self.lowest, self.highest) + 1):
            left, right = -step, step
            if self.free(left, span_left, kinds[0]) and self.free(right, span_right, kinds[1]):
                return left, right
        raise RuntimeError("no free trunk column pair")

    def block(self, preferred, count, span, margin=0, avoid=()):
        """The first of count neighbouring columns, all free over span, whose middle is nearest preferred."""
        k0 = round((preferred - self.centre) / TRUNK_PITCH) - (count - 1) // 2
        for step in range(0, self.highest - self.lowest + 1):
            for k in ((k0,) if step == 0 else (k0 + step, k0 - step)):
                if all(self.free(j, span, margin=margin) and self.clear(j, span, avoid) for j in range(k, k + count)):
                    return k
        raise RuntimeError(f"no {count} neighbouring free trunk columns")


def _stack_down(drawing, keepouts, x, y, to_m1):
    """Vias from a metal4 stub end down to metal2, or to metal1 on a bar; its metal3 is kept clear of trunks."""
    drawing.square("m3", x, y, M3_PAD)
    drawing.square("via3", x, y, VIA3)
    drawing.square("via2", x, y, VIA2)
    if to_m1:
        drawing.square("m2", x, y, M2_PAD)
        drawing.square("via1", x, y, VIA1)
    reach = M3_PAD // 2 + M3_SPACE
    keepouts.append((x - reach, y - reach, x + reach, y + reach))


def _sides(nets, preferred, centre):
    """Nets gathered by the side of the centre that they prefer, each group in order of preference."""
    ordered = sorted(nets, key=lambda net: (preferred(net), net))
    left = [net for net in ordered if preferred(net) < centre]
    right = [net for net in ordered if preferred(net) >= centre]
    return [members for members in (left, right) if members]


def _bundles(cell, layout, anchors, span, preferred, centre):
    """Victim trunks that would pass an aggressor's track or trunk, by side."""
    bands = [span(net) for net in anchors if net in cell.aggressors]
    for _, _, _, _, channels in layout:
        for _, below, above, _, _ in channels:
            for channel in (below, above):
                ys = [track.y for track in channel.tracks.values() if track.net in cell.aggressors]
                if ys:
                    bands.append((min(ys) - TRACK_PITCH, max(ys) + TRACK_PITCH))
    exposed = [net for net in anchors if net in cell.victims and any(_overlap(span(net), band) for band in bands)]
    return _sides(exposed, preferred, centre)


def _victim_places(cell, layout, tracks_of):
    """The victims' tracks, out to the trunks placed so far, and the devices with a victim terminal
    with REACH round them."""
    places = []
    for net in sorted(cell.victims & set(tracks_of)):
        for track in tracks_of[net]:
            places.append((min(track.xs) - TRACK_END, track.y - TRACK // 2,
                           max(track.xs) + TRACK_END, track.y + TRACK // 2))
    for _, _, _, _, channels in layout:
        for row, _, _, _, _ in channels:
            for slot in row.slots:
                if cell.victims.intersection(slot.nets.values()):
                    places.append((slot.x - slot.unit.half_width - REACH, row.y - slot.unit.bottom,
                                   slot.x + slot.unit.half_width + REACH, row.y + slot.unit.top))
    return places


def _shielded_trunks(drawing, cell, columns, members, kind, span, preferred, tracks_of, bars_of, p_bars,
                     m4_keepouts, shielded_x):
    """Trunks of victims, or of aggressors, on metal4 over a plane of metal3 on the p ring's net,
    which has a trunk at each side.

    The plane keeps the tracks and devices below from the trunks. It stops round each via stack down
    to a member's own track, where no track of the other kind runs, and it reaches the ring at every
    bar of the p region that it crosses.
    """
    lo = min(span(net)[0] for net in members)
    hi = max(span(net)[1] for net in members)
    middle = sorted(preferred(net) for net in members)[len(members) // 2]
    first = columns.block(middle, len(members) + 2, (lo, hi), M3_WIDE_SPACE - M3_SPACE, m4_keepouts)
    last = first + len(members) + 1
    columns.take(first, (lo, hi), "shield")
    columns.take(last, (lo, hi), "shield")

    # member trunks and their stacks
    stacks = []
    for k, net in enumerate(members, first + 1):
        columns.take(k, (lo, hi), kind)
        x = columns.x(k)
        shielded_x[net] = x
        a, b = span(net)
        drawing.paint("m4", x - TRUNK // 2, a, x + TRUNK // 2, b)
        for track in tracks_of.get(net, []):
            track.xs.append(x)
            _stack_down(drawing, [], x, track.y, False)
            stacks.append(track.y)
        for y in bars_of.get(net, []):
            _stack_down(drawing, [], x, y, True)
            stacks.append(y)

    # plane with side trunks
    start = len(drawing.rects)
    gaps = []
    for y in sorted(stacks):
        if gaps and y - PLANE_GAP < gaps[-1][1] + M3_WIDE_SPACE:
            gaps[-1] = (gaps[-1][0], y + PLANE_GAP)
        else:
            gaps.append((y - PLANE_GAP, y + PLANE_GAP))
    left, right = columns.x(first), columns.x(last)
    bottom = lo
    for a, b in gaps + [(hi, hi)]:
        if a - bottom >= TRUNK:
            drawing.paint("m3", left - TRUNK // 2, bottom, right + TRUNK // 2, a)
        bottom = max(bottom, b)
    joins = [y for y in p_bars if lo + M3_PAD // 2 <= y <= hi - M3_PAD // 2]
    if not joins:
        raise RuntimeError(f"{cell.name}: the shield under {', '.join(members)} crosses no bar of the p-tap ring")
    # The side trunks are metal4 too, because Magic spreads the fringe of a metal4 edge over the
    # metal3 beyond it unless metal4 stops it first.
    for x in (left, right):
        for layer in ("m3", "m4"):
            drawing.paint(layer, x - TRUNK // 2, lo, x + TRUNK // 2, hi)
        for y in joins:
            drawing.square("via1", x, y, VIA1)
            drawing.square("m2", x, y, M2_PAD)
            drawing.square("via2", x, y, VIA2)
            drawing.square("via3", x, y, VIA3)
    drawing.shields[f"plane under {', '.join(members)}"] = drawing.rects[start:]


def draw(cell, regions, limit):
    drawing = Drawing(cell.name)
    content = max([limit] + [row.width() for region in regions for row in region.rows])
    width = content + 2 * (BAR + SIDE)
    width += (-width) % 10
    x0, x1 = 0, width
    centre = width // 2
    for region in regions:
        for row in region.rows:
            row.place(centre)
    shield = next((region.net for region in regions if region.tap == "p"), None)
    layout = _stack(regions, cell, shield)
    rings = {region.net for region in regions}

    # instances
    counts = {}
    for region, _, _, _, channels in layout:
        for row, _, _, _, _ in channels:
            for slot in row.slots:
                drawing.units[slot.unit.cell] = slot.unit
                if slot.dummy:
                    key = f"dummy_{region.tap}"
                    counts[key] = counts.get(key, 0) + 1
                    name = f"x{key}{counts[key]}"
                else:
                    name = f"x{slot.device}_{slot.index}"
                drawing.instances.append((slot.unit.cell, name, slot.x, row.y + slot.unit.origin_dy,
                                          slot.unit.orient))

    # rings, ladder bars and well
    for region, bottom, top, bars, _ in layout:
        for y in bars:
            _bar(drawing, region.tap, x0, y, x1, y + BAR, True)
        _bar(drawing, region.tap, x0, bottom, x0 + BAR, top, False)
        _bar(drawing, region.tap, x1 - BAR, bottom, x1, top, False)
        if region.tap == "n":
            drawing.paint("nwell", x0 - NWELL_MARGIN, bottom - NWELL_MARGIN, x1 + NWELL_MARGIN, top + NWELL_MARGIN)

    # stubs and vias from each pin to its track or to the bar beside it
    tracks_of = {}
    keepouts = []
    m4_keepouts = []
    for region, _, _, _, channels in layout:
        for row, below, above, bar_below, bar_above in channels:
            for slot in row.slots:
                if slot.unit.keepout:
                    a0, b0, a1, b1 = slot.unit.keepout
                    keepouts.append((slot.x + a0, row.y + b0, slot.x + a1, row.y + b1))
                for side, channel in (("bottom", below), ("top", above)):
                    sign = -1 if side == "bottom" else 1
                    for pin, net in _pins(slot, side):
                        x = slot.x + pin.dx
                        y = row.y + pin.dy
                        if net == region.net:
                            target = (bar_below if side == "bottom" else bar_above) + BAR // 2
                            past = STUB_INTO_BAR - BAR // 2
                        else:
                            target = channel.tracks[net].y
                            past = STUB_PAST_TRACK
                        if pin.layer == "m4":
                            end = target + sign * (VIA3 // 2 + M4_PAST_VIA)
                            drawing.paint("m4", x - M4_STUB // 2, y, x + M4_STUB // 2, end)
                            reach = M4_STUB // 2 + M4_SPACE
                            m4_keepouts.append((x - reach, min(y, end) - M4_SPACE, x + reach, max(y, end) + M4_SPACE))
                            _stack_down(drawing, keepouts, x, target, net == region.net)
                        else:
                            if net != region.net:
                                drawing.square("via1", x, target, VIA1)
                            drawing.paint("m1", x - STUB // 2, y, x + STUB // 2, target + sign * past)
            for channel in (below, above):
                for track in channel.tracks.values():
                    tracks_of.setdefault(track.net, []).append(track)

    # trunks join a net's tracks in different channels, and reach a ring of that net from another region
    rings_of = {}
    for region, _, _, bars, _ in layout:
        rings_of.setdefault(region.net, []).append([y + BAR // 2 for y in bars])
    anchors = {}
    bars_of = {}
    for net in sorted(set(tracks_of) | set(rings_of)):
        points = [track.y for track in tracks_of.get(net, [])]
        ring_bars = rings_of.get(net, [])
        joined = []
        for k, bars in enumerate(ring_bars):
            others = points + [sum(other) / len(other) for j, other in enumerate(ring_bars) if j != k]
            if others:
                middle = sum(others) / len(others)
                joined.append(min(bars, key=lambda y: (abs(y - middle), y)))
        if len(points) + len(joined) > 1:
            anchors[net] = sorted(points + joined)
            bars_of[net] = joined

    def span(net):
        ys = anchors[net]
        return (min(ys) - TRUNK_END, max(ys) + TRUNK_END)

    def preferred(net):
        xs = sorted(x for track in tracks_of.get(net, []) for x in track.xs)
        return xs[len(xs) // 2] if xs else centre

    def kind(net):
        return "aggressor" if net in cell.aggressors else "victim" if net in cell.victims else None

    def place_trunks(columns, strict=False):
        """Columns for the trunks not yet shielded; with strict, the aggressors that find no column
        clear of the guarded places are left out and returned."""
        placed, blocked = {}, set()

        # Rows are centred, so the nets of a matched pair get columns mirrored about the centre.
        for a, b in _net_pairs(cell, rings):
            if a not in anchors or b not in anchors or a in shielded_x or b in shielded_x:
                continue
            if preferred(a) > preferred(b):
                a, b = b, a
            try:
                left, right = columns.pair(span(a), span(b), (kind(a), kind(b)))
            except RuntimeError:
                if not strict or cell.aggressors.isdisjoint((a, b)):
                    raise
                blocked.update({a, b} & cell.aggressors)
                continue
            columns.take(left, span(a), kind(a))
            columns.take(right, span(b), kind(b))
            placed[a], placed[b] = columns.x(left), columns.x(right)
        singles = sorted((net for net in anchors if net not in placed and net not in shielded_x and net not in blocked),
                         key=lambda net: (span(net)[0] - span(net)[1], net))
        for net in singles:
            try:
                k = columns.nearest(preferred(net), span(net), kind(net), strict)
            except RuntimeError:
                if not strict or kind(net) != "aggressor":
                    raise
                blocked.add(net)
                continue
            columns.take(k, span(net), kind(net))
            placed[net] = columns.x(k)
        return placed, blocked

    # Victim trunks that pass aggressors go over a plane first. The guarded places are then the
    # victims' tracks and devices, and the aggressor trunks that find no column clear of them are
    # shielded too.
    columns = Columns(centre, x0 + BAR, x1 - BAR, keepouts)
    shielded_x = {}
    if cell.aggressors:
        p_bars = [y + BAR // 2 for region, _, _, bars, _ in layout if region.tap == "p" for y in bars]

        def shield(groups, what):
            for members in groups:
                _shielded_trunks(drawing, cell, columns, members, what, span, preferred, tracks_of, bars_of, p_bars,
                                 m4_keepouts, shielded_x)

        shield(_bundles(cell, layout, anchors, span, preferred, centre), "victim")
        columns.guarded = _victim_places(cell, layout, tracks_of)
        # each shielded group takes columns that a trunk placed clear before may have needed
        _, blocked = place_trunks(copy.deepcopy(columns), strict=True)
        while blocked:
            shield(_sides(blocked, preferred, centre), "aggressor")
            _, blocked = place_trunks(copy.deepcopy(columns), strict=True)
    trunk_x, _ = place_trunks(columns)

    for net in sorted(trunk_x):
        x = trunk_x[net]
        lo, hi = span(net)
        drawing.paint("m3", x - TRUNK // 2, lo, x + TRUNK // 2, hi)
        for track in tracks_of.get(net, []):
            track.xs.append(x)
            drawing.square("via2", x, track.y, VIA2)
        if net in bars_of:
            for y in bars_of[net]:
                drawing.square("via1", x, y, VIA1)
                drawing.square("m2", x, y, M2_PAD)
                drawing.square("via2", x, y, VIA2)

    # a shield track runs the length of the longest track of its channel
    for _, _, _, _, channels in layout:
        for _, below, above, _, _ in channels:
            for channel in (below, above):
                ends = [x for track in channel.tracks.values() for x in track.xs]
                for track in channel.tracks.values():
                    if track.shield:
                        track.xs = sorted(set(track.xs) | {min(ends), max(ends)})

    for net in sorted(tracks_of):
        for track in tracks_of[net]:
            first = len(drawing.rects)
            drawing.paint("m2", min(track.xs) - TRACK_END, track.y - TRACK // 2,
                          max(track.xs) + TRACK_END, track.y + TRACK // 2)
            if track.shield:
                drawing.shields[f"track at {um(track.y)} um"] = drawing.rects[first:]

    # one label on metal for each net, so that benches can probe inner nets by name
    inner = sorted(net for region in regions for row in region.rows for slot in row.slots
                   for net in slot.nets.values() if net not in cell.ports)
    for net in list(cell.ports) + sorted(set(inner)):
        if net in rings:
            region, bottom, top, _, _ = next(item for item in layout if item[0].net == net)
            mid = snap((bottom + top) // 2)
            drawing.labels.append((net, "m1", (x0, mid - BAR // 2, x0 + BAR, mid + BAR // 2)))
        elif net in trunk_x:
            lo, hi = span(net)
            mid = snap((lo + hi) // 2)
            x = trunk_x[net]
            drawing.labels.append((net, "m3", (x - TRUNK // 2, mid - TRUNK // 2, x + TRUNK // 2, mid + TRUNK // 2)))
        elif net in shielded_x:
            lo, hi = span(net)
            mid = snap((lo + hi) // 2)
            x = shielded_x[net]
            drawing.labels.append((net, "m4", (x - TRUNK // 2, mid - TRUNK // 2, x + TRUNK // 2, mid + TRUNK // 2)))
        elif net in tracks_of:
            track = tracks_of[net][0]
            x = snap((min(track.xs) + max(track.xs)) // 2)
            box = (x - TRACK // 2, track.y - TRACK // 2, x + TRACK // 2, track.y + TRACK // 2)
            drawing.labels.append((net, "m2", box))
        else:
            raise ValueError(f"{cell.name}: {'port' if net in cell.ports else 'net'} {net} has no wire to label")

    top = layout[-1][2]
    margin = NWELL_MARGIN if any(region.tap == "n" for region in regions) else 0
    drawing.bbox = (x0 - margin, -margin, x1 + margin, top + margin)
    return drawing
