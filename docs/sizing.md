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

## What the transistor level changed

The model ranks stage 1; stage 2 corrects it. In the sizing run of commit 912c408 the best model point
(+5.7 % on the model) missed f_at_vctrl_max in the silicon reading at transistor level (ss −40 °C), and
the median .tran/model ratio of its frequencies was ×0.963 at 0.5 V and ×0.918 at 1.3 V; the second
candidate, placed by the model calibrated with that ratio, met every tune, startup and area row in
both readings (reports of that run: kept outside the repository, summarised in the section of the
sizing report that lists the candidates).

## Not done

- The benchmark of issue 4, item 7 — transistor-level runs needed to reach the final margin with the
  model stage against optuna driving ngspice directly, same seed and counts — was not run: one
  transistor-level candidate costs 54 runs and about 28 core-minutes, and a fair comparison needs
  several full sizing runs. Only the engines' stage 1 is compared above.
- Sizes are not snapped to the kit's grid (the layouts of vco_ota and vco_cmp drawn from the sized
  cells passed signoff's drc and lvs as they are).
