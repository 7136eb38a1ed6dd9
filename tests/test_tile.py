import itertools
import math
from collections import Counter

import pytest

from nisqal.layout.place import place
from nisqal.layout.tile import MOST_PAIRS, CommonCentroid, centroid, order, place_sum
from nisqal.size.dac import Candidate, Design, assignment, cell

LINES = 7
CODE_PAIRS = list(itertools.product(range(LINES + 1), repeat=2))
OUTPUTS = ("ip", "in", "qp", "qn")
DAC1_PAIRS = tuple((f"unit{2 * n}", f"unit{2 * n + 1}") for n in range(LINES))
DAC1 = CommonCentroid(DAC1_PAIRS, "unit_ref", 2, 4)
FIRST = [first for first, _ in DAC1_PAIRS]
SECOND = [second for _, second in DAC1_PAIRS]


def places(grid):
    """Places of every named unit, in pitches from the grid centre, x to the right and y up."""
    rows, columns = len(grid), len(grid[0])
    found = {}
    for r, row in enumerate(grid):
        for c, (name, _) in enumerate(row):
            found.setdefault(name, []).append((c - (columns - 1) / 2, (rows - 1) / 2 - r))
    return found


def add(a, b, scale=1):
    return (a[0] + scale * b[0], a[1] + scale * b[1])


def running_sums(grid, pairs):
    found = places(grid)
    sums = [(0.0, 0.0)]
    for first, _ in pairs:
        sums.append(add(sums[-1], found[first][0]))
    return sums


def largest(sums):
    return max(math.hypot(*s) for s in sums)


def output_sums(grid, i_code, q_code):
    cells = assignment(i_code, q_code)
    names = {output: {f"unit{k}" for k, o in cells.items() if o == output} for output in OUTPUTS}
    return {output: place_sum(grid, names[output]) for output in OUTPUTS}


def worst_sum(grid):
    return max(math.hypot(*s) for i, q in CODE_PAIRS for s in output_sums(grid, i, q).values())


def least_running_sum(free):
    """Least largest running sum over every order and orientation of the free place pairs, by a
    depth-first search that drops a branch once it reaches the best found."""
    best = [math.inf]

    def search(remaining, running, worst):
        if worst >= best[0] - 1e-12:
            return
        if not remaining:
            best[0] = worst
            return
        for k, place_pair in enumerate(remaining):
            rest = remaining[:k] + remaining[k + 1:]
            for place in place_pair:
                step = add(running, place)
                search(rest, step, max(worst, math.hypot(*step)))

    search(list(free), (0.0, 0.0), 0.0)
    return best[0]


@pytest.fixture(scope="module")
def dac1_grid():
    return order(DAC1)


# the DAC1 array

def test_dac1_cell_carries_this_array():
    assert cell(Design(119563.54, Candidate(12.0, 4.0, 0.84, 0.3, 0.35))).arrays == [DAC1]


def test_grid_is_four_by_four_and_holds_each_unit_once(dac1_grid):
    assert len(dac1_grid) == 4 and all(len(row) == 4 for row in dac1_grid)
    units = Counter(unit for row in dac1_grid for unit in row)
    assert set(units.values()) == {1}
    names = Counter(name for name, _ in units)
    assert names == Counter({**{name: 1 for pair in DAC1_PAIRS for name in pair}, "unit_ref": 2})
    assert {k for name, k in units if name == "unit_ref"} == {0, 1}


def test_pairs_are_point_symmetric(dac1_grid):
    found = places(dac1_grid)
    for first, second in DAC1_PAIRS:
        assert found[first][0] == tuple(-v for v in found[second][0])


def test_centre_sits_point_symmetric_on_the_innermost_places(dac1_grid):
    found = places(dac1_grid)
    a, b = found["unit_ref"]
    assert a == tuple(-v for v in b)
    innermost = min(math.hypot(*p) for spots in found.values() for p in spots)
    assert math.hypot(*a) == math.hypot(*b) == innermost
    assert centroid(dac1_grid, {"unit_ref"}) == (0.0, 0.0)


# With A_n the place of unit2n, unit2n+1 sits at -A_n, and S_k is the sum of A_n over n < k.
# For i >= q the lines below q are (1,1), those from q up to i are (1,0) and the rest (0,0), so
# ip = -S_q + (S_i - S_q), qp = S_q, qn = -(S_i - S_q) + (S_7 - S_i) and in = -(S_7 - S_i).
# For q > i the lines from i up to q are (0,1) and the paths trade roles:
# ip = -S_i, qp = S_i - (S_q - S_i), in = (S_q - S_i) - (S_7 - S_q) and qn = S_7 - S_q.
# Each sum weighs running sums by 1 or 2 with weights adding to 3 or less, except qn for i >= q and
# in for q > i, where S_7 adds a fourth. For those two the bound of 3 M is the tiled order's, not the identity's.
def identity(sums, i, q):
    s_i, s_q, s_7 = sums[i], sums[q], sums[LINES]
    if i >= q:
        return {"ip": add(s_i, s_q, -2), "qp": s_q, "qn": add(add(s_7, s_i, -2), s_q), "in": add(s_i, s_7, -1)}
    return {"ip": add((0, 0), s_i, -1), "qp": add(add((0, 0), s_i, 2), s_q, -1),
            "in": add(add((0, 0), s_q, 2), add(s_i, s_7), -1), "qn": add(s_7, s_q, -1)}


@pytest.mark.parametrize("i_code, q_code", CODE_PAIRS)
def test_output_place_sums_follow_the_running_sums(dac1_grid, i_code, q_code):
    sums = identity(running_sums(dac1_grid, DAC1_PAIRS), i_code, q_code)
    for output, s in output_sums(dac1_grid, i_code, q_code).items():
        assert s == pytest.approx(sums[output]), output


@pytest.mark.parametrize("i_code, q_code", CODE_PAIRS)
def test_output_place_sums_stay_within_three_running_sums(dac1_grid, i_code, q_code):
    bound = 3 * largest(running_sums(dac1_grid, DAC1_PAIRS))
    for output, s in output_sums(dac1_grid, i_code, q_code).items():
        assert math.hypot(*s) <= bound + 1e-9, output


def test_tiled_order_beats_row_major(dac1_grid):
    names = [name for pair in DAC1_PAIRS for name in pair] + ["unit_ref", "unit_ref"]
    units = [(name, 0) for name in names[:-2]] + [("unit_ref", 0), ("unit_ref", 1)]
    row_major = [units[4 * r:4 * r + 4] for r in range(4)]
    assert worst_sum(dac1_grid) < worst_sum(row_major)


# Every coordinate on a 4 by 4 grid is an odd multiple of 0.5, so a sum of seven of them is an odd
# multiple too and no smaller than 0.5 in size.
@pytest.mark.parametrize("names", [FIRST, SECOND], ids=["first", "second"])
def test_full_scale_place_sum_is_the_least(dac1_grid, names):
    x, y = place_sum(dac1_grid, set(names))
    assert (abs(x), abs(y)) == (0.5, 0.5)


@pytest.mark.parametrize("i_code, q_code", [(7, 0), (0, 7), (7, 7), (0, 0)])
def test_full_scale_outputs_take_one_side_of_every_pair(dac1_grid, i_code, q_code):
    for output, s in output_sums(dac1_grid, i_code, q_code).items():
        assert (abs(s[0]), abs(s[1])) in ((0.0, 0.0), (0.5, 0.5)), output


# refusals

def pairs(count):
    return tuple((f"a{n}", f"b{n}") for n in range(count))


@pytest.mark.parametrize("centre_units", [1, 3])
def test_order_refuses_an_odd_centre(centre_units):
    with pytest.raises(ValueError, match="point-symmetric"):
        order(CommonCentroid(pairs(7), "c", centre_units, 4))


def test_order_refuses_units_that_do_not_fill_rows():
    with pytest.raises(ValueError, match="do not fill rows"):
        order(CommonCentroid(pairs(6), "c", 2, 4))


def test_order_refuses_more_than_most_pairs():
    with pytest.raises(ValueError, match=str(MOST_PAIRS)):
        order(CommonCentroid(pairs(MOST_PAIRS + 1), "c", 2, 4))


def test_order_takes_most_pairs():
    grid = order(CommonCentroid(pairs(MOST_PAIRS), "c", 2, 6))
    found = places(grid)
    for first, second in pairs(MOST_PAIRS):
        assert found[first][0] == tuple(-v for v in found[second][0])


@pytest.mark.parametrize("names", [{"unit14"}, set()], ids=["unknown", "empty"])
def test_centroid_refuses_names_not_in_the_grid(dac1_grid, names):
    with pytest.raises(ValueError):
        centroid(dac1_grid, names)


def test_centroid_refuses_a_misspelt_name_beside_known_ones(dac1_grid):
    with pytest.raises(ValueError, match="unit_rf"):
        centroid(dac1_grid, {"unit0", "unit_rf"})


def test_place_sum_refuses_a_misspelt_name(dac1_grid):
    with pytest.raises(ValueError, match="unit_rf"):
        place_sum(dac1_grid, {"unit0", "unit_rf"})


# dummies around the array

def test_array_rows_ring_the_grid_with_dummies(dac1_grid):
    regions, _ = place(cell(Design(119563.54, Candidate(12.0, 4.0, 0.84, 0.3, 0.35))))
    region = regions[0]
    rows = region.rows[:6]
    unit = rows[1].slots[1].unit
    for k in (0, 5):
        assert len(rows[k].slots) == 6
        assert all(slot.dummy for slot in rows[k].slots)
    # rows stack from the bottom, the grid is listed from the top
    for row, grid_row in zip(rows[1:5], reversed(dac1_grid)):
        assert len(row.slots) == 6
        assert row.slots[0].dummy and row.slots[-1].dummy
        assert [(slot.device, slot.index) for slot in row.slots[1:-1]] == grid_row
    for row in rows:
        assert all(slot.unit == unit for slot in row.slots)
        assert all(set(slot.nets.values()) == {region.net} for slot in row.slots if slot.dummy)
    arrayed = {name for pair in DAC1_PAIRS for name in pair} | {"unit_ref"}
    elsewhere = [slot.device for row in region.rows[6:] for slot in row.slots if slot.device in arrayed]
    assert elsewhere == []


# the least running sum, with the pairs in both orders

ARRAYS = {
    "dac1": (DAC1_PAIRS, 2, 4),
    "three_pairs": (pairs(3), 2, 2),
    "five_pairs": (pairs(5), 2, 4),
}


@pytest.mark.parametrize("reverse", [False, True], ids=["given", "reversed"])
@pytest.mark.parametrize("array", list(ARRAYS))
def test_order_keeps_the_largest_running_sum_least(array, reverse):
    pair_list, centre_units, columns = ARRAYS[array]
    pair_list = tuple(reversed(pair_list)) if reverse else pair_list
    grid = order(CommonCentroid(pair_list, "c", centre_units, columns))
    found = places(grid)
    free = [spots[0] for name, spots in found.items() if name != "c"]
    place_pairs = {frozenset({p, (-p[0], -p[1])}) for p in free}
    assert len(place_pairs) == len(pair_list)
    least = least_running_sum([tuple(place_pair) for place_pair in place_pairs])
    assert largest(running_sums(grid, pair_list)) == pytest.approx(least, abs=1e-9)
