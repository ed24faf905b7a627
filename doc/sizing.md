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

reports/size-vco.md and cells/*.spice come from `gibsize size designs/vco/spec.yaml --jobs 8 --write` at
commit 9a1a7e4; its report says "9a1a7e4+changes" because the benches were being edited while it ran,
but every ngspice run of it had been written before those edits, with the benches of 9a1a7e4. It chose
candidate cand1: every tune, supply, startup and area row met in both resistor readings at transistor
level (worst margin +2.5 %, f_at_vctrl_max at ss −40 °C in the silicon reading). Its verdict is still
"not all met", because one of the 30 mismatch samples (seed 24) failed to run: the bench's operating
point converged to a state drawing 1.9 mA, from which the oscillator never started, while the same
sample started from a supply ramp runs at 34.3 kHz. The benches were then changed to start from a
supply ramp (commit 99d0e9c); the sign-off of those cells with those benches is in CI (doc/vco.md).

The model ranks stage 1; stage 2 corrects it. In that run the best model point (+5.7 % on the model)
missed f_at_vctrl_min and f_at_vctrl_max by failed runs of the same kind (its tune bench at ff 85 °C:
tests/test_op_spurious.py keeps the case), and the median .tran/model ratio of its frequencies was
×0.963 at 0.5 V and ×0.918 at 1.3 V; the second candidate, placed by the model calibrated with that
ratio, is cand1.

## Not done

- The benchmark of issue 4, item 7 — transistor-level runs needed to reach the final margin with the
  model stage against optuna driving ngspice directly, same seed and counts — was not run: one
  transistor-level candidate costs 54 runs and about 28 core-minutes, and a fair comparison needs
  several full sizing runs. Only the engines' stage 1 is compared above.
- Sizes are not snapped to the kit's grid (the layouts of vco_ota and vco_cmp drawn from the sized
  cells passed signoff's drc and lvs as they are).
