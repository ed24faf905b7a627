"""python -m gibsize.layout CELL OUT.tcl [NETLIST]: write the Magic Tcl of CELL."""

import sys
from pathlib import Path

from .cells import tcl
from gibsize.netlist import NetlistError

REPO = Path(__file__).resolve().parents[2]


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python -m gibsize.layout CELL OUT.tcl [NETLIST]", file=sys.stderr)
        return 2
    cell, out = argv[0], Path(argv[1])
    netlist = Path(argv[2]) if len(argv) == 3 else REPO / "cells" / f"{cell}.spice"
    if not netlist.is_file():
        print(f"gibsize.layout: {netlist} not found", file=sys.stderr)
        return 1
    try:
        text = tcl(cell, netlist)
    except (NetlistError, ValueError) as err:
        print(f"gibsize.layout: {err}", file=sys.stderr)
        return 1
    # Magic runs in OUT's folder and writes ../gds and ../mag from there
    for folder in (out.parent, out.parent.parent / "gds", out.parent.parent / "mag"):
        folder.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
