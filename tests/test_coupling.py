from pathlib import Path

import pytest

from nisqal.checks import coupling
from nisqal.checks.coupling import CheckError, LIMIT
from nisqal.size import dac, ota_telescopic

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "coupling"
BUILT = ROOT / "build" / "extracted" / "own"
AGGRESSORS = {"clk", "d0", "d1", "d2", "d3"}
VICTIMS = {"out", "bias"}


@pytest.fixture
def small_cells(monkeypatch):
    """Every hand netlist's cell, and one whose netlist is missing, in the table with the small cell's nets."""
    for name in [path.stem for path in CASES.glob("*.spice")] + ["absent"]:
        monkeypatch.setitem(coupling.NETS, name, lambda: (AGGRESSORS, VICTIMS))


def small(name, **nets):
    return coupling.check(CASES / f"{name}.spice", name, **{"aggressors": AGGRESSORS, "victims": VICTIMS, **nets})


def run(capsys, *cells, netlists=CASES):
    status = coupling.main([*cells, "--netlists", str(netlists)])
    return status, capsys.readouterr().out.splitlines()


# the table

def test_table_holds_each_sizers_nets():
    assert coupling.nets("dac1") == dac.coupling_nets()
    assert coupling.nets("ota1") == ota_telescopic.coupling_nets()


def test_unknown_cell_fails():
    with pytest.raises(CheckError, match="no aggressor and victim nets are known for cell ota9"):
        coupling.check(CASES / "clean.spice", "ota9")


def test_built_ota1_passes_without_aggressors(capsys):
    path = BUILT / "ota1.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract")
    result = coupling.check(path, "ota1")
    victims = ota_telescopic.coupling_nets()[1]
    assert result.passed and result.read == len(victims)
    status, lines = run(capsys, "ota1", netlists=BUILT)
    assert status == 0
    assert lines == [f"ota1 has no aggressor, {len(victims)} victims read", "coupling: ota1 pass"]


# the sums

def test_only_victim_to_aggressor_capacitance_counts():
    result = small("clean")
    assert result.passed
    assert result.sums == pytest.approx({"bias": 0.3e-15, "out": 0.5e-15})


@pytest.mark.parametrize("name, passed", [("inside", True), ("inside_reversed", True),
                                          ("past", False), ("past_reversed", False)])
def test_sum_past_the_limit_fails_in_either_node_order(name, passed):
    result = small(name)
    total = 1.99e-15 if name.startswith("inside") else 2.01e-15
    assert result.sums["out"] == pytest.approx(total)
    assert result.passed is passed
    assert [victim.passed for victim in result.victims] == [True, passed]


@pytest.mark.parametrize("name", ["largest_rising", "largest_falling"])
def test_three_largest_aggressors_in_either_order(name):
    victim = {victim.net: victim for victim in small(name).victims}["out"]
    assert victim.total == pytest.approx(1.0e-15)
    assert [net for net, _ in victim.largest()] == ["d1", "d2", "d3"]
    assert [value for _, value in victim.largest()] == pytest.approx([0.4e-15, 0.3e-15, 0.2e-15])
    assert victim.describe() == "out 1.00 fF from d1 0.40 fF, d2 0.30 fF, d3 0.20 fF"


def test_victim_missing_from_the_netlist_fails():
    result = small("clean", victims=VICTIMS | {"ref"})
    assert not result.passed
    assert "ref" not in result.sums
    assert result.lines()[-1] == "coupling: clean FAIL (victim ref not in the netlist)"


def test_cell_without_aggressors_passes_and_counts_its_victims():
    result = small("past", aggressors=set())
    assert result.passed
    assert result.lines() == ["past has no aggressor, 2 victims read", "coupling: past pass"]


def test_net_named_both_aggressor_and_victim_fails():
    with pytest.raises(CheckError, match="names out both aggressor and victim"):
        small("clean", aggressors=AGGRESSORS | {"out"})


# inputs that cannot be checked

@pytest.mark.parametrize("name, message", [
    ("garbled_value", "'1.2q' is not a number"),
    ("garbled_nodes", "can't read 'C1 out 1.2f'"),
    ("truncated", "no .ends"),
    ("no_subckt", "no .subckt no_subckt"),
    ("absent", "no such file"),
])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(CheckError, match=message):
        small(name)


def test_continuation_with_nothing_before_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("+ out d0 1f\n")
    with pytest.raises(CheckError, match="nothing to continue"):
        coupling.check(path, "bare", AGGRESSORS, VICTIMS)


# the command line

def test_passing_cell_exits_0(capsys, small_cells):
    status, lines = run(capsys, "clean")
    assert status == 0
    assert lines == ["clean bias 0.30 fF from d1 0.30 fF", "clean out 0.50 fF from clk 0.50 fF",
                     "coupling: clean pass"]


def test_failing_cell_exits_1(capsys, small_cells):
    status, lines = run(capsys, "past_reversed")
    assert status == 1
    assert lines[-1] == f"coupling: past_reversed FAIL (victim out 2.01 fF > {LIMIT * 1e15:g} fF)"


@pytest.mark.parametrize("cells", [("clean", "past"), ("past", "clean")])
def test_one_failing_cell_fails_in_either_order(capsys, small_cells, cells):
    status, lines = run(capsys, *cells)
    assert status == 1
    assert [line for line in lines if line.startswith("coupling:")] == [
        f"coupling: {cell} {'pass' if cell == 'clean' else 'FAIL (victim out 2.01 fF > 2 fF)'}" for cell in cells]


@pytest.mark.parametrize("cell, message", [
    ("garbled_value", "is not a number"),
    ("garbled_nodes", "can't read"),
    ("truncated", "no .ends"),
    ("no_subckt", "no .subckt no_subckt"),
    ("absent", f"{CASES / 'absent.spice'}: no such file"),
    ("ota9", "no aggressor and victim nets are known for cell ota9"),
])
def test_cell_that_cannot_be_checked_exits_2(capsys, small_cells, cell, message):
    status, lines = run(capsys, "clean", cell, "past")
    assert status == 2
    assert lines[-1] == "coupling: past FAIL (victim out 2.01 fF > 2 fF)"
    unchecked = [line for line in lines if line.startswith(f"coupling: {cell} FAIL, not checked: ")]
    assert len(unchecked) == 1 and message in unchecked[0]


def test_aggressor_missing_from_the_netlist_fails():
    # an extraction that renames a line that switches would otherwise read 0 fF from it
    result = small("clean", aggressors=AGGRESSORS | {"clkb"})
    assert not result.passed
    assert result.lines()[-1] == "coupling: clean FAIL (aggressor clkb not in the netlist)"
