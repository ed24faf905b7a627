# CI budget

The plan (*gibsize — architecture*, section 7) counts CI in core-minutes, ≤ 100 in all, so that a
2-core machine also finishes within 60 minutes. Each figure below names the command and the commit that
made it.

## Simulation rate of the schematic oscillator

| what | figure | command | commit |
|---|---|---|---|
| schematic `vco` at tt 27 °C, VCTRL = 0.9 V, 200 µs of `tran 5n` | 21.1 s of analysis, 0.105 s per simulated µs | a deck of the tt header (gibsize.corners), cells/*.spice and `tran 5n 200u` with `rusage time`, `ngspice -b`, while `gibsize size` ran 7 ngspice processes on the same 8 cores | cells of 3b99b21 |

The plan assumed 0.3 s/µs until the first whole layout; the extracted rate is not measured yet (there is
no layout of the whole oscillator).

## Core-minutes of each bench in `signoff run`

From signoff's run folders, `python -m gibsize.budget build/signoff/vco` (each run is one ngspice
process with one thread; its wall time is counted as its core time, an upper bound on a loaded
machine). CI prints the same table after every sign-off.

| bench | runs | core-minutes | plan's budget (section 7) | CI run |
|---|---|---|---|---|
| tune (5 points) | 9 | 9.7 | ≤ 10 | `CI=true bash .ci/run` on a clean clone of 67e0c25 |
| supply (3 VCTRL × 3 supplies) | 9 | 20.3 | ≤ 18: over by 2.3 | same |
| startup (500 µs) | 9 | 4.5 | ≤ 7 | same |
| mismatch (3 points) | 30 | 18.4 | ≤ 22 | same |
| faults (model_half_c: `make check-model`, 3 tran runs) | 1 | 1.7 wall minutes (signoff's faults check, 101 s) | ≤ 12 | same |

Sum of the benches: 52.8 core-minutes. The supply bench is over its own line: its points run 4.5 periods
of a frequency below the slowest corner's (150 kHz/V × (VCTRL − 0.38 V)), which at VCTRL = 0.5 V is
250 µs where the slowest corner needs about 160 µs; the short form is the place to shorten it (plan,
section 7), not the rows or corners. Not done yet.

## The whole CI

| what | figure | command | commit |
|---|---|---|---|
| wall time of `.ci/run`, 8 cores | 577 s (install 2, setup 34, tests 20, views 1, lut 4, signoff 515) | `CI=true bash .ci/run` on a clean clone | 67e0c25 |
