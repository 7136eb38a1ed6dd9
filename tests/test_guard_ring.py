from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from nisqal.checks import guard_ring
from nisqal.checks.guard_ring import CheckError, LAYERS

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build" / "gds" / "ota1.gds"
CELLS = ("ota1", "dac1")

# The p-tap ladder of OTA1 has nine rows. The bottom row holds the single resistors beside the bias NMOS,
# four rows hold NMOS, two hold the matched resistors and two hold only capacitors, which make no group.
# The n-tap ladder has three rows of PMOS.
BAR = 0.6


def built(cell="ota1"):
    path = GDS.with_name(f"{cell}.gds")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make gds")
    return path


class Sketch:
    def __init__(self, *names):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        cells = [self.layout.create_cell(name) for name in names or ("top",)]
        self.top = cells[0]

    def box(self, name, x0, y0, x1, y1):
        layer = self.layout.layer(*LAYERS[name])
        self.top.shapes(layer).insert(db.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu))

    def ring(self, x0, y0, x1, y1, implant="psdm", gap=0.0):
        middle = (y0 + y1) / 2
        bars = [(x0, y0, x1, y0 + BAR), (x0, y1 - BAR, x1, y1), (x1 - BAR, y0, x1, y1)]
        if gap:
            bars += [(x0, y0, x0 + BAR, middle - gap / 2), (x0, middle + gap / 2, x0 + BAR, y1)]
        else:
            bars.append((x0, y0, x0 + BAR, y1))
        for bar in bars:
            self.box("tap", *bar)
            if implant:
                self.box(implant, *bar)

    def well_ring(self, x0, y0, x1, y1):
        margin = 0.2
        for a0, b0, a1, b1 in ((x0, y0, x1, y0 + BAR), (x0, y1 - BAR, x1, y1),
                               (x0, y0, x0 + BAR, y1), (x1 - BAR, y0, x1, y1)):
            self.box("nwell", a0 - margin, b0 - margin, a1 + margin, b1 + margin)

    def mos(self, x, y, width=1.0, length=0.15):
        self.box("diff", x - 0.5, y - width / 2, x + 0.5, y + width / 2)
        self.box("poly", x - length / 2, y - width / 2 - 0.2, x + length / 2, y + width / 2 + 0.2)

    def resistor(self, x, y, length=4.0):
        self.box("poly", x - length / 2 - 1.0, y - 0.175, x + length / 2 + 1.0, y + 0.175)
        self.box("polyres", x - length / 2, y - 0.175, x + length / 2, y + 0.175)
        self.box("urpm", x - length / 2 - 1.2, y - 0.6, x + length / 2 + 1.2, y + 0.6)

    def write(self, path):
        self.layout.write(str(path))
        return path


def guarded_nmos(sketch, y, gap=0.0):
    sketch.ring(0, y, 6, y + 5, gap=gap)
    sketch.mos(3, y + 2.5)


def run(capsys, *paths, cell=None):
    argv = [str(path) for path in paths] + (["--cell", cell] if cell else [])
    status = guard_ring.main(argv)
    return status, capsys.readouterr().out.splitlines()


def patched(tmp_path, name, cut, cell="ota1"):
    """A copy of a built cell with the tap inside cut(layout, top) removed."""
    layout = db.Layout()
    layout.read(str(built(cell)))
    top = layout.top_cell()
    top.flatten(True)
    shapes = top.shapes(layout.layer(*LAYERS["tap"]))
    kept = db.Region(shapes) - cut(layout, top)
    shapes.clear()
    shapes.insert(kept)
    path = tmp_path / name
    layout.write(str(path))
    return path


# the built layout

KINDS = (("nfet_01v8", "NMOS"), ("pfet_01v8", "PMOS"), ("res_xhigh_po", "resistor"))


def placed_groups(cell):
    """One group per kind of device in each placed row, counted from the placer rather than the GDS."""
    from nisqal.layout.place import place

    regions, _ = place(cell)
    expected = Counter()
    for region in regions:
        for row in region.rows:
            cells = {slot.unit.gencell for slot in row.slots}
            for marker, kind in KINDS:
                if any(marker in name for name in cells):
                    expected[kind] += 1
    return expected


def committed_ota1():
    from nisqal import predict
    from nisqal.size import ota_telescopic

    return ota_telescopic.cell(ota_telescopic.Design(predict.chosen_candidate(), predict.ota1_loads()).sizes())


def committed_dac1():
    import re

    from nisqal import loop, modes
    from nisqal.size import dac

    report = (Path(__file__).resolve().parent.parent / "design" / "reports" / "dac1_sizing.rst").read_text()

    def length(size):
        return float(re.search(rf"\* - {size}\n\s+- [0-9.]+ / ([0-9.]+) um", report).group(1))

    def width(size):
        return float(re.search(rf"\* - {size}\n\s+- ([0-9.]+) / [0-9.]+ um", report).group(1))

    def drop(size):
        return float(re.search(rf"\* - {size}\n\s+- ([0-9.]+) V,", report).group(1))

    r1, _ = loop.choose_r1(modes.load_all().values())
    return dac.cell(dac.Design(r1, dac.Candidate(length("unit source"), length("cascode bias diode"),
                                                 width("switches"), drop("unit degeneration"),
                                                 drop("return cell degeneration"))))


def test_ota1_has_a_passing_group_per_row():
    groups = guard_ring.check(built())
    assert Counter(group.kind for group in groups) == placed_groups(committed_ota1())
    assert [group.describe() for group in groups if not group.passed] == []


def test_dac1_has_a_passing_group_per_row_of_transistors():
    groups = guard_ring.check(built("dac1"))
    assert Counter(group.kind for group in groups) == placed_groups(committed_dac1())
    assert [group.describe() for group in groups if not group.passed] == []


def test_ota1_passes_on_the_command_line(capsys):
    status, lines = run(capsys, built())
    assert status == 0
    count = sum(placed_groups(committed_ota1()).values())
    assert lines[-1] == f"{count} groups in 1 file, {count} pass, 0 fail"
    assert len(lines) == count + 1 and all(line.startswith("pass ") for line in lines[:-1])


@pytest.mark.parametrize("cell", CELLS)
def test_open_side_bar_fails_that_row(tmp_path, capsys, cell):
    before = guard_ring.check(built(cell))
    target = [group for group in before if group.kind == "NMOS"][2]
    x0, y0, _, y1 = target.box
    middle = (y0 + y1) / 2

    def window(layout, top):
        return db.Region(db.DBox(-1, middle - 0.5, x0 - 0.5, middle + 0.5).to_itype(layout.dbu))

    path = patched(tmp_path, "open_bar.gds", window, cell)
    after = guard_ring.check(path)
    failed = [group for group in after if not group.passed]
    assert len(failed) == 1
    assert (failed[0].kind, failed[0].count, failed[0].box, failed[0].ring) == ("NMOS", target.count, target.box, None)
    assert [group for group in after if group.passed] == [group for group in before if group is not target]

    status, lines = run(capsys, path)
    assert status == 1
    assert [line for line in lines if line.startswith("FAIL")] == [
        f"FAIL {path}: NMOS group of {target.count} gates at {target.place}, in no closed p-tap ring"]


@pytest.mark.parametrize("cell", CELLS)
def test_without_pmos_ring_fails(tmp_path, capsys, cell):
    before = guard_ring.check(built(cell))

    def well(layout, top):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["nwell"])))

    path = patched(tmp_path, "no_n_ring.gds", well, cell)
    after = guard_ring.check(path)
    pmos = sum(group.count for group in before if group.kind == "PMOS")
    failed = [group for group in after if not group.passed]
    assert failed and {group.kind for group in failed} == {"PMOS"}
    assert sum(group.count for group in failed) == pmos
    assert [group for group in after if group.passed] == [group for group in before if group.kind != "PMOS"]

    status, lines = run(capsys, path)
    assert status == 1
    assert lines[-1].endswith(f", {len(failed)} fail")


# inputs that cannot be checked

def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="empty file"):
        guard_ring.check(path)
    status, lines = run(capsys, path)
    assert status == 1 and lines[0] == f"FAIL {path}: empty file"


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(CheckError, match="not a GDS stream"):
        guard_ring.check(path)
    status, lines = run(capsys, path)
    assert status == 1 and lines[-1].endswith("1 file not checked")


def test_truncated_gds_fails(tmp_path):
    sketch = Sketch()
    guarded_nmos(sketch, 0)
    whole = sketch.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(CheckError, match="unreadable GDS"):
        guard_ring.check(path)


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(CheckError, match="no such file"):
        guard_ring.check(path)
    status, lines = run(capsys, path)
    assert status == 1 and lines[0] == f"FAIL {path}: no such file"


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "none.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(path))
    with pytest.raises(CheckError, match="no top cell"):
        guard_ring.check(path)


def test_several_top_cells_need_a_name(tmp_path, capsys):
    sketch = Sketch("first", "second")
    guarded_nmos(sketch, 0)
    path = sketch.write(tmp_path / "two.gds")
    with pytest.raises(CheckError, match="2 top cells"):
        guard_ring.check(path)
    assert run(capsys, path)[0] == 1
    assert run(capsys, path, cell="first")[0] == 0
    status, lines = run(capsys, path, cell="second")
    assert status == 1 and "cell second has no MOS gate or poly resistor body" in lines[0]


def test_layout_without_devices_fails(tmp_path):
    sketch = Sketch()
    sketch.ring(0, 0, 6, 5)
    with pytest.raises(CheckError, match="no MOS gate or poly resistor body"):
        guard_ring.check(sketch.write(tmp_path / "bare.gds"))


# the rules on small layouts

def test_nmos_in_closed_p_ring_passes(tmp_path):
    sketch = Sketch()
    guarded_nmos(sketch, 0)
    groups = guard_ring.check(sketch.write(tmp_path / "nmos.gds"))
    assert [(group.kind, group.count, group.passed) for group in groups] == [("NMOS", 1, True)]


def test_nmos_in_ring_with_gap_fails(tmp_path):
    sketch = Sketch()
    guarded_nmos(sketch, 0, gap=0.5)
    groups = guard_ring.check(sketch.write(tmp_path / "gap.gds"))
    assert len(groups) == 1 and not groups[0].passed
    assert groups[0].describe() == "NMOS group of 1 gate at (2.925, 2) to (3.075, 3) um, in no closed p-tap ring"


def test_nmos_in_n_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.ring(0, 0, 6, 5, implant="nsdm")
    sketch.well_ring(0, 0, 6, 5)
    sketch.mos(3, 2.5)
    groups = guard_ring.check(sketch.write(tmp_path / "nmos_n.gds"))
    assert [(group.kind, group.ring, group.passed) for group in groups] == [("NMOS", "n", False)]
    assert groups[0].describe().endswith("in an n-tap ring, not a p-tap ring")


def test_pmos_in_n_ring_passes(tmp_path):
    sketch = Sketch()
    sketch.box("nwell", -0.4, -0.4, 6.4, 5.4)
    sketch.ring(0, 0, 6, 5, implant="nsdm")
    sketch.mos(3, 2.5)
    groups = guard_ring.check(sketch.write(tmp_path / "pmos.gds"))
    assert [(group.kind, group.passed) for group in groups] == [("PMOS", True)]


def test_pmos_ring_inside_nmos_ring_passes(tmp_path):
    sketch = Sketch()
    sketch.ring(0, 0, 14, 8)
    sketch.mos(2.5, 4)
    sketch.box("nwell", 4.6, 1.1, 12.9, 6.9)
    sketch.ring(5, 1.5, 12.5, 6.5, implant="nsdm")
    sketch.mos(8.75, 4)
    groups = guard_ring.check(sketch.write(tmp_path / "nested.gds"))
    assert sorted((group.kind, group.ring, group.passed) for group in groups) == [
        ("NMOS", "p", True), ("PMOS", "n", True)]


@pytest.mark.parametrize("implant", [None, "nsdm"])
def test_tap_without_p_implant_does_not_guard_nmos(tmp_path, implant):
    sketch = Sketch()
    sketch.ring(0, 0, 6, 5, implant=implant)
    sketch.mos(3, 2.5)
    groups = guard_ring.check(sketch.write(tmp_path / "bare_tap.gds"))
    assert [(group.kind, group.ring, group.passed) for group in groups] == [("NMOS", None, False)]


def test_pmos_in_p_ring_fails(tmp_path):
    sketch = Sketch()
    sketch.ring(0, 0, 8, 7)
    sketch.box("nwell", 1.5, 1.5, 6.5, 5.5)
    sketch.mos(4, 3.5)
    groups = guard_ring.check(sketch.write(tmp_path / "pmos_p.gds"))
    assert [(group.kind, group.ring, group.passed) for group in groups] == [("PMOS", "p", False)]
    assert groups[0].describe().endswith("in a p-tap ring, not an n-tap ring")


def test_resistor_in_p_ring_passes(tmp_path):
    sketch = Sketch()
    sketch.ring(0, 0, 12, 4)
    sketch.resistor(6, 2)
    groups = guard_ring.check(sketch.write(tmp_path / "resistor.gds"))
    assert [(group.kind, group.count, group.passed) for group in groups] == [("resistor", 1, True)]


def test_resistor_outside_rings_fails(tmp_path):
    sketch = Sketch()
    guarded_nmos(sketch, 0)
    sketch.resistor(20, 2)
    groups = guard_ring.check(sketch.write(tmp_path / "loose.gds"))
    assert sorted((group.kind, group.passed) for group in groups) == [("NMOS", True), ("resistor", False)]
    assert [group for group in groups if group.kind == "resistor"][0].describe() == "resistor group of 1 body at (17, 1.825) to (23, 2.175) um, in no closed p-tap ring"


@pytest.mark.parametrize("width, passed", [(3.8, True), (3.9, False)])
def test_gate_filling_the_hole_passes_and_one_past_it_fails(tmp_path, width, passed):
    sketch = Sketch()
    sketch.ring(0, 0, 6, 5)
    sketch.mos(3, 2.5, width=width)
    groups = guard_ring.check(sketch.write(tmp_path / "edge.gds"))
    assert [(group.kind, group.passed) for group in groups] == [("NMOS", passed)]


@pytest.mark.parametrize("spacing, clusters", [(3.9, 1), (4.1, 2)])
def test_unguarded_gates_cluster_within_four_microns(tmp_path, spacing, clusters):
    sketch = Sketch()
    sketch.mos(0, 0)
    sketch.mos(0.15 + spacing, 0)
    groups = guard_ring.check(sketch.write(tmp_path / "cluster.gds"))
    assert len(groups) == clusters and not any(group.passed for group in groups)
    assert sum(group.count for group in groups) == 2


@pytest.mark.parametrize("order", [("pass", "fail"), ("fail", "pass")])
def test_one_failing_group_fails_in_either_order(tmp_path, capsys, order):
    sketch = Sketch()
    for k, sense in enumerate(order):
        guarded_nmos(sketch, 10 * k, gap=0.5 if sense == "fail" else 0.0)
    path = sketch.write(tmp_path / "two_groups.gds")
    groups = guard_ring.check(path)
    assert [group.passed for group in groups] == [sense == "pass" for sense in order]
    status, lines = run(capsys, path)
    assert status == 1 and lines[-1] == "2 groups in 1 file, 1 pass, 1 fail"


@pytest.mark.parametrize("order", [("pass", "fail"), ("fail", "pass")])
def test_one_failing_file_fails_in_either_order(tmp_path, capsys, order):
    paths = []
    for sense in order:
        sketch = Sketch()
        guarded_nmos(sketch, 0, gap=0.5 if sense == "fail" else 0.0)
        paths.append(sketch.write(tmp_path / f"{sense}.gds"))
    status, lines = run(capsys, *paths)
    assert status == 1 and lines[-1] == "2 groups in 2 files, 1 pass, 1 fail"
    status, lines = run(capsys, paths[0], tmp_path / "absent.gds")
    assert status == 1 and lines[-1].endswith(", 1 file not checked")
