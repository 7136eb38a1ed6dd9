import pytest

from nisqal import budget

COST = budget.Cost(5e-6, 200, 8.0, 3e-3)


def test_run_seconds_by_hand():
    # 1,000 periods of 200 iterations over 100 instances at 5 us, and 8 s + 0.3 s of loading
    assert budget.run_seconds(1000, 100, COST) == pytest.approx(100.0 + 8.3)


def test_plan_holds_the_architecture_periods():
    periods = sum(bench.periods * bench.runs for bench in budget.PLAN if bench.cell == "qdsm")
    assert periods == 18240


@pytest.mark.parametrize("durations", [[3, 3, 2, 2, 2], [2, 2, 2, 3, 3], [2, 3, 2, 3, 2]])
def test_makespan_longest_first_in_any_order(durations):
    assert budget.makespan(durations, 2) == 7
    assert budget.makespan(durations, 1) == 12
    assert budget.makespan(durations, 8) == 3


def test_makespan_refuses_bad_input():
    with pytest.raises(ValueError):
        budget.makespan([1.0], 0)
    with pytest.raises(ValueError):
        budget.makespan([1.0, -1.0], 2)


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="frontend"):
        budget.durations({"qdsm": 100, "dll": 10}, COST)


def test_largest_block_is_the_edge_of_the_limit():
    plan = (budget.Bench("one", "qdsm", 1000, 1),)
    cost = budget.Cost(1e-6, 100, 0.0, 0.0)
    # 0.1 s per instance, so 60 s hold 600 instances and 601 do not
    assert budget.largest_block({}, cost, 1, 1.0, plan) == 600
    assert budget.makespan(budget.durations({"qdsm": 601}, cost, plan), 1) > 60
    assert budget.largest_block({}, cost, 1, 1e-9, plan) == 0
