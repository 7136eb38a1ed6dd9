import math
from dataclasses import dataclass, field

from nisqal.cell import Capacitor, Mos, Resistor
from nisqal.layout import tile
from nisqal.layout.units import CAP_LIMITS, GRID, cap_unit, gap_for, mos_unit, on_grid, res_unit

NMOS_ROLES = ("bias", "cmfb", "tail", "input", "ncascode")
PMOS_ROLES = ("pcascode", "load", "bias", "cmfb")
CHANNEL_ALLOWANCE = 5000
# 20 tracks keep a device within about 11.5 um of a tap bar, against the 15 um of LU.2 and LU.3
MOST_TRACKS = 20


@dataclass
class Slot:
    unit: object
    device: str
    index: int
    nets: dict
    x: int = 0

    @property
    def dummy(self):
        return self.device is None


def gap(a, b):
    return max(gap_for(a.unit), gap_for(b.unit))


@dataclass
class Row:
    slots: list
    group: tuple = ()
    y: int = 0

    def width(self):
        total = sum(slot.unit.width for slot in self.slots)
        return total + sum(gap(a, b) for a, b in zip(self.slots, self.slots[1:]))

    @property
    def top(self):
        return max(slot.unit.top for slot in self.slots)

    @property
    def bottom(self):
        return max(slot.unit.bottom for slot in self.slots)

    def place(self, centre):
        x = centre - self.width() // 2
        x -= x % 5
        for k, slot in enumerate(self.slots):
            if k:
                x += gap(self.slots[k - 1], slot)
            slot.x = x + slot.unit.half_width
            x += slot.unit.width


@dataclass
class Region:
    tap: str
    net: str
    rows: list = field(default_factory=list)


def _validate(cell):
    cell.check()
    for device in cell.devices:
        if not isinstance(device, (Mos, Resistor, Capacitor)):
            raise TypeError(f"{cell.name}: no layout for device {device!r}")
        if isinstance(device, Mos) and device.kind not in ("nfet", "pfet"):
            raise ValueError(f"{cell.name}: {device.name} is of kind {device.kind!r}, not nfet or pfet")
        for size in (device.w, device.l):
            if not on_grid(size):
                raise ValueError(f"{cell.name}: {device.name} has a size of {size} um, off the {GRID} nm grid")
        if isinstance(device, Capacitor):
            # The kit centres the plate, so an odd number of grid steps would put its edges off the grid.
            for size in (device.w, device.l):
                if not on_grid(size / 2):
                    raise ValueError(f"{cell.name}: {device.name} has a side of {size} um, off the {2 * GRID} nm grid")
                if not CAP_LIMITS[0] <= size <= CAP_LIMITS[1]:
                    raise ValueError(f"{cell.name}: {device.name} has a side of {size} um, outside the kit's "
                                     f"{CAP_LIMITS[0]} to {CAP_LIMITS[1]} um")
    _check_nets(cell)
    for group in cell.matched:
        kinds = {type(cell.device(name)) for name in group}
        if len(kinds) != 1 or len(group) < 2:
            raise ValueError(f"{cell.name}: matched group {group} must hold two or more devices of one kind")
    grouped = [name for group in cell.matched for name in group]
    if len(grouped) != len(set(grouped)):
        raise ValueError(f"{cell.name}: a device is in more than one matched group")


def _check_nets(cell):
    """Every net must join two terminals or be a port; a net on one terminal alone has nothing to route to."""
    reached = {}
    for device in cell.devices:
        for terminal, net in device.terminals.items():
            if not net:
                raise ValueError(f"{cell.name}: {device.name} has no net on its terminal {terminal}")
            reached.setdefault(net, []).append(f"{device.name}.{terminal}")
    for net, terminals in sorted(reached.items()):
        if len(terminals) == 1 and net not in cell.ports:
            raise ValueError(f"{cell.name}: net {net} reaches only {terminals[0]}")


def _ring_net(cell, devices, what):
    nets = sorted({device.b for device in devices})
    if len(nets) > 1:
        raise ValueError(f"{cell.name}: {what} bodies are on {', '.join(nets)}; one ring net is drawn for them")
    return nets[0] if nets else None


def mos_slots(prefix, device):
    unit = mos_unit(prefix, device.kind, device.w, device.l)
    nets = {"d": device.d, "g": device.g, "s": device.s}
    return [Slot(unit, device.name, k, dict(nets)) for k in range(device.units)]


def res_slots(prefix, device):
    nets = [device.p] + [f"{device.name}_{k}" for k in range(1, device.units)] + [device.n]
    slots = []
    for k in range(device.units):
        unit = res_unit(prefix, device.w, device.l, flipped=bool(k % 2))
        slots.append(Slot(unit, device.name, k, {"p": nets[k], "n": nets[k + 1]}))
    return slots


def cap_slots(prefix, device):
    unit = cap_unit(prefix, device.w, device.l)
    return [Slot(unit, device.name, 0, {"top": device.top, "bottom": device.bottom})]


def slots_of(prefix, device):
    if isinstance(device, Mos):
        return mos_slots(prefix, device)
    if isinstance(device, Capacitor):
        return cap_slots(prefix, device)
    return res_slots(prefix, device)


def dummy_slot(unit, net):
    return Slot(unit, None, 0, {"d": net, "g": net, "s": net})


def interleave(names, count, reverse_first=False):
    """Unit order for a matched group in one row: rounds of the group, alternately forwards and backwards.

    With an even count the order is a palindrome, so each device has its centroid on the row's centre.
    """
    order = []
    for k in range(count):
        backwards = (k % 2 == 1) != reverse_first
        order.extend(reversed(names) if backwards else names)
    return order


def _share(units, rows):
    """Units per row, in pairs where possible, so that at most one row has an odd count."""
    pairs = [units // 2 // rows + (1 if k < units // 2 % rows else 0) for k in range(rows)]
    share = [2 * count for count in pairs]
    share[0] += units % 2
    return [count for count in share if count]


def matched_mos_rows(prefix, cell, group, limit, ring):
    devices = [cell.device(name) for name in group]
    units = devices[0].units
    unit = mos_unit(prefix, devices[0].kind, devices[0].w, devices[0].l)
    pitch = unit.width + gap_for(unit)
    for count in range(1, units + 1):
        per_row = _share(units, count)
        widest = (max(per_row) * len(devices) + 2) * pitch - gap_for(unit)
        if widest <= limit or count == units:
            break
    slots_of = {device.name: mos_slots(prefix, device) for device in devices}
    taken = {device.name: 0 for device in devices}
    rows = []
    for k, n in enumerate(per_row):
        slots = [dummy_slot(unit, ring)]
        for name in interleave(list(group), n, reverse_first=bool(k % 2)):
            slots.append(slots_of[name][taken[name]])
            taken[name] += 1
        slots.append(dummy_slot(unit, ring))
        rows.append(Row(slots, tuple(group)))
    return rows


def array_rows(prefix, cell, array, ring):
    """The tiler's grid with a ring of dummies: a dummy at each end of every row, and a row of them
    above and below."""
    devices = [cell.device(name) for name in array.names()]
    sizes = {(d.kind, d.w, d.l) for d in devices}
    if len(sizes) != 1:
        raise ValueError(f"{cell.name}: the array's devices differ in kind or size: {sorted(sizes)}")
    if cell.device(array.centre).units != array.centre_units or any(d.units != 1 for d in devices
                                                                     if d.name != array.centre):
        raise ValueError(f"{cell.name}: the array's pairs must be single units and its centre {array.centre_units}")
    unit = mos_unit(prefix, devices[0].kind, devices[0].w, devices[0].l)
    slots = {device.name: mos_slots(prefix, device) for device in devices}
    rows = [Row([dummy_slot(unit, ring) for _ in range(array.columns + 2)])]
    # regions stack rows from the bottom and the tiler lists its grid from the top
    for grid_row in reversed(tile.order(array)):
        row = [dummy_slot(unit, ring)] + [slots[name][k] for name, k in grid_row] + [dummy_slot(unit, ring)]
        rows.append(Row(row))
    rows.append(Row([dummy_slot(unit, ring) for _ in range(array.columns + 2)]))
    return rows


def _nets(slot, side, ring):
    return {slot.nets[pin.terminal] for pin in slot.unit.pins if pin.side == side} - {ring}


def fill_rows(slots, limit, ring=None):
    """Slots in rows no wider than limit, each row with at most MOST_TRACKS nets in the channel on
    either side, so that no device sits further from a tap bar than the latch-up rules allow."""
    rows = []
    current = []
    width = 0
    nets = {"bottom": set(), "top": set()}
    for slot in slots:
        extra = slot.unit.width + (gap(current[-1], slot) if current else 0)
        crowded = any(len(nets[side] | _nets(slot, side, ring)) > MOST_TRACKS for side in nets)
        if current and (width + extra > limit or crowded):
            rows.append(Row(current))
            current, width = [], 0
            nets = {"bottom": set(), "top": set()}
            extra = slot.unit.width
        current.append(slot)
        width += extra
        for side in nets:
            nets[side] |= _nets(slot, side, ring)
    if current:
        rows.append(Row(current))
    return rows


def _role_order(devices, roles):
    known = {role: k for k, role in enumerate(roles)}
    return sorted(devices, key=lambda d: known.get(d.role, len(roles)))


def _blocks(cell, devices, roles):
    """Matched groups and runs of single devices, in role order, bottom row first."""
    names = {device.name for device in devices}
    group_of = {}
    for group in cell.matched:
        if group[0] in names:
            for name in group:
                group_of[name] = tuple(group)
    blocks = []
    seen = set()
    for device in _role_order(devices, roles):
        group = group_of.get(device.name)
        if group:
            if group not in seen:
                seen.add(group)
                blocks.append(("group", group))
        elif blocks and blocks[-1][0] == "fill":
            blocks[-1][1].append(device)
        else:
            blocks.append(("fill", [device]))
    return blocks


def _join(blocks):
    joined = []
    for kind, content in blocks:
        if joined and kind == "fill" and joined[-1][0] == "fill":
            joined[-1] = ("fill", joined[-1][1] + content)
        else:
            joined.append((kind, content))
    return joined


def _estimate_area(slots):
    return sum((slot.unit.width + gap_for(slot.unit)) * (slot.unit.top + slot.unit.bottom + CHANNEL_ALLOWANCE)
               for slot in slots)


def row_limit(cell, prefix):
    slots = []
    for device in cell.devices:
        slots.extend(slots_of(prefix, device))
    widest = max(slot.unit.width for slot in slots)
    for group in cell.matched:
        device = cell.device(group[0])
        if isinstance(device, Mos):
            unit = mos_unit(prefix, device.kind, device.w, device.l)
            widest = max(widest, (len(group) + 2) * (unit.width + gap_for(unit)))
    target = int(math.sqrt(_estimate_area(slots)))
    return max(widest, target)


def _rows_for(cell, prefix, blocks, limit, ring):
    rows = []
    for kind, content in blocks:
        if kind == "group":
            first = cell.device(content[0])
            if isinstance(first, Mos):
                rows.extend(matched_mos_rows(prefix, cell, content, limit, ring))
            elif isinstance(first, Capacitor):
                slots = [slot for name in content for slot in cap_slots(prefix, cell.device(name))]
                for row in fill_rows(slots, limit, ring):
                    row.group = tuple(content)
                    rows.append(row)
            else:
                for name in content:
                    for row in fill_rows(res_slots(prefix, cell.device(name)), limit, ring):
                        row.group = tuple(content)
                        rows.append(row)
        else:
            slots = []
            for device in content:
                slots.extend(slots_of(prefix, device))
            rows.extend(fill_rows(slots, limit, ring))
    return rows


def place(cell):
    """Rows of unit cells in two guarded regions: NMOS, resistors and capacitors in a p-tap ring,
    PMOS above in an n-well."""
    _validate(cell)
    prefix = cell.name
    arrayed = {name for array in cell.arrays for name in array.names()}
    nmos = [d for d in cell.devices if isinstance(d, Mos) and d.kind == "nfet" and d.name not in arrayed]
    pmos = [d for d in cell.devices if isinstance(d, Mos) and d.kind == "pfet"]
    resistors = [d for d in cell.devices if isinstance(d, Resistor)]
    capacitors = [d for d in cell.devices if isinstance(d, Capacitor)]
    limit = row_limit(cell, prefix)
    if cell.order:
        return _ordered_regions(cell, prefix, nmos + resistors + capacitors, pmos, limit), limit

    regions = []
    p_devices = nmos + resistors
    if capacitors and not p_devices:
        raise ValueError(f"{cell.name}: capacitors need NMOS or resistors beside them to name the ring's net")
    if p_devices:
        net = _ring_net(cell, p_devices, "NMOS and resistor")
        # Single resistors share the bottom rows with the bias devices; matched ones go on top, beside the outputs.
        # Capacitors come last, above the matched resistors, so that only trunks to the PMOS cross them.
        grouped = {name for group in cell.matched for name in group}
        single = [d for d in resistors if d.name not in grouped]
        matched = [d for d in resistors if d.name in grouped]
        blocks = (_join(_blocks(cell, single, ()) + _blocks(cell, nmos, NMOS_ROLES)) + _blocks(cell, matched, ())
                  + _blocks(cell, capacitors, ()))
        rows = [row for array in cell.arrays for row in array_rows(prefix, cell, array, net)]
        regions.append(Region("p", net, rows + _rows_for(cell, prefix, blocks, limit, net)))
    if pmos:
        net = _ring_net(cell, pmos, "PMOS")
        regions.append(Region("n", net, _rows_for(cell, prefix, _blocks(cell, pmos, PMOS_ROLES), limit, net)))
    return regions, limit


def _ordered_regions(cell, prefix, p_devices, pmos, limit):
    """Regions whose rows follow the cell's own role order, bottom first; a role left out of the
    order is refused, so that no device is dropped."""
    regions = []
    for tap, devices, what in (("p", p_devices, "NMOS, resistor and capacitor"), ("n", pmos, "PMOS")):
        if not devices:
            continue
        roles = cell.order[tap]
        unplaced = sorted({d.role for d in devices} - set(roles))
        if unplaced:
            raise ValueError(f"{cell.name}: roles {', '.join(unplaced)} are not in the {tap} order")
        net = _ring_net(cell, [d for d in devices if isinstance(d, (Mos, Resistor))], what)
        rows = [row for array in cell.arrays for row in array_rows(prefix, cell, array, net)] if tap == "p" else []
        blocks = []
        for role in roles:
            blocks += _blocks(cell, [d for d in devices if d.role == role], ())
        regions.append(Region(tap, net, rows + _rows_for(cell, prefix, blocks, limit, net)))
    return regions
