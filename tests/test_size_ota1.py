import dataclasses

import pytest

from fake_devices import FakeTables
from nisqal import grid, loop, modes
from nisqal.size import ota_telescopic as ota
from nisqal.size.worst import Requirement, worst

TYPICAL = ota.Corner(grid.TYPICAL)
SLOW = ota.Corner(grid.Point("ss", "nominal", "nominal", 125.0, 1.62))


@pytest.fixture(scope="module")
def setup():
    all_modes = list(modes.load_all().values())
    r1, _ = loop.choose_r1(all_modes)
    loads = {m.name: loop.stage_one(m, r1) for m in all_modes}
    return all_modes, loads


def tail_sweep():
    base = ota.Candidate(4, 0.5, 16, 0.15, 8, 0.25, 16, 1.0, 16, 0.2, 0.25)
    return [dataclasses.replace(base, tail_units=n) for n in range(4, 41)]


def gain_row():
    # a limit that the fake tables meet with more tail at the slow point than at typical, on the
    # loads of the own sets (the lightest tail, 4 units, already gives 33 dB at both)
    return [Requirement("gain_db:quadrature-2M", 37.0, "min", "dB")]


def chosen_tail(setup, corner_list):
    all_modes, loads = setup
    result = ota.size(loads, all_modes, FakeTables(), corner_list, tail_sweep(), gain_row())
    assert result.met()
    return result


def test_sizes_for_the_worse_point_in_both_orders(setup):
    typical_only = chosen_tail(setup, [TYPICAL]).design.candidate.tail_units
    slow_only = chosen_tail(setup, [SLOW]).design.candidate.tail_units
    assert slow_only > typical_only, "the case needs a point that is worse than typical"

    for order in ([TYPICAL, SLOW], [SLOW, TYPICAL]):
        result = chosen_tail(setup, order)
        assert result.design.candidate.tail_units == slow_only
        assert result.worst[0].point == SLOW
        assert result.binding["tail_units"][2] == SLOW


def test_worst_picks_least_margin_in_both_orders():
    row = Requirement("gain", 40.0, "min")
    assert worst(row, [("a", 41.0), ("b", 39.5)]).point == "b"
    assert worst(row, [("b", 39.5), ("a", 41.0)]).point == "b"
    ceiling = Requirement("current", 7.0, "max")
    assert worst(ceiling, [("a", 6.0), ("b", 7.1)]).point == "b"
    assert worst(ceiling, [("b", 7.1), ("a", 6.0)]).point == "b"


def test_limits_just_past_and_not_a_number():
    row = Requirement("gain", 40.0, "min")
    assert worst(row, [("a", 40.0)]).met
    assert not worst(row, [("a", 39.99)]).met
    assert not worst(row, [("a", float("nan"))]).met
    with pytest.raises(ValueError):
        worst(row, [])
    with pytest.raises(ValueError):
        Requirement("gain", 40.0, "least")


def test_missing_tables_fail_clearly(setup, tmp_path):
    all_modes, loads = setup
    design = ota.Design(tail_sweep()[10], loads)
    from nisqal import gmid
    with pytest.raises(gmid.TableError, match="missing"):
        design.evaluate(ota.Tables(tmp_path), [TYPICAL])


def test_locked_corners_come_from_the_limits_file(tmp_path):
    corners = ota.signoff_corners()
    assert corners == (grid.Point("tt", "nominal", "nominal", 27.0, 1.8),
                       grid.Point("ss", "low", "low", 125.0, 1.62),
                       grid.Point("ff", "high", "high", -40.0, 1.98))
    with pytest.raises(ValueError, match="no locked corners"):
        ota.signoff_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(ValueError, match="no locked corners"):
        ota.signoff_corners(garbled)


class SupplyStub:
    """A design whose evaluation gives fixed supply currents, to test the report's largest supply."""

    def __init__(self, currents):
        self.currents = currents
        self.candidate = ota.Candidate(4, 0.5, 16, 0.15, 8, 0.25, 16, 1.0, 16, 0.2, 0.25)

    def evaluate(self, tables, corner_list):
        return {"supply_a": [(corner, self.currents.get(corner, 1e-3)) for corner in corner_list]}

    def sizes(self):
        return None


@pytest.mark.parametrize("first, second", [(1.2e-3, 1.5e-3), (1.5e-3, 1.2e-3)])
def test_largest_supply_in_both_orders(first, second):
    result = ota._result(SupplyStub({TYPICAL: first, SLOW: second}), None, [TYPICAL, SLOW], [], [], 1)
    assert result.largest_supply == (max(first, second), (TYPICAL if first > second else SLOW).name)
    assert result.typical_supply == first
    assert f"at most {max(first, second) * 1e6:.0f} uA" in result.report()
