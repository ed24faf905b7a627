"""Layout: Python that writes Magic Tcl for a cell, from the cell's .subckt and its design's floor plan.

    python -m gibsize.layout --design NAME CELL OUT.tcl [NETLIST]

The plans are designs/NAME/layout.py; NETLIST defaults to cells/CELL.spice of the repository.
Magic, run in OUT.tcl's folder with the kit's magicrc, draws the cell with the kit's device
generators and writes ../gds/CELL.gds and ../mag/CELL.mag."""
