# Review table

One row per finding of the design review of the plan (*Design review of the plan*, its table R1 … R12),
naming the test, bench or run that covers it and whether that has been run. "Not yet" means nothing in
the repository covers the finding so far; the third column then names what the plan says will cover it.
A bench that exists but has not been run is not counted as covering its finding.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | ss and ff corners would load nominal R and C | gibsize's corner header; test: res_xhigh_po at ss is +15 % against the hand value, a nominal header fails | not yet: no corner header nor test written |
| R2 | the worst-case aggregator could not judge the locked table (area, stretch rows, σ/mean) | worst-case aggregator tests: a failing stretch row still passes, 30 samples of known σ/mean in both orders, a binding row with no figure fails | not yet: aggregator not written |
| R3 | no transistor input follows VCTRL over 0.5 … 1.3 V at 1.62 V, ss, −40 °C | the V-to-I bench: vco_vi at VCTRL 0.5 and 1.3 V, ss −40 °C 1.62 V and ff 85 °C 1.98 V | not yet: bench not written (another worker) |
| R4 | a 1 mV move of V_os is 1 % of f(0.5 V) | bias-core bench sweeping VDD, echoing vos_line_mv | not yet: bench not written |
| R5 | the comparator-delay correction was half the true value (4·t_d per period) | period-equation note with an ideal-delay ngspice case | not yet: note not written |
| R6 | a failed tran inside a one-process sweep reprints the previous figure | tests/test_ngspice.py, test_two_point_deck_with_failed_second_tran_fails on tests/cases/two_point_fail.sp: the second tran is invalid, ngspice 45 exits 0 and echoes the first point's number again; `gibsize.ngspice.run_deck` fails the run on the log's 'Error' / 'aborted' | covered for gibsize's own runs: passed in `make test` (50 passed, ngspice 45 on this machine, before the first commit). The tune, supply and mismatch decks start each point with `destroy all` (read in the decks, not run here) |
| R7 | duty depended on matching but was never checked under mismatch | the mismatch bench's duty rows (duty_mc_min, duty_mc_max: every one of 30 samples at tt) in `signoff run`; stage 3 of sizing on the same seeds | not yet: the mismatch bench deck is in benches/ but has not been run; sizing stage 3 not written |
| R8 | no bench powered the block up | the startup bench (10 µs ramp, no initial condition, ≤ 200 µs) in `signoff run`; a recorded slow-ramp (1 ms) run | not yet: the startup bench deck is in benches/ but has not been run; no slow-ramp run recorded |
| R9 | the jitter bench measured the simulator (877 ppm floor at a 10 ns step) | jitter bench with trnoise scaled by k and a noise-free floor; recorded run with two values of k | not yet: bench not written |
| R10 | the CI budget was wall-clock minutes with no counts | docs/ci-budget.md from the first whole layout (extracted rate, command and commit); CI printing core-minutes per bench | not yet: no whole layout; .ci/run prints each step's wall time only |
| R11 | planted faults rebuilt everything and were not counted | per-cell make targets (`build/gds/CELL.gds`) so a fault remakes only its cell and the top; signoff's faults check | not yet: the per-cell pattern rule is in the Makefile, but no [[fault]] exists and no fault build has run |
| R12 | resistors are flat in temperature in every simulation (tc1 dropped on expression resistors) | test that gibsize's restored reading moves a resistor by the card's tc1 at 85 °C; drift bench figures in both readings | not yet: no restored reading nor drift bench written |

Covered so far: R6 only, for gibsize's own runs. R1 … R5 and R7 … R12 are not covered yet.
