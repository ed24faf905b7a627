# CI budget

The plan (*gibsize — architecture*, section 7) counts CI in core-minutes, ≤ 100 in all, so that a
2-core machine also finishes within 60 minutes. Each figure below names the command and the commit that
made it.

## Simulation rate of the schematic oscillator

| what | figure | command | commit |
|---|---|---|---|
| schematic `vco` at tt 27 °C, VCTRL = 0.9 V, 200 µs of `tran 5n` | 21.1 s of analysis, 0.105 s per simulated µs | a deck of the tt header (gibsize.corners), cells/*.spice and `tran 5n 200u` with `rusage time`, `ngspice -b`, while `gibsize size` ran 7 ngspice processes on the same 8 cores | cells of 3b99b21 |

The plan assumed 0.3 s/µs until the first whole layout.

## Simulation rate on the extracted cells

We took signoff's extracted netlists of the four drawn cells (`signoff extract signoff/vco.toml vco_ota
vco_cmp vco_bias vco_vi`, 1.7 s, C only) and put them in place of their schematics under the schematic
top cell `vco`, which still holds C_T and the output buffer with no wiring of its own. Both decks are
the tune bench's deck as `signoff sim signoff/vco.toml tune --corner tt --at temp=27 --schematic -j 1`
writes it, with its analysis replaced by `tran 5n 200u` at VCTRL = 0.9 V and `rusage everything`; each
ran as `ngspice -b` with one thread on one pinned core, back to back, twice.

| deck | analysis time, first pair | analysis time, second pair | f at 0.9 V (100 … 200 µs) |
|---|---|---|---|
| schematic cells | 28.8 s | 28.1 s | 129.69 kHz |
| extracted cells | 49.7 s | 45.0 s | 130.61 kHz |
| ratio | 1.73 | 1.60 | +0.71 % |

The cells are those of commit 637e295 (bent resistors, M_TAIL in vco_vi). The extracted cells hold 141
devices against 76 device lines of the schematics (20 of them shorted dummies, the rest fingers of
devices given as m or split for common centroid) and 352 wiring capacitors (1 453 fF, 333 fF of it
between vdd and vss). The resistors stay 12 devices plus four shorted dummies, each at its schematic
length. The iteration count is the same in both decks (111 948 and 110 624); each step costs more
because the circuit grows from 397 to 664 equations. At 1.67 × the benches' 147.9 core-minutes of the
CI run of 60a7481 would become about 250 on extracted cells, which is the figure that the shorter
segments of a later issue must bring down.

We repeated the measurement on the compact cells of commit 3570596 (the four drawn cells 13 741 µm²,
vco_cmp 1 174.5 µm²). The extracted cells are the ones that `gibsize.extract.bench_cells` writes for
the benches, so the spec's route allowance of 50 fF is in the extracted deck (45 fF in the top cell on
vcap, q, fout, tail and iref, 5 fF on vsw in vco_cmp) and not in the schematic one. Both decks were
written by the same `signoff sim` command as above, in a worktree at 3570596 and in a copy of it with the
extracted cells in cells/. They ran as `taskset -c 5 ngspice -b` in the order schematic, extracted,
schematic, extracted, with no other simulation on the machine.

| deck | analysis time, first pair | analysis time, second pair | f at 0.9 V (100 … 200 µs) |
|---|---|---|---|
| schematic cells | 26.6 s | 29.5 s | 129.82 kHz |
| extracted cells | 43.5 s | 49.0 s | 126.88 kHz |
| ratio | 1.64 | 1.66 | −2.26 % |

The extracted cells hold 142 devices against the 76 device lines of the schematics. Of these, 20 are
shorted dummies (10 pfet, 6 res_xhigh_po, 2 nfet, 2 nfet_lvt) and the other 122 are exactly the
schematic devices with every m expanded. The 12 resistors keep their schematic lengths. The wiring is
287 capacitors of 878 fF in all, 281 fF of it between vdd and vss, against 352 capacitors and 1 453 fF
at 637e295. The circuit has 663 equations against 397, and the extracted deck takes fewer iterations
(108 534 against 112 432), so each step again costs more. Most of that is device loading (30.4 s
against 19.0 s in the first pair), which is why the compact layout's smaller wiring barely moves the
ratio. The extracted oscillator now runs 2.3 % slow at 0.9 V, where at 637e295 it ran 0.7 % fast.

Over both pairs the ratio is 1.65 (92.6 s against 56.1 s). At that rate the benches' 165.2
core-minutes of the CI run of fdce5e4, taken on the schematic, would become about 273 on extracted
cells, 2.7 times the plan's budget of 100 for the whole CI.

## Core-minutes of each bench in `signoff run`

From signoff's run folders, `python -m gibsize.budget build/signoff/vco` (each run is one ngspice
process with one thread; its wall time is counted as its core time, an upper bound on a loaded
machine). CI prints the same table after every sign-off.

| bench | core-minutes, 67e0c25 (hand-sized cells, .ic short form, 9 runs a bench) | core-minutes, 99d0e9c (sized cells, supply-ramp start, 9 runs) | core-minutes, e595bd0 (five corners with the crossings, 15 runs a bench) | plan's budget (section 7) |
|---|---|---|---|---|
| tune (5 points) | 9.7 | 10.5 | 21.5 | ≤ 10: over by 11.5 at e595bd0 |
| supply (3 VCTRL × 3 supplies) | 20.3 | 19.4 | 38.3 | ≤ 18: over by 20.3 |
| startup (500 µs) | 4.5 | 3.8 | 7.9 | ≤ 7: over by 0.9 |
| mismatch (3 points, 30 samples at tt) | 18.4 | 26.8 | 31.0 | ≤ 22: over by 9.0 |
| transition (150 µs at a 1 ns step) | — | — | 18.4 | not in the plan |
| faults (model_half_c: `make check-model`, 3 tran runs) | 101 s wall of signoff's faults check | 148 s wall | 167 s wall | ≤ 12 |

Each column: `python -m gibsize.budget build/signoff/vco` after `CI=true bash .ci/run` on a clean clone
of the commit named. Sum of the benches: 52.8, 60.6 and 117.0 core-minutes. At e595bd0 the sum is
over the whole budget of 100, by 17 core-minutes. The two crossings of corners (ss with low R and C,
ff with high R and C) add two corners to every row that names none, so the tune, supply and startup
benches run 15 times instead of 9, and the transition bench is new. A 2-core machine would need about
59 minutes for the benches alone, against the plan's 60 minutes for the whole CI.

Since 99d0e9c each bench runs as one transient that starts from a supply ramp (150 µs allowed for
start-up) and moves VCTRL (and the supply) in segments; its segments last 4.5 periods of a frequency
below the slowest corner's, 150 kHz/V × (VCTRL − 0.38 V), plus 20 µs, which at VCTRL = 0.5 V is 270 µs
where the slowest corner needs about 130 µs. That estimate is the place to shorten the tune, supply
and mismatch benches (plan, section 7), not the rows, corners or samples. Not done yet.

Since cabd928 the oscillator benches integrate with gear, `trtol=1` and `reltol=1e-4` (*Review
table*, finding S5). In the CI run of 60a7481 the benches took 147.9 core-minutes against 110.6 at
b672ee1, on other cells, so the share of the options in the rise is not separated.

## The whole CI

| what | figure | command | commit |
|---|---|---|---|
| wall time of `.ci/run`, 8 cores | 577 s (install 2, setup 34, tests 20, views 1, lut 4, signoff 515) | `CI=true bash .ci/run` on a clean clone | 67e0c25 |
| wall time of `.ci/run`, 8 cores | 741 s (install 2, setup 26, tests 88, views 1, lut 9, signoff 615) | same | 99d0e9c |
| wall time of `.ci/run`, 8 cores | 1201 s (install 9, setup 33, tests 84, views 1, lut 11, signoff about 1060) | same, while up to four other ngspice processes ran on the machine | e595bd0 |
| wall time of `.ci/run`, 8 cores | 1234 s (benches 124.7 core-minutes) | same, while up to six other ngspice processes ran on the machine | a300fb6 |
| wall time of `.ci/run`, 8 cores | 1133 s (install 2, setup 26, tests 74, views 2, lut 10, signoff 1018; benches 110.6 core-minutes: tune 20.2, supply 37.4, startup 6.5, mismatch 30.0, transition 16.6) | same, with nothing else running | b672ee1 |
| wall time of `.ci/run`, 8 cores | 1569 s (install 3, setup 36, tests 156, views 2, lut 30, signoff 1342; benches 147.9 core-minutes: tune 33.5, supply 49.4, startup 8.0, mismatch 35.6, transition 21.4) | same, with two one-thread check-model runs on the machine for its first 8 minutes | 60a7481 |
| wall time of `.ci/run`, 8 cores | 1529 s (install 3, setup 32, tests 124, views 2, lut 18, signoff 1350, of which faults 241; benches 144.6 core-minutes: tune 25.2, supply 49.4, startup 8.6, mismatch 39.5, transition 21.9) | same, with nothing else running | dc11dcd |
| wall time of `.ci/run`, 8 cores | 1767 s (install 9, setup 40, tests 155, views 3, lut 23, signoff 1535, of which faults 265; benches 165.2 core-minutes: tune 28.3, supply 56.1, startup 10.1, mismatch 43.4, transition 27.3) | `CI=true HOME= bash .ci/run`, while Magic and signoff runs of the layout work used one or two cores | fdce5e4 |
| wall time of `.ci/run`, 8 cores | 1485 s (install 3, setup 28, tests 144, views 3, lut 22, signoff 1284, of which faults 216; benches 140.1 core-minutes: tune 24.7, supply 46.3, startup 9.1, mismatch 36.1, transition 23.9) | `CI=true HOME= bash .ci/run` on a clean clone, with nothing else running after the first 4 minutes | 96a4a25 |
