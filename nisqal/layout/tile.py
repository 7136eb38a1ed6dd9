import itertools
import math

import numpy as np
from dataclasses import dataclass


MOST_PAIRS = 8


@dataclass(frozen=True)
class CommonCentroid:
    """Unit devices on a grid about one centre: each pair of devices point-symmetric, and the
    centre device's units as point-symmetric pairs too.

    pairs are given in the order in which a thermometer code turns them on.
    """

    pairs: tuple
    centre: str
    centre_units: int
    columns: int

    def names(self):
        return [name for pair in self.pairs for name in pair] + [self.centre]


def _places(rows, columns):
    """Grid places as offsets from the centre in pitches, each with its point reflection."""
    cells = [(c - (columns - 1) / 2, (rows - 1) / 2 - r) for r in range(rows) for c in range(columns)]
    seen = set()
    mirrored = []
    for x, y in sorted(cells, key=lambda p: (math.hypot(*p), -p[1], -p[0])):
        if (x, y) in seen:
            continue
        seen.update({(x, y), (-x, -y)})
        mirrored.append(((x, y), (-x, -y)))
    return mirrored


def order(array):
    """Grid rows of (device, unit index) from the top, without dummies.

    The centre device takes the innermost places. The pairs take the others, in the order and
    orientation, found by trying every one, that keep the largest running sum of the first
    devices' places least. With each pair point-symmetric, every output of the swapped DAC then
    has a small sum of places, which is its error under a linear gradient.
    """
    count = 2 * len(array.pairs) + array.centre_units
    if array.centre_units % 2:
        raise ValueError(f"{array.centre}: {array.centre_units} units cannot sit point-symmetric about a centre")
    if count % array.columns:
        raise ValueError(f"{count} units do not fill rows of {array.columns}")
    if len(array.pairs) > MOST_PAIRS:
        raise ValueError(f"{len(array.pairs)} pairs are more than the {MOST_PAIRS} that every order can be tried for")
    rows = count // array.columns
    free = _places(rows, array.columns)
    placed = {}
    for k in range(array.centre_units // 2):
        a, b = free.pop(0)
        placed[a], placed[b] = (array.centre, 2 * k), (array.centre, 2 * k + 1)

    # every order of the free place pairs and every orientation
    vectors = np.array([a for a, _ in free])
    orders = np.array(list(itertools.permutations(range(len(free)))))
    signs = np.array(list(itertools.product((1, -1), repeat=len(free))))
    best = None
    for sign in signs:
        running = np.cumsum(vectors[orders] * sign[orders][..., None], axis=1)
        largest = np.hypot(running[..., 0], running[..., 1]).max(axis=1)
        k = int(np.argmin(largest))
        if best is None or largest[k] < best[0] - 1e-12:
            best = (largest[k], orders[k], sign)
    _, chosen, sign = best
    for (first, second), j in zip(array.pairs, chosen):
        a, b = free[j] if sign[j] > 0 else free[j][::-1]
        placed[a], placed[b] = (first, 0), (second, 0)

    grid = []
    for r in range(rows):
        y = (rows - 1) / 2 - r
        grid.append([placed[(c - (array.columns - 1) / 2, y)] for c in range(array.columns)])
    return grid


def _known(grid, names):
    unknown = set(names) - {name for row in grid for name, _ in row}
    if unknown:
        raise ValueError(f"no unit of {', '.join(sorted(unknown))} in the grid")


def place_sum(grid, names):
    """Sum of the places, in pitches from the grid centre, of the units of the named devices."""
    _known(grid, names)
    rows, columns = len(grid), len(grid[0])
    places = [(c - (columns - 1) / 2, (rows - 1) / 2 - r)
              for r, row in enumerate(grid) for c, (name, _) in enumerate(row) if name in names]
    return (sum(x for x, _ in places), sum(y for _, y in places))


def centroid(grid, names):
    """Mean place, in pitches from the grid centre, of the units of the named devices."""
    _known(grid, names)
    rows, columns = len(grid), len(grid[0])
    places = [(c - (columns - 1) / 2, (rows - 1) / 2 - r)
              for r, row in enumerate(grid) for c, (name, _) in enumerate(row) if name in names]
    if not places:
        raise ValueError(f"no unit of {sorted(names)} in the grid")
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
