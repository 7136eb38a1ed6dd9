import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
GDS_HEADER = b"\x00\x06\x00\x02"
CLUSTER_UM = 2.0
RING_OF = {"NMOS": "p", "resistor": "p", "PMOS": "n"}
UNITS_OF = {"NMOS": ("gate", "gates"), "PMOS": ("gate", "gates"), "resistor": ("body", "bodies")}
ARTICLE = {"p": "a", "n": "an"}


class CheckError(Exception):
    pass


@dataclass
class Hole:
    tap: str
    region: db.Region
    area: int
    members: dict = field(default_factory=dict)


@dataclass
class Group:
    kind: str
    count: int
    box: tuple
    ring: str | None

    @property
    def passed(self):
        return self.ring == RING_OF[self.kind]

    @property
    def place(self):
        x0, y0, x1, y1 = (_um(value) for value in self.box)
        return f"({x0}, {y0}) to ({x1}, {y1}) um"

    def describe(self):
        unit = UNITS_OF[self.kind][self.count != 1]
        wanted = RING_OF[self.kind]
        if self.passed:
            where = f"in {_ring(wanted)}"
        elif self.ring:
            where = f"in {_ring(self.ring)}, not {_ring(wanted)}"
        else:
            where = f"in no closed {wanted}-tap ring"
        return f"{self.kind} group of {self.count} {unit} at {self.place}, {where}"


def _ring(tap):
    return f"{ARTICLE[tap]} {tap}-tap ring"


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def read(path, cell=None):
    """The layout and its top cell, or CheckError for anything that cannot be checked."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CheckError(f"{path}: empty file")

    # KLayout guesses the format from the content and reads some text files as an empty layout.
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS stream (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS: {error}") from None

    if cell:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def _shapes(layout, top, name):
    layer = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if layer is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(layer))


def _holes(ring, tap):
    holes = []
    for polygon in ring.each():
        for n in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(n)))
            holes.append(Hole(tap, db.Region(hole), hole.area()))
    return holes


def _box(polygons):
    box = db.Box()
    for polygon in polygons:
        box += polygon.bbox()
    return box


def check_layout(layout, top):
    shapes = {name: _shapes(layout, top, name) for name in LAYERS}
    nwell = shapes["nwell"]
    gates = (shapes["poly"] & shapes["diff"]).merged()
    devices = {
        "NMOS": gates.not_overlapping(nwell),
        "PMOS": gates.overlapping(nwell),
        "resistor": (shapes["poly"] & (shapes["polyres"] + shapes["rpm"] + shapes["urpm"])).merged(),
    }
    if all(region.is_empty() for region in devices.values()):
        raise CheckError(f"cell {top.name} has no MOS gate or poly resistor body")

    # rings and their holes
    tap = shapes["tap"]
    p_ring = ((tap & shapes["psdm"]) - nwell).merged()
    n_ring = (tap & shapes["nsdm"] & nwell).merged()
    holes = _holes(p_ring, "p") + _holes(n_ring, "n")
    for hole in holes:
        for kind, region in devices.items():
            hole.members[kind] = set(region.inside(hole.region).each())

    # A device is guarded by the innermost hole of its own kind round it. One that sits only
    # in holes of the other kind fails as a group of the innermost of those.
    groups = []
    grow = round(CLUSTER_UM / layout.dbu)
    for kind, region in devices.items():
        held = {}
        loose = []
        for device in region.each():
            around = sorted((k for k, hole in enumerate(holes) if device in hole.members[kind]),
                            key=lambda k: holes[k].area)
            right = [k for k in around if holes[k].tap == RING_OF[kind]]
            chosen = (right or around or [None])[0]
            if chosen is None:
                loose.append(device)
            else:
                held.setdefault(chosen, []).append(device)
        for k, members in held.items():
            groups.append(_group(kind, members, holes[k].tap, layout.dbu))

        # unguarded devices by proximity
        scattered = db.Region(loose)
        for cluster in scattered.sized(grow).merged().each():
            members = list(scattered.inside(db.Region(cluster)).each())
            groups.append(_group(kind, members, None, layout.dbu))
    return sorted(groups, key=lambda group: (group.box[1], group.box[0], group.kind))


def _group(kind, members, ring, dbu):
    box = _box(members)
    return Group(kind, len(members), (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu), ring)


def check(path, cell=None):
    layout, top = read(path, cell)
    try:
        return check_layout(layout, top)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.checks.guard_ring",
                                     description="every MOS gate and poly resistor inside a closed guard ring "
                                                 "of its own tap kind")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", help="the cell to check, when a GDS has several top cells")
    args = parser.parse_args(argv)

    counted = passed = unchecked = 0
    for path in args.gds:
        try:
            groups = check(path, args.cell)
        except CheckError as error:
            print(f"FAIL {error}")
            unchecked += 1
            continue
        for group in groups:
            print(f"{'pass' if group.passed else 'FAIL'} {path}: {group.describe()}")
        counted += len(groups)
        passed += sum(group.passed for group in groups)

    files = len(args.gds)
    summary = f"{counted} groups in {files} file{'s' if files != 1 else ''}, {passed} pass, {counted - passed} fail"
    if unchecked:
        summary += f", {unchecked} file{'s' if unchecked != 1 else ''} not checked"
    print(summary)
    return 0 if passed == counted and not unchecked else 1


if __name__ == "__main__":
    sys.exit(main())
