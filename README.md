# gibsize

gibsize is a Python sizing tool for analog blocks on SKY130. It reads a block's specification, sizes
the block's devices with gm/ID lookup tables, an equation model and an optimiser (optuna or pymoo),
proves the sizes with batch ngspice 45 over corners and mismatch, writes the block's layout as Magic
Tcl, and hands the block to the sign-off command `signoff`.

It is proved on one real block, a voltage-controlled relaxation oscillator (`vco`, ports
`vdd vss vctrl fout`) that turns a biopotential amplifier's output into a frequency for a counter in
logic, and is then to be reused, with no change to the tool, on a second block: a capacitively coupled
biopotential amplifier at schematic level.

## Commands

| what | command |
|---|---|
| the main job: size the oscillator from its spec (`designs/vco/spec.yaml`), writing `cells/` and `reports/size-vco.md` | `make setup size` |
| the tests | `make setup test` |

Other targets: `make lut` (the gm/ID and pnp tables in `build/lut`), `make check-model` (the equation
model against transistor-level `.tran` at tt, ss and ff), `make views` (every layout from source),
`make signoff` (views, then `signoff run signoff/vco.toml`, which CI runs too).

`make setup` makes a venv in `.venv` and installs gibsize with its test extra. `make size` draws
and extracts every candidate of its second stage, so it needs `magic`, `signoff` and `PDK_ROOT` too. `make views` builds
each cell's GDS (`build/gds/CELL.gds`) from Python-written Magic Tcl and the floor plans of
`designs/vco/layout.py`; it needs `PDK_ROOT` (sky130A) and `magic` on PATH and stops naming whichever
is missing. After a change to the netlist template, `gibsize render designs/vco/spec.yaml
reports/size-vco.md` writes `cells/` again from the sizes of the last sizing report.

`signoff` is a tool the project needs on PATH; it is not part of this repository. Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything failing is listed in
`signoff/pending`, the one list of what is not met or not built yet.

## Repository

| folder | holds |
|---|---|
| `cells/` | the SPICE netlist of each cell (`vco_ota`, `vco_cmp`, ...), kit devices only |
| `benches/` | ngspice decks shared by gibsize and signoff, their post scripts in Python, and `op_tables.py`, which writes the operating-point tables of `doc/vco.md` |
| `signoff/` | `vco.toml` (the project's), `vco.limits.toml` (locked specification), `pending` |
| `gibsize/` | the tool: spec reader, corner headers, gm/ID tables, batch ngspice runs, worst case, optimiser, layout writer (`layout/`) |
| `designs/vco/` | the oscillator's sizing spec, netlist template, equation model and floor plans (`layout.py`) |
| `reports/` | the sizing report, written by `make size` |
| `tests/` | pytest; `tests/cases` holds inputs the project writes |
| `doc/` | short notes; `design_review.rst` names what covers each review finding |
