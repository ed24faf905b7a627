# gm/ID tables

`make lut` (or `gibsize lut [--limits signoff/vco.limits.toml] [--out build/lut] [--runs build/runs/lut]
[--jobs N]`) sweeps sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at five widths once per corner of the locked
limits file and per temperature it names (tt, ss, ff × −40, 27, 85 °C: 90 runs, and 9 of the pnp). Each run is one ngspice
process with one thread, in its own folder build/runs/lut/DEVICE_CORNER_TEMP/; `--jobs` runs go at once
(default: the cores the process may use, so `taskset -c 0,1 make lut` runs two). Progress goes to stderr as
`lut: 7/18 runs`. The tables are build/lut/DEVICE_CORNER_TEMP.npz (build/ is never committed), with
build/lut/runs.csv recording each run's CPU and wall seconds.

## Corner headers

Each run includes the corner's model header, written by gibsize from the kit's parts and not by
`.lib ss`, whose section loads nominal R and C (the design review, finding R1; the architecture, §3
Conventions). In the order of the kit's `.lib PROCESS` section: its `.param` lines, the fet parameters
of the process, the res and cap parameters the corner names (nom, high, low), the continuous models,
corners/PROCESS.spice with its specialized cells, and the rescap pair res_R__cap_C (+ __lin), which pulls
in the sized resistors (sky130_fd_pr__res_xhigh_po_0p35 …). The same parameter files give the equation
model its R_sheet and C_area:

| corner | process | res, cap | R_sheet res_xhigh_po (Ω/□) | C_area cap_mim_m3_1 (fF/µm²) | MiM dW (µm) |
|---|---|---|---|---|---|
| tt | tt | nom, nom | 2000 | 2.00 | 0.150 |
| ss | ss | high, high | 2300 | 2.23 | 0.245 |
| ff | ff | low, low | 1700 | 1.77 | 0.055 |

Source: `gibsize.corners.rc_values` on signoff/vco.limits.toml. A 0p35 × 35 µm res_xhigh_po under the
ss header simulates 296.6 kΩ against the hand value 2300 Ω/□ · 34.94 µm / 0.2712 µm = 296.4 kΩ (test
`tests/test_corners.py`, which also shows that a nominal header at ss misses it by 13 %).

## Grid

| axis | values |
|---|---|
| W | 0.5, 1, 2, 4, 8 µm, one table each (`nfet_01v8` is W = 1 µm, `nfet_01v8_w2` W = 2 µm, …); every quantity is stored per µm of W. The kit's mosfets are binned in W: one pfet_01v8 at L = 8 µm and one weak-inversion bias (tt 27 °C) carries 122, 158 and 216 nA at W = 1, 2 and 3.5 µm, not 1 : 2 : 3.5, so a W = 1 µm table scaled by W put the bias core's vbn current 29 % high; the equation model interpolates between the two widths around a device's W, in log W |
| L | 0.15, 0.3, 0.5, 1, 2, 4, 8 µm |
| V_GS | 0 … 1.8 V in 25 mV steps (73 points) |
| V_DS | 0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.4, 1.8 V |
| V_SB | 0, 0.2, 0.4, 0.7, 1.0 V (to 1 V since commit 3b99b21, for the transmission gates' body effect in the equation model) |

For the pfet the voltages are magnitudes (V_SG, V_SD, V_BS). The deck holds one device per L on the same
four nodes, so one DC sweep of V_GS gives every L; V_DS and V_SB are stepped with `alter`, each of the 30
steps (50 since V_SB reaches 1 V) starting with `destroy all` (the design review, finding R6) and writing its own data file. A log
with Error, aborted or failed! fails the run, and a data file with the wrong columns, rows or V_GS axis
fails it too.

## The pnp's V_EB table

The same command sweeps the kit's sky130_fd_pr__pnp_05v5_W3p40L3p40 once per corner and temperature (9
more runs): base and collector at 0 V, the emitter swept 0.30 … 0.95 V in 1 mV steps; stored as
build/lut/pnp_05v5_CORNER_TEMP.npz (veb, ie). `gibsize.lut.veb_at(table, ie)` interpolates V_EB in
log I_E; tests/test_lut.py checks it at 100 nA against a direct operating point within 1 mV. The
equation model takes the bias core's V_EB from it.

## Quantities

Arrays of shape (L, V_SB, V_DS, V_GS), read from the BSIM4 instance inside the kit's subckt
(`@m.xm1.msky130_fd_pr__nfet_01v8[gm]`):

| key | quantity | unit |
|---|---|---|
| id_w | \|I_D\| / W | A/µm |
| gm_w, gds_w, gmb_w | gm, gds, gmbs per W | S/µm |
| cgg_w | cgg + cgso + cgdo + cgbo (intrinsic plus the model's constant overlap) | F/µm |
| cgs_w | −∂Q_G/∂V_S + cgso | F/µm |
| cgd_w | −∂Q_G/∂V_D + cgdo | F/µm |
| vth, vdsat | \|vth\|, \|vdsat\| | V |

Junction capacitances are not in the tables (the kit subckt's ad = as = 0). At one bias (nfet L = 0.15 µm,
V_GS = 0.8 V, V_DS = 0.9 V, tt) cgg_w is 1.201 fF/µm against 1.196 fF/µm from an AC analysis of the gate
current (one-off deck, not kept).

## Look-up

`gibsize.lut`: `open_table(device, corner, temp)`, `lookup(table, name, gm_id, l_um, vds, vsb)` for any
quantity or `"vgs"`, `vgs_for(...)`, and `at_vgs(table, name, vgs, l_um, vds, vsb)`. On each stored curve
around the asked (L, V_DS, V_SB) a cubic spline in V_GS (of log y for positive quantities) gives the V_GS
of the asked gm/ID, the lowest one above the gm/ID peak, and the quantity there; those values are then
interpolated linearly in (log L, V_SB, V_DS), in log y for positive quantities. No extrapolation: a query
outside the grid, or a gm/ID outside a curve's range, fails naming the file; so do a missing table and a
garbled one (missing key, wrong shape, NaN, unreadable).

Accuracy:
- On the grid's L, V_DS and V_SB: `tests/test_lut.py` asserts V_GS, I_D/W and gm within 1 % of a direct
  ngspice operating point (nfet L = 0.5 µm, V_GS = 0.613 V; pfet L = 1 µm, V_SG = 0.863 V, V_BS = 0.2 V).
- Between grid points it is coarser. A one-off comparison at tt, 27 °C (scripts not kept, not in the
  tests), nfet, V_GS = 0.6 … 1.4 V: between L points (L = 0.7 µm) I_D/W within 2.1 % and V_GS within
  6 mV; between V_DS points (0.7 V) within 1.2 %; between V_SB points (0.1 V) within 3.2 %. Near the
  gm/ID peak (weak inversion, gm/ID ≥ 24 /V, all three between points) it reaches 40 % in I_D/W,
  because gm/ID is flat there.
- The pfet's gm/ID has a plateau at 16 … 17 /V around V_SG ≈ 0.8 … 0.9 V (tt, 27 °C, V_SD = 0.6 V,
  L ≥ 0.3 µm; at L = 0.15 µm a dip to 14 /V near V_SG = 0.4 V), where V_GS for a gm/ID is
  ill-conditioned: the same one-off comparison (L = 0.7 µm, V_SD = 0.7 V, V_BS = 0.1 V, all between
  points) gave 25 % in I_D/W at gm/ID = 17.1 /V, and 1.4 … 3.8 % at the other V_SG from 0.6 to 1.6 V.
  Size the pfet away from the plateau, or use `at_vgs`.

## Table sweep time

Command: `.venv/bin/python -m gibsize.cli lut --jobs 3` (three runs at once) on the grid of commit
3b99b21 (V_SB to 1 V, with the pnp tables), 2026-12-25. Figures from build/lut/runs.csv: CPU seconds
(user + system) of each ngspice run, one core each.

| corner | nfet −40 °C | pfet −40 °C | pnp −40 °C | nfet 27 °C | pfet 27 °C | pnp 27 °C | nfet 85 °C | pfet 85 °C | pnp 85 °C | core-seconds per corner |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.56 | 0.56 | 0.19 | 0.63 | 0.57 | 0.17 | 0.84 | 0.84 | 0.17 | 4.53 |
| ss | 0.67 | 0.60 | 0.25 | 0.60 | 0.59 | 0.18 | 0.59 | 0.56 | 0.16 | 4.20 |
| ff | 0.55 | 0.55 | 0.16 | 0.57 | 0.56 | 0.18 | 0.55 | 0.55 | 0.17 | 3.84 |

All 27 runs: 12.6 core-seconds. With the five widths (commit after 8e39bea): 99 runs, 65.6 core-seconds (`gibsize lut --jobs 8`, lut_cpu_s). A run loads its models in about 0.2 s: the header includes the kit's files one by one, where a deck with
`.lib …/combined/sky130.lib.spice tt` took 3.6 s to run the same two-device `op` on this machine.
