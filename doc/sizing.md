# Sizing the oscillator

`make size` (`gibsize size designs/vco/spec.yaml --write`) sizes the oscillator in three stages
(gibsize/optimize.py's module notes): the equation model over the spec's 13 variables (300 trials),
three candidates at transistor level over the nine corner-temperatures in both resistor readings
(tune, supply, startup: 54 ngspice runs each), and 30 fixed-seed mismatch samples on the best. Its
report, reports/size-vco.md, gives the chosen sizes, the worst value, margin and place of every row,
and the runs and core-minutes of each stage; the cells it writes head themselves with the command and
commit.

## Engines on the same budget (stage 1 alone)

| engine | trials | best worst-case margin on the model | trials meeting every model row | command | commit |
|---|---|---|---|---|---|
| optuna (TPE, seed 1) | 300 | +5.71 % | 103 | `gibsize size designs/vco/spec.yaml --stage1-only --engine optuna` | 912c408 with the --stage1-only option of 9a1a7e4 |
| pymoo (NSGA-II, seed 1, population 40) | 320 (NSGA-II stops at the end of a generation) | +6.21 % | 92 | same, `--engine pymoo` | same |

The margins are the model's, over the rows it gives (frequency range, supply current, linearity, area)
in both resistor readings; they are not transistor-level figures.

## The committed run

reports/size-vco.md and cells/*.spice come from `gibsize size designs/vco/spec.yaml --write --jobs 7`
at commit ba1f4fa, run from a clean worktree of that commit (wall 70 minutes; stage 2 took 270 ngspice
runs and 362.5 core-minutes, stage 3 30 runs and 24.9 core-minutes). Stage 2 now judges every row at
the nine corner-temperatures and at the two crossings (ss with low R and C, ff with high R and C) at
−40, 27 and 85 °C, in both resistor readings: 90 runs a candidate.

The verdict is "not all met". The chosen candidate, cand1, misses two rows:

- f_at_vctrl_max reads 135.3 kHz at ss −40 °C in the silicon reading (limit 140 kHz), and the crossing
  ff_highrc gives 135.6 kHz at −40 °C. signoff, which simulates the kit reading only, finds 158.9 kHz at
  worst (ss 27 °C, CI run of a300fb6).
- supply_shift reads 34.1 % at ff −40 °C (kit reading). The supply bench's three segments at VCTRL =
  0.5 V give 46.17, 45.89 and 61.92 kHz, where the silicon reading of the same cells gives 40.05,
  39.75 and 40.35 kHz. A probe found one runt edge of q at an upper decision in that segment, which
  the same deck does not show at a 1 ns step or under signoff's ngspice settings (`ngbehavior=hsa`,
  which gibsize's runs did not set until the commit after this run): *Review table*, findings S1 and
  S2. signoff's own runs miss
  supply_shift at two other cold points.

cand0, the model's best point, failed runs at several corners, and cand2 missed f_at_vctrl_max,
supply_shift and startup. The model's frequency at 1.3 V was 5 % high (calibration ×0.949), about as in
the run before.

A run at commit d07b524, before the hold of the comparator was made a pulse, chose a candidate that
missed only f_at_vctrl_max (136.8 kHz at ss −40 °C, silicon reading) but lost 8.6 … 10.2 % of the
period in the transitions at VCTRL = 1.3 V (*Review table*, finding T12). Its cells were not committed.

## Not done

- The benchmark of issue 4, item 7 — transistor-level runs needed to reach the final margin with the
  model stage against optuna driving ngspice directly, same seed and counts — was not run: one
  transistor-level candidate costs 54 runs and about 28 core-minutes, and a fair comparison needs
  several full sizing runs. Only the engines' stage 1 is compared above.
- Sizes are not snapped to the kit's grid (the layouts of vco_ota and vco_cmp drawn from the sized
  cells passed signoff's drc and lvs as they are).
