import argparse
import sys
from pathlib import Path

from nisqal.layout import magic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.layout")
    parser.add_argument("action", choices=("gds",), help="gds runs Magic on TCL/CELL.tcl")
    parser.add_argument("cell")
    parser.add_argument("--tcl", default="build/design/tcl", help="folder of the layout scripts")
    parser.add_argument("--out", default="build/gds", help="folder of the GDS")
    args = parser.parse_args(argv)
    print(magic.gds(Path(args.tcl) / f"{args.cell}.tcl", Path(args.out) / f"{args.cell}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
