"""python -m gibsize.layout --design NAME CELL OUT.tcl [NETLIST]: write the Magic Tcl of CELL."""

import argparse
import sys
from pathlib import Path

from .cells import load_plans, tcl
from gibsize.netlist import NetlistError

REPO = Path(__file__).resolve().parents[2]


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m gibsize.layout")
    parser.add_argument("--design", required=True, help="the design's name: its plans are designs/NAME/layout.py")
    parser.add_argument("cell")
    parser.add_argument("out", type=Path, help="the Magic Tcl to write (Magic runs it from its folder)")
    parser.add_argument("netlist", type=Path, nargs="?", help="the cell's SPICE file (default cells/CELL.spice)")
    args = parser.parse_args(argv)
    netlist = args.netlist or REPO / "cells" / f"{args.cell}.spice"
    if not netlist.is_file():
        print(f"gibsize.layout: {netlist} not found", file=sys.stderr)
        return 1
    try:
        plans = load_plans(REPO / "designs" / args.design / "layout.py")
        text = tcl(args.cell, netlist, plans)
    except (NetlistError, ValueError) as err:
        print(f"gibsize.layout: {err}", file=sys.stderr)
        return 1

    # Magic runs in OUT's folder and writes ../gds and ../mag from there
    out = args.out
    for folder in (out.parent, out.parent.parent / "gds", out.parent.parent / "mag"):
        folder.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
