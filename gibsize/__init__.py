"""gibsize: a sizing tool for analog blocks on SKY130.

It sizes a block's devices from gm/ID tables, an equation model and an
optimiser, proves the sizes in batch ngspice over corners and mismatch,
writes the layout as Magic Tcl and hands the block to `signoff`.
"""

__version__ = "0.1.0"
