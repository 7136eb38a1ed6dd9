import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Requirement:
    name: str
    limit: float
    sense: str
    unit: str = ""

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise ValueError(f"{self.name}: sense must be min or max, not {self.sense!r}")

    def margin(self, value):
        """Signed distance from the limit, positive when met; a value that is not a number fails."""
        if value is None or not math.isfinite(value):
            return -math.inf
        return value - self.limit if self.sense == "min" else self.limit - value

    def describe(self):
        return f"{'>=' if self.sense == 'min' else '<='} {self.limit:g} {self.unit}".strip()


@dataclass(frozen=True)
class Worst:
    requirement: Requirement
    value: float
    point: object

    @property
    def margin(self):
        return self.requirement.margin(self.value)

    @property
    def met(self):
        return self.margin >= 0


def worst(requirement, values):
    """The (point, value) pair of least margin; an empty list is an error, not a pass."""
    values = list(values)
    if not values:
        raise ValueError(f"{requirement.name}: no grid point was evaluated")
    point, value = min(values, key=lambda pair: requirement.margin(pair[1]))
    return Worst(requirement, value, point)


def worst_table(rows, limit_text, value_text):
    """The report's list-table of each requirement's worst value and the point that gave it."""
    lines = [".. list-table:: Worst point of each requirement", "   :header-rows: 1", "",
             "   * - requirement", "     - limit", "     - worst value", "     - worst point"]
    for w in rows:
        lines += [f"   * - {w.requirement.name}", f"     - {limit_text(w)}", f"     - {value_text(w)}",
                  f"     - {w.point}"]
    return lines
