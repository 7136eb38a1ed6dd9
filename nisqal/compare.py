import argparse
import sys
from pathlib import Path

from nisqal import spice
from nisqal.modes import kit_path

NGSPICE_TIMEOUT = 1800

# largest difference allowed between the two netlists, absolute or relative
TOLERANCES = {
    "gain_db": ("abs", 0.1),
    "ugf_mhz": ("rel", 0.01),
    "pm_deg": ("abs", 0.5),
    "gain_nbr_db": ("abs", 0.1),
    "ugf_nbr_mhz": ("rel", 0.01),
    "pm_nbr_deg": ("abs", 0.5),
    "cm_error_mv": ("abs", 1.0),
}


class CompareError(Exception):
    pass


def corner_deck(deck, netlist, corner="tt", temp=27.0, vdd=1.8):
    """A signoff bench deck made runnable alone: the kit library, supply, temperature and the cell netlist."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise CompareError(f"{deck} is empty")
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    setup = [f".lib {library} {corner}", f".param vdd={vdd:g}", f".temp {temp:g}", f".include {Path(netlist).resolve()}"]
    return "\n".join([lines[0], *setup, *lines[1:]]) + "\n"


def run(text, run_dir, timeout=NGSPICE_TIMEOUT):
    try:
        return spice.run(text, run_dir, timeout)
    except spice.SpiceError as error:
        raise CompareError(str(error)) from None


def figures(text, names, source="log"):
    try:
        return spice.printed_values(text, names)
    except spice.SpiceError as error:
        raise CompareError(f"{source}: {error}") from None


def difference(name, first, second):
    kind, limit = TOLERANCES[name]
    if kind == "abs":
        return abs(first - second), limit
    # against the smaller of the two, so that the order of the netlists does not matter
    smaller = min(abs(first), abs(second))
    if smaller == 0:
        raise CompareError(f"{name} is zero, so a relative difference has no meaning")
    return abs(first - second) / smaller, limit


def compare(first, second):
    rows = []
    for name in TOLERANCES:
        gap, limit = difference(name, first[name], second[name])
        rows.append((name, first[name], second[name], gap, limit, gap <= limit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.compare",
                                     description="one bench on two netlists of a cell, figure by figure")
    parser.add_argument("netlists", nargs=2)
    parser.add_argument("--deck", default="benches/ota1.sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/compare")
    args = parser.parse_args(argv)
    results = []
    try:
        for k, netlist in enumerate(args.netlists):
            if not Path(netlist).is_file():
                raise CompareError(f"{netlist} does not exist")
            log = run(corner_deck(args.deck, netlist, args.corner), Path(args.out) / f"netlist{k}")
            results.append(figures(log, TOLERANCES, netlist))
        rows = compare(*results)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<14}{args.netlists[0]:>34}{args.netlists[1]:>34}  difference  limit")
    for name, first, second, gap, limit, met in rows:
        form = ".2%" if TOLERANCES[name][0] == "rel" else ".3f"
        print(f"{name:<14}{first:>34.4f}{second:>34.4f}  {gap:>10{form}}  {limit:{form}}"
              f"{'' if met else '  outside'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
