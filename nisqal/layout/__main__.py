import argparse
import sys
from pathlib import Path

from nisqal.layout import magic, write_tcl


def _ota1():
    from nisqal.size import ota_telescopic
    return ota_telescopic.cell(ota_telescopic.provisional()), "nisqal.size.ota_telescopic (provisional sizes)"


CELLS = {"ota1": _ota1}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.layout")
    parser.add_argument("action", choices=("tcl", "gds"), help="tcl writes design/tcl/CELL.tcl, gds runs Magic on it")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    root = Path(args.root)
    tcl = root / "design" / "tcl" / f"{args.cell}.tcl"
    if args.action == "tcl":
        cell, source = CELLS[args.cell]()
        print(write_tcl(cell, tcl, source))
    else:
        print(magic.gds(tcl, root / "build" / "gds" / f"{args.cell}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
