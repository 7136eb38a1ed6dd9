import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from nisqal import spice
from nisqal.size import dac, ota_telescopic

# the project's limit for the coupling check
LIMIT = 2e-15
LISTED = 3
NETLISTS = Path("build") / "extracted" / "own"
NETS = {
    "dac1": dac.coupling_nets,
    "ota1": ota_telescopic.coupling_nets,
}


class CheckError(Exception):
    pass


@dataclass
class Victim:
    net: str
    present: bool
    coupling: dict = field(default_factory=dict)

    @property
    def total(self):
        return sum(self.coupling.values())

    @property
    def passed(self):
        return self.present and self.total <= LIMIT

    def largest(self, count=LISTED):
        return sorted(self.coupling.items(), key=lambda item: (-item[1], item[0]))[:count]

    def describe(self):
        if not self.present:
            return f"{self.net} not in the netlist"
        if not self.coupling:
            return f"{self.net} 0 fF, no aggressor reaches it"
        listed = ", ".join(f"{net} {_ff(value)} fF" for net, value in self.largest())
        return f"{self.net} {_ff(self.total)} fF from {listed}"

    def failure(self):
        if not self.present:
            return f"victim {self.net} not in the netlist"
        return f"victim {self.net} {_ff(self.total)} fF > {_ff(LIMIT, '.3g')} fF"


@dataclass
class Result:
    cell: str
    aggressors: int
    victims: list
    missing: list = field(default_factory=list)

    @property
    def passed(self):
        return all(victim.passed for victim in self.victims) and not self.missing

    @property
    def sums(self):
        return {victim.net: victim.total for victim in self.victims if victim.present}

    @property
    def read(self):
        return sum(victim.present for victim in self.victims)

    def lines(self):
        if self.aggressors:
            lines = [f"{self.cell} {victim.describe()}" for victim in self.victims]
        else:
            lines = [f"{self.cell} {victim.describe()}" for victim in self.victims if not victim.present]
            lines.append(f"{self.cell} has no aggressor, {self.read} victims read")
        # A line that switches but is absent, renamed by the extraction for one, would read as 0 fF.
        failures = [f"aggressor {net} not in the netlist" for net in self.missing]
        failures += [victim.failure() for victim in self.victims if not victim.passed]
        if failures:
            lines.append(f"coupling: {self.cell} FAIL ({', '.join(failures)})")
        else:
            lines.append(f"coupling: {self.cell} pass")
        return lines


def _ff(value, form=".2f"):
    return format(value * 1e15, form)


def nets(cell):
    if cell not in NETS:
        known = ", ".join(sorted(NETS))
        raise CheckError(f"no aggressor and victim nets are known for cell {cell} (known: {known})")
    aggressors, victims = NETS[cell]()
    return {net.lower() for net in aggressors}, {net.lower() for net in victims}


def read(path, cell):
    """The nets of the cell's subcircuit and its C elements as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        lines = spice.logical_lines(path.read_text(errors="replace"))
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None

    # the cell's subcircuit
    start = end = None
    for k, line in enumerate(lines):
        words = line.lower().split()
        if start is None and words[:2] == [".subckt", cell.lower()]:
            start = k
        elif start is not None and words[0] == ".ends":
            end = k
            break
    if start is None:
        raise CheckError(f"{path}: no .subckt {cell}")
    if end is None:
        raise CheckError(f"{path}: .subckt {cell} has no .ends, so the netlist is truncated")

    found = {word for word in lines[start].lower().split()[2:] if "=" not in word}
    capacitors = []
    for line in lines[start + 1:end]:
        words = line.lower().split()
        kind = words[0][0]
        if kind == ".":
            continue
        if kind == "c":
            if len(words) != 4:
                raise CheckError(f"{path}: can't read {line!r}")
            try:
                value = spice.number(words[3])
            except ValueError as error:
                raise CheckError(f"{path}: {error} in {line!r}") from None
            if value < 0:
                raise CheckError(f"{path}: negative capacitance in {line!r}")
            capacitors.append((words[1], words[2], value))
            found.update(words[1:3])
        elif kind == "x":
            pins = [word for word in words[1:] if "=" not in word]
            if len(pins) < 2:
                raise CheckError(f"{path}: can't read {line!r}")
            found.update(pins[:-1])
        elif kind == "r" and len(words) >= 4:
            found.update(words[1:3])
        elif kind == "m" and len(words) >= 6:
            found.update(words[1:5])
        else:
            raise CheckError(f"{path}: unexpected line {line!r}")
    if not found:
        raise CheckError(f"{path}: .subckt {cell} has no net")
    return found, capacitors


def check(netlist_path, cell, aggressors=None, victims=None):
    """Coupling from the aggressors into each victim of a flat extracted netlist; the sets default
    to the cell's sizer's."""
    if aggressors is None or victims is None:
        default_aggressors, default_victims = nets(cell)
        aggressors = default_aggressors if aggressors is None else aggressors
        victims = default_victims if victims is None else victims
    aggressors = {net.lower() for net in aggressors}
    victims = {net.lower() for net in victims}
    if not victims:
        raise CheckError(f"cell {cell} names no victim net")
    both = aggressors & victims
    if both:
        raise CheckError(f"cell {cell} names {', '.join(sorted(both))} both aggressor and victim")

    found, capacitors = read(netlist_path, cell)
    result = Result(cell, len(aggressors), [Victim(net, net in found) for net in sorted(victims)],
                    sorted(aggressors - found))
    by_net = {victim.net: victim for victim in result.victims}

    # either node may be the victim
    for a, b, value in capacitors:
        for victim, other in ((a, b), (b, a)):
            if victim in by_net and other in aggressors:
                coupling = by_net[victim].coupling
                coupling[other] = coupling.get(other, 0.0) + value
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.checks.coupling",
                                     description="capacitance from the lines that switch into each output "
                                                 f"and bias net, at most {_ff(LIMIT, '.3g')} fF a net")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--netlists", type=Path, default=NETLISTS,
                        help="folder of the flat extracted netlists, CELL.spice each")
    args = parser.parse_args(argv)

    failed = unchecked = False
    for cell in args.cells:
        try:
            result = check(args.netlists / f"{cell}.spice", cell)
        except CheckError as error:
            print(f"coupling: {cell} FAIL, not checked: {error}")
            unchecked = True
            continue
        print("\n".join(result.lines()))
        failed |= not result.passed
    return 2 if unchecked else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
