import pytest

from nisqal import extract, loop, modes, netlist
from nisqal.cell import Cell
from nisqal.checks import coupling
from nisqal.layout import magic, tcl, write_tcl
from nisqal.layout.route import REACH, TRACK, Channel, Columns, Track, check_separated
from nisqal.size import dac


@pytest.fixture(scope="module")
def dac1():
    r1 = loop.choose_r1(list(modes.load_all().values()))[0]
    return dac.cell(dac.Design(r1, next(dac.candidates())))


def checked(cell, drawing, folder, monkeypatch):
    """The coupling check on Magic's extraction of the drawing."""
    monkeypatch.setattr(tcl, "layout", lambda _: drawing)
    script = write_tcl(cell, folder / f"{cell.name}.tcl")
    gds = magic.gds(script, folder / f"{cell.name}.gds")
    schematic = netlist.write(cell, folder / "schematic.spice", "the test")
    extracted = extract.extract(cell.name, gds, schematic, folder / f"{cell.name}.spice")
    return coupling.check(extracted, cell.name, cell.aggressors, cell.victims)


def test_dac1_as_drawn_keeps_the_coupling_limit(dac1, tmp_path, monkeypatch):
    result = checked(dac1, tcl.layout(dac1), tmp_path, monkeypatch)
    assert result.passed, "\n".join(result.lines())


def test_dac1_without_one_shield_fails(dac1, tmp_path, monkeypatch):
    drawing = tcl.layout(dac1)
    name = next(name for name in drawing.shields if name.startswith("plane under"))
    removed = {id(rect) for rect in drawing.shields[name]}
    drawing.rects = [rect for rect in drawing.rects if id(rect) not in removed]
    result = checked(dac1, drawing, tmp_path, monkeypatch)
    members = name.removeprefix("plane under ").split(", ")
    assert not result.passed
    assert any(victim.net in members and not victim.passed for victim in result.victims)


def tiny():
    return Cell("tiny", [], [], aggressors={"clk", "code"}, victims={"out", "bias"})


def channel(side, *tracks):
    return Channel(side, {f"{track.net} {k}": track for k, track in enumerate(tracks)})


def track(net, y, shield=False):
    return Track(net, y, [0, 10000], shield)


def test_shield_between_aggressor_and_victim_in_a_channel():
    check_separated(tiny(), [channel("top", track("out", 500), track("vss", 1000, True), track("clk", 1500))])
    check_separated(tiny(), [channel("top", track("clk", 500), track("vss", 1000, True), track("bias", 1500))])


@pytest.mark.parametrize("order", [("out", "clk"), ("clk", "out"), ("bias", "u1", "code")])
def test_channel_without_shield_between_fails(order):
    tracks = [track(net, 500 * (k + 1)) for k, net in enumerate(order)]
    with pytest.raises(ValueError, match="no shield"):
        check_separated(tiny(), [channel("top", *tracks)])


def test_shield_beyond_the_pair_does_not_count():
    tracks = [track("vss", 500, True), track("out", 1000), track("clk", 1500)]
    with pytest.raises(ValueError, match="clk"):
        check_separated(tiny(), [channel("top", *tracks)])


@pytest.mark.parametrize("gap, good", [(REACH + TRACK, False), (REACH + TRACK + 5, True)])
def test_facing_channels_within_reach_need_a_shield(gap, good):
    lower = channel("top", track("u1", 500), track("clk", 1000))
    upper = channel("bottom", track("u2", 1000 + gap + 500), track("out", 1000 + gap))
    if good:
        check_separated(tiny(), [lower, upper])
    else:
        with pytest.raises(ValueError, match="clk .* out"):
            check_separated(tiny(), [lower, upper])


def test_facing_channels_with_a_shield_pass():
    lower = channel("top", track("clk", 500), track("vss", 1000, True))
    upper = channel("bottom", track("out", 2500))
    check_separated(tiny(), [lower, upper])


@pytest.mark.parametrize("first, second", [("victim", "aggressor"), ("aggressor", "victim")])
def test_trunk_beside_its_opposite_fails(first, second):
    columns = Columns(0, -20000, 20000)
    columns.take(0, (0, 10000), first)
    assert not columns.free(1, (9000, 20000), second)
    assert columns.free(1, (10000, 20000), second)
    assert columns.free(2, (0, 10000), second)
    with pytest.raises(RuntimeError, match="no shield"):
        columns.take(-1, (5000, 6000), second)


def test_trunk_beyond_a_shield_column_passes():
    columns = Columns(0, -20000, 20000)
    columns.take(0, (0, 10000), "victim")
    columns.take(1, (0, 10000), "shield")
    columns.take(2, (0, 10000), "aggressor")
    assert columns.nearest(columns.x(1), (0, 10000), "aggressor") == 3


def test_aggressor_trunk_keeps_off_a_victim_track():
    columns = Columns(0, -20000, 20000)
    columns.guarded.append((-5000, 4850, 5000, 5150))
    assert not columns.free(0, (0, 10000), "aggressor")
    assert columns.free(0, (0, 10000), "victim")
    assert columns.free(0, (5150, 10000), "aggressor")
    assert columns.nearest(0, (0, 10000), "aggressor") == 7
