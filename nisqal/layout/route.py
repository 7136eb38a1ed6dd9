from dataclasses import dataclass, field

from nisqal.layout.units import M3_SPACE, snap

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

TAP_LAYERS = {"p": ("psd", "psc"), "n": ("nsd", "nsc")}


@dataclass
class Track:
    net: str
    y: int
    xs: list = field(default_factory=list)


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


def _stack(regions):
    """Vertical positions of bars, channels and rows, bottom region first."""
    y = 0
    layout = []
    for region in regions:
        bottom = y
        bars = [y]
        channels = []
        y += BAR
        for row in region.rows:
            below = _channel(row, "bottom", region.net)
            above = _channel(row, "top", region.net)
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


class Columns:
    """Trunk columns on a pitch about the centre, between left and right, clear of metal3 keep-outs."""

    def __init__(self, centre, left, right, keepouts=()):
        self.centre = centre
        self.lowest = -((centre - left - TRUNK // 2) // TRUNK_PITCH)
        self.highest = (right - centre - TRUNK // 2) // TRUNK_PITCH
        self.keepouts = list(keepouts)
        self.taken = {}

    def x(self, k):
        return self.centre + k * TRUNK_PITCH

    def free(self, k, span):
        if not self.lowest <= k <= self.highest:
            return False
        lo, hi = span
        for a, b in self.taken.get(k, []):
            if lo < b + TRUNK_CLEARANCE and a < hi + TRUNK_CLEARANCE:
                return False
        x0, x1 = self.x(k) - TRUNK // 2, self.x(k) + TRUNK // 2
        for a0, b0, a1, b1 in self.keepouts:
            if x0 < a1 and a0 < x1 and lo < b1 and b0 < hi:
                return False
        return True

    def take(self, k, span):
        self.taken.setdefault(k, []).append(span)

    def nearest(self, preferred, span):
        k0 = min(max(round((preferred - self.centre) / TRUNK_PITCH), self.lowest), self.highest)
        for step in range(0, self.highest - self.lowest + 1):
            for k in ((k0,) if step == 0 else (k0 + step, k0 - step)):
                if self.free(k, span):
                    return k
        raise RuntimeError("no free trunk column")

    def pair(self, span_left, span_right):
        for step in range(1, min(-self.lowest, self.highest) + 1):
            left, right = -step, step
            if self.free(left, span_left) and self.free(right, span_right):
                return left, right
        raise RuntimeError("no free trunk column pair")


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
    layout = _stack(regions)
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

    # Rows are centred, so the nets of a matched pair get columns mirrored about the centre.
    columns = Columns(centre, x0 + BAR, x1 - BAR, keepouts)
    trunk_x = {}
    for a, b in _net_pairs(cell, rings):
        if a not in anchors or b not in anchors:
            continue
        if preferred(a) > preferred(b):
            a, b = b, a
        left, right = columns.pair(span(a), span(b))
        columns.take(left, span(a))
        columns.take(right, span(b))
        trunk_x[a], trunk_x[b] = columns.x(left), columns.x(right)
    singles = sorted((net for net in anchors if net not in trunk_x), key=lambda net: (span(net)[0] - span(net)[1], net))
    for net in singles:
        k = columns.nearest(preferred(net), span(net))
        columns.take(k, span(net))
        trunk_x[net] = columns.x(k)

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

    for net in sorted(tracks_of):
        for track in tracks_of[net]:
            drawing.paint("m2", min(track.xs) - TRACK_END, track.y - TRACK // 2,
                          max(track.xs) + TRACK_END, track.y + TRACK // 2)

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
