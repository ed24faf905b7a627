# Sizing the oscillator

`make size` (`gibsize size designs/vco/spec.yaml --write`) sizes the oscillator in three stages
(gibsize/optimize.py's module notes): the equation model over the spec's 13 variables (300 trials),
three candidates at transistor level over the corner-temperatures in both resistor readings
(tune, supply, startup, transition: 120 ngspice runs each), and 30 fixed-seed mismatch samples on the best. Its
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

reports/size-vco.md and cells/*.spice come from `gibsize size designs/vco/spec.yaml --write --jobs 8`
at commit b811073, run from a clean worktree of that commit (wall 61 minutes; stage 2 took 360
ngspice runs and 404.6 core-minutes, stage 3 30 runs and 24.2 core-minutes). Stage 2 judges every row
at the nine corner-temperatures and at the two crossings (ss with low R and C, ff with high R and C)
at −40, 27 and 85 °C, in both resistor readings, with the tune, supply, startup and transition
benches: 120 runs a candidate. The transition bench joined stage 2 at c7a832c, so own_transition_loss
is judged by the sizer as well as by signoff.

The verdict is "not all met", for two reasons.

- Runs that left the rails. On the chosen candidate, cand0, four tune runs (tt −40 °C, ss −40 °C and
  ss 27 °C in the kit reading, ff 27 °C in the silicon reading), one supply run (ss_lowrc −40 °C,
  silicon reading) and mismatch sample 19 ended with nodes at tens to hundreds of volts, and the
  benches' guard failed them, so every row of those benches counts as not measured. cand1 had five
  such runs and cand2 one (*Review table*, finding S5). No candidate was free of them, so all three have a binding
  margin of −inf and the sort keeps the first.
- f at VCTRL = 1.3 V in the silicon reading. cand0 reads 130.3 kHz at ss −40 °C (limit 140 kHz),
  cand1 134.8 kHz and cand2 137.4 kHz, as in the run before. signoff simulates the kit reading only.

After this run the benches gained a tighter truncation-error limit (`trtol=1`, commit b3e6411), with
which three of cand0's failed tune runs, tried again alone, stay physical. The report keeps the
figures of the run as it was made. Where its runs stayed physical, cand0 meets the other rows: transition loss at most 4.75 % (ss_lowrc
85 °C), supply shift at most 1.39 % in the kit reading, start-up within 147.7 µs.

The run of ba1f4fa before it chose a candidate whose supply shift read 34.1 % at ff −40 °C, and a
first run at c7a832c, stopped in stage 2, found an extra edge of q at ff_highrc −40 °C (98.7 %) on
its first candidate (*Review table*, finding S1). A run at 5654e9a, stopped in stage 2 as well, gave
the first run that left the rails without an error (finding S5).

## Not done

- The benchmark of issue 4, item 7 — transistor-level runs needed to reach the final margin with the
  model stage against optuna driving ngspice directly, same seed and counts — was not run: one
  transistor-level candidate costs 120 runs and about 135 core-minutes, and a fair comparison needs
  several full sizing runs. Only the engines' stage 1 is compared above.
- Sizes are not snapped to the kit's grid (the layouts of vco_ota and vco_cmp drawn from the sized
  cells passed signoff's drc and lvs as they are).
