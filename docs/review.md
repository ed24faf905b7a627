# Review table

One row per finding of the design review of the plan (*Design review of the plan*, its table R1 … R12)
and per case of the second review of the plan (the issue "Cases from a second review of the plan"),
naming the test, bench or run that covers it. "Not yet" means nothing in the repository covers it so
far; the row then names what will. A bench that exists but has not been run is not counted.

Runs named here: "CI run of 99d0e9c" (and of 67e0c25, before the sizing) is `CI=true bash .ci/run` on a clean clone of commit 67e0c25 (all
of it, `signoff run signoff/vco.toml` included: SIGNOFF OPEN, exit 0); `make test` passes on every commit
named.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | ss and ff corners would load nominal R and C | `gibsize/corners.py` builds each corner's header from the kit's parameter files; tests/test_corners.py: a 0p35 × 35 µm res_xhigh_po at ss is 2300 Ω/□ · L_eff/W_eff (+15 %) and at ff −15 % within 1 %, and a deliberately nominal header at ss fails that check | covered: passes in `make test` |
| R2 | the worst-case aggregator could not judge the locked table (area, stretch rows, σ/mean) | tests/test_worstcase.py: a failing stretch row leaves the verdict alone; 30 samples of known σ/mean in three orders; a binding row with no figure, None, NaN or a string fails; designs/vco/spec.yaml maps every row to a bench, the area estimate or (stretch only) not run, and tests/test_spec.py fails a binding row with none | covered: passes in `make test` |
| R3 | no transistor input follows VCTRL over 0.5 … 1.3 V at 1.62 V, ss, −40 °C | the resistor-first V-to-I (cells/vco_vi.spice); benches/vi.sp at VCTRL 0.5 and 1.3 V, supply 0.9 and 1.1 × 1.8 V, −40 and 85 °C | run by hand on the cells of 3b99b21, `signoff sim signoff/vco.toml vi --corner ss --schematic` and `--corner ff`: vx within 1.12 mV (ss) and 1.25 mV (ff) of vos over the eight points, the OTA tail's copy within 0.02 % of the current VCTRL sinks. Not in CI: signoff runs a bench only when a row reads it ("not run, as no row uses them: vi") |
| R4 | a 1 mV move of V_os is 1 % of f(0.5 V) | benches/bias.sp sweeps VDD 0 … 1.98 V and echoes vos_line_mv | run during the bias core's design (its cell header: 0.15 … 0.42 mV over 1.62 … 1.98 V at the nine corner-temperatures); the supply row itself (supply_shift) is judged by signoff on the whole oscillator |
| R5 | the comparator-delay correction was half the true value (4·t_d per period) | docs/period-equation.md; tests/test_period_equation.py: ideal-delay cases within 1 % of f = 1/(1/f₀ + 2(t_dr + t_df)) and more than 4 % from the two-delay form | covered: passes in `make test` |
| R6 | a failed tran inside a one-process sweep reprints the previous figure | tests/test_ngspice.py on tests/cases/two_point_fail.sp (ngspice 45 exits 0 and echoes the first point's number again; `run_deck` fails the run); the transient of tune, supply and mismatch, and every point of vi, start after `destroy all` | covered: passes in `make test` |
| R7 | duty depended on matching but was never checked under mismatch | rows duty_mc_min, duty_mc_max in `signoff run` (benches/mismatch.sp, 30 samples at tt); stage 3 of `gibsize size` on the seeds 1 … 30 | covered in the CI run of 99d0e9c: 48.00 … 50.38 % over 30 samples on the schematic (sized cells) |
| R8 | no bench powered the block up | row startup (benches/startup.sp: 10 µs ramp, no initial condition, t_start_us printed only when periods 3 … 5 after the second edge agree within 3 %; tests/test_startup_bench.py on toy stand-ins) | covered in the CI run of 99d0e9c: 6.1 … 52.8 µs on the schematic (sized cells). Since that commit the tune, supply and mismatch benches start from a supply ramp too, after the short form's operating point converged to spurious states (tests/test_op_spurious.py). The slow-ramp (1 ms) run of the whole oscillator is not yet recorded (the bias core alone started from a 1 ms ramp at every corner: its cell header) |
| R9 | the jitter bench measured the simulator | jitter bench with trnoise scaled by k and a noise-free floor; recorded run with two values of k | not yet: no jitter bench (pending row gibsize:stretch:period_jitter) |
| R10 | the CI budget was wall-clock minutes with no counts | docs/ci-budget.md (core-minutes of each bench from signoff's run folders, `python -m gibsize.budget`, printed by CI) | covered for the schematic benches; the extracted rate awaits the whole layout |
| R11 | planted faults rebuilt everything and were not counted | per-cell targets `build/gds/CELL.gds`; the one fault so far (model_half_c) runs `make check-model` only | partly: signoff's faults check took 148 s in the CI run of 99d0e9c; the layout faults do not exist yet |
| R12 | resistors are flat in temperature in every simulation | tests/test_corners.py: the silicon reading (the card's slope restored through `temper`) moves a 0p35 × 35 µm xhigh_po to 0.866 × R₂₇ at 85 °C and 1.178 × R₂₇ at −40 °C by hand within 0.5 %, and the kit reading stays flat; `gibsize size` judges every binding temperature row in both readings | covered: passes in `make test`; drift bench figures in both readings not yet (no drift bench) |

## Second review of the plan

| case | what it said | where it stands |
|---|---|---|
| 1 | with an all-stretch table (the amplifier's) the optimiser has nothing to rank by | fixed in gibsize/worstcase.py: `verdict` ranks by binding margin, then by the worst normalised stretch margin; tests/test_worstcase.py ranks candidate A (40 dB, 4 µVrms) above B (20 dB, 50 µVrms) on bioamp.limits.toml's rows in both orders. The amplifier itself is not sized yet (pending row gibsize:r3:bioamp) |
| 2 | no run holds the oscillator to its limits with the resistors' real temperature slope | fixed for sizing: the spec's `readings: [kit, silicon]`, gibsize/corners.py's silicon reading, the model's silicon reading, and gibsize/worstcase.py taking every binding temperature row over both readings; the repeat on the extracted netlist before a release is written into pending row gibsize:r3:rc_extraction |
| 3 | the amplifier is benched without the oscillator's input load | not built yet: the rule is written into pending row gibsize:r3:bioamp; the load is stated in cells/vco_vi.spice's header (VCTRL sinks (VCTRL − V_os)/R_VI) |
| 4 | the start-up bench can pass an oscillator that stops after two edges | fixed: benches/startup.sp prints t_start_us only if periods 3, 4 agree with period 5 within 3 %; tests/test_startup_bench.py: a toy that dies after two edges and one whose period has not settled both fail, a live toy prints 25.005 µs (hand value) |
