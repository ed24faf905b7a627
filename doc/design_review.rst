============
Review table
============

We keep one row for each finding of *Design review of the plan* (R1 … R12, and L1 … L5 of its
review of the layout plan) and for each case of the second review of the plan (the issue "Cases from
a second review of the plan"). A row gives the failing case, its severity, the fix and the test or run
that covers it. A bench that exists but has not been run is not counted, and a row that nothing in
the repository covers yet is marked open, with the pending row that holds it where there is one.
"The CI run of 99d0e9c" is ``CI=true bash .ci/run`` on a clean clone of commit 99d0e9c, ``make test``
and ``signoff run signoff/vco.toml`` included (SIGNOFF OPEN, exit 0). "Passes in ``make test``" refers to
the test step of that run. The vi bench was run outside CI on the cells of commit 3b99b21 with
``signoff sim signoff/vco.toml vi --corner ss --schematic`` and the same with ``--corner ff``.

Severity is the review's own for L1 … L5 and ours for the rest. We call a finding high when a binding
row would be judged wrongly or the oscillator would fail, and medium when it touches the model's
figures, a stretch row, the CI budget or the second block only.

Design review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **R1** ss and ff corners would load nominal R and C
     - the kit's ``.lib ss`` and ``.lib ff`` load nominal R and C while sign-off's ss has R +15 % and
       C +11.5 %, so f(1.3 V) = 150 kHz in sizing becomes about 117 kHz at sign-off
     - high
     - each corner's header is built from the kit's fet, res and cap parameter files
       (gibsize/corners.py), and the model takes R and C from them
     - tests/test_corners.py: a 0p35 × 35 µm res_xhigh_po at ss and ff within 1 % of the hand value
       (±15 % of tt), and a nominal header at ss fails that check. Covered: passes in ``make test``
   * - **R2** the worst-case aggregator could not judge the locked table
     - area has no figure before layout, stretch rows have no bench and mc_sigma is σ/mean, so every
       candidate fails, or margins of −3300× pick the lowest f
     - high
     - designs/vco/spec.yaml maps every row to a bench, the area estimate or (stretch only) not run;
       gibsize/worstcase.py honours samples, statistic, corners and at, and keeps stretch rows out of
       the verdict
     - tests/test_worstcase.py (a failing stretch row leaves the verdict alone, 30 samples of known
       σ/mean in three orders, a binding row with no figure, None, NaN or a string fails) and
       tests/test_spec.py (a binding row with no way to obtain it fails). Covered: passes in
       ``make test``
   * - **R3** no transistor input follows VCTRL over 0.5 … 1.3 V at 1.62 V, ss, −40 °C
     - an nfet pair needs VCTRL ≥ 0.63 V and a pfet pair ≤ 0.49 V there, and a degenerated follower
       leaves a negative drop across its resistor, so the oscillator stops
     - high
     - resistor-first V-to-I (cells/vco_vi.spice): VCTRL touches only R_VI, whose far end a
       pfet-input loop holds at V_os
     - benches/vi.sp at VCTRL 0.5 and 1.3 V, 0.9 and 1.1 × 1.8 V, −40 and 85 °C, run outside CI on
       the cells of 3b99b21: vx within 1.12 mV (ss) and 1.25 mV (ff) of vos at the eight points, the
       OTA tail's copy within 0.02 % of the current VCTRL sinks. No run on the sized cells of 99d0e9c
       is recorded, and CI does not run it because signoff runs a bench only when a row reads it
   * - **R4** a 1 mV move of V_os is 1 % of f(0.5 V)
     - a pfet_01v8 mirror at L = 0.5 µm moves V_os by 8.2 mV for +10 % supply, which makes
       supply_shift 8 % at VCTRL = 0.5 V (limit 3 %)
     - high
     - V_os and the loop offset held within 1 mV over 1.62 … 1.98 V by the bias core's cascoded
       sources
     - benches/bias.sp sweeps VDD 0 … 1.98 V and echoes vos_line_mv: 0.15 … 0.42 mV over
       1.62 … 1.98 V at the nine corner-temperatures (cells/vco_bias.spice's header). The row
       supply_shift is 2.32 % at worst (ss −40 °C) on the schematic in the CI run of 99d0e9c
   * - **R5** the comparator-delay correction was half the true value
     - an ideal integrator and Schmitt trigger give T = T0 + 4.01·t_d, not T0 + 2·t_d, which puts f
       1.9 % low at 140 kHz and 4.5 % low at 336 kHz
     - medium
     - f = 1/(1/f₀ + 2(t_dr + t_df)), with the duty set by I_dn/(I_up + I_dn) and the buffer's edges
       (doc/period-equation.md)
     - tests/test_period_equation.py: ideal-delay ngspice cases within 1 % of that equation and more
       than 4 % from the two-delay form. Covered: passes in ``make test``
   * - **R6** a failed tran inside a one-process sweep reprints the previous figure
     - after "tran simulation(s) aborted" ngspice 45 keeps the old plot, meas and echo print a clean
       number and the exit status is 0, so supply_shift reads 0 %
     - high
     - ``destroy all`` before each step, and gibsize/ngspice.py fails a run whose log holds Error,
       aborted or failed!
     - tests/test_ngspice.py on tests/cases/two_point_fail.sp (ngspice 45 exits 0 and echoes the first
       point's figure again, and ``run_deck`` fails the run). Covered: passes in ``make test``
   * - **R7** duty depended on matching but was never checked under mismatch
     - a pfet mirror of 8 µm² gives σ(duty) ≈ 2.7 points, so the worst of 30 samples is about 44 %
       while every corner shows 50 %
     - high
     - binding rows duty_mc_min and duty_mc_max over 30 samples at tt, and stage 3 of
       ``gibsize size`` on the same seeds
     - rows duty_mc_min and duty_mc_max (benches/mismatch.sp) in the CI run of 99d0e9c: 48.00 … 50.38 %
       over 30 samples on the schematic (limits 45 and 55 %). The rows stay open until the whole
       oscillator is laid out
   * - **R8** no bench powered the block up
     - an operating point puts the self-biased pnp core in its working state whether or not the
       start-up branch works (0.27 V is left for it at ss −40 °C, 1.62 V)
     - high
     - binding row startup (10 µs ramp, no initial condition, at most 200 µs), and slow-ramp runs
       recorded
     - row startup (benches/startup.sp) in the CI run of 99d0e9c: 6.1 … 52.8 µs on the schematic. The
       slow-ramp (1 ms) run of the whole oscillator is open. The bias core alone started from a 1 ms
       ramp at every corner (cells/vco_bias.spice's header)
   * - **R9** the jitter bench measured the simulator
     - with no noise at all a proxy showed 877 ppm RMS period jitter at a 10 ns step (limit
       1000 ppm), and 1 ns steps cost 14 … 75 min in one process
     - medium
     - trnoise scaled by k and the figure divided by k, the noise-free floor printed and k set so that
       the floor is at most a third of the figure, over 50 periods
     - open: no jitter bench (pending row gibsize:stretch:period_jitter)
   * - **R10** the CI budget was wall-clock minutes with no counts
     - 61 runs of about 11 ms simulated take 50 … 230 core-minutes, 25 … 115 min on 2 cores
     - medium
     - CI counted in core-minutes, at most 100 in all, with the short form defined and the extracted
       rate measured
     - doc/ci-budget.md: core-minutes of each bench from signoff's run folders
       (``python -m gibsize.budget``, printed by CI, tests/test_budget.py), 60.6 in all in the CI run
       of 99d0e9c. Tune, supply and mismatch are over their own budgets by 0.5, 1.4 and 4.8
       core-minutes. The extracted rate waits for the whole layout
   * - **R11** planted faults rebuilt everything and were not counted
     - 4 layout faults, each a full rebuild with extraction and LVS, cost 25 … 55 core-minutes, and a
       views build that needs report.json crashes in a fresh copy
     - medium
     - per-cell make targets; a fault's build remakes only its cell and the top, never views, and the
       faults are counted
     - the Makefile's per-cell targets build/gds/CELL.gds; the one fault so far (model_half_c) runs
       ``make check-model`` only, 148 s of signoff's faults check in the CI run of 99d0e9c. The layout
       faults do not exist yet (pending rows ``gibsize:fault:*``)
   * - **R12** resistors are flat in temperature in every simulation
     - ngspice 45 ignores tc1 and tc2 on an expression resistor, so a 257.9 kΩ res_xhigh_po reads the
       same at −40, 27 and 85 °C against its card's −2.5e−3/K, and a design tuned to simulation
       drifts ±15 % on silicon
     - high
     - two resistor readings, signoff's (the kit as it is) and gibsize's with the card's slope
       restored through ``temper``, and both must meet the binding rows
     - tests/test_corners.py: the silicon reading moves a 0p35 × 35 µm res_xhigh_po to 0.866 × R₂₇ at
       85 °C and 1.178 × R₂₇ at −40 °C within 0.5 % of the hand value, and the kit reading stays flat.
       Covered: passes in ``make test``. ``gibsize size`` judges every binding temperature row in both
       readings. Drift bench figures in both readings are open (pending row gibsize:stretch:temp_drift)

Review of the layout plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **L1** the comparator's own layout parasitics push three binding rows past their limits
     - the extracted vco_cmp (about 19 fF on o1, o2 and q) in place of its schematic: linearity
       1.78 → 3.11 % (limit 2 %), supply_shift 2.32 → 3.26 % (limit 3 %), f(1.3 V)
       164.5 → 141.6 kHz. The schematic comparator already takes 197 … 390 ns a crossing against the
       plan's 20 ns
     - high
     - layout-aware sizing, with stage 2 on the candidate's extracted cells plus a route allowance and
       the delay budget held at every corner
     - issue 8: new OTA and comparator, transition bench; figures to follow (lead: fill from CI run)
   * - **L2** straight resistor segments make the extracted netlist simulate about 10× slower
     - 12 resistors split into 163 devices of at most 25 µm take 257 s against 26.7 s for 200 µs at
       tt, so the benches' 60.6 core-minutes become about 580 (budget 100)
     - high
     - each resistor drawn as one bent device (``snake 1``), and the budget taken from the measured
       extracted rate
     - open, for a later layout issue: gibsize/layout/devices.py still draws straight segments
       (``snake 0``). No pending row names it
   * - **L3** the guard-ring check as planned cannot see the removal of one of the comparator's rings
     - with the p+ ring around the hysteresis resistors deleted, Magic and KLayout DRC and LVS all
       pass
     - medium
     - the check's table lists every ring the plans draw (cell, row, type, net), and the fault
       guard_ring_removed removes that ring
     - open, for a later layout issue (pending rows gibsize:r2:guard_ring_check and
       gibsize:fault:guard_ring_removed)
   * - **L4** "M_SINK abuts M_TAIL" cannot be drawn
     - M_TAIL sits inside vco_ota's closed p+ ring and M_SINK belongs to vco_vi, a cell with its own
       LVS. The 1 : 1 copy feeds mc_sigma, already unmet at 0.0336
     - low to medium
     - M_SINK and M_TAIL in one cell, schematic and layout, in common centroid with dummies
     - open, for a later layout issue: M_TAIL is in cells/vco_ota.spice and M_SINK in
       cells/vco_vi.spice (pending rows gibsize:cell:vi_stage and gibsize:stretch:mc_sigma)
   * - **L5** the fault build named in the plan has no make rule
     - ``make build/gds/vco_cap.gds`` has no rule because C_T is in cells/vco.spice, and a crashed
       build is not a catch
     - low
     - a fault's build makes the cells it touches and the top only
     - open, for a later layout issue: the Makefile builds vco_ota and vco_cmp only, and no layout
       fault exists yet (pending rows gibsize:fault:mim_half_area, gibsize:fault:hysteresis_short
       and gibsize:fault:bias_l_cut)

Second review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - **1** with an all-stretch table (the amplifier's) the optimiser has nothing to rank by
     - every row of signoff/bioamp.limits.toml is a stretch row, so every candidate ties on its
       binding margin
     - medium
     - ``verdict`` in gibsize/worstcase.py ranks by binding margin, then by the worst normalised
       stretch margin
     - tests/test_worstcase.py ranks candidate A (40 dB, 4 µVrms) above B (20 dB, 50 µVrms) on
       bioamp.limits.toml's rows in both orders. Covered: passes in ``make test``. The amplifier is
       not sized yet (pending row gibsize:r3:bioamp)
   * - **2** no run holds the oscillator to its limits with the resistors' real temperature slope
     - every run uses the kit reading, flat in temperature, so a design can meet the temperature rows
       in simulation and drift on silicon
     - high
     - the spec's ``readings: [kit, silicon]``, the silicon reading of gibsize/corners.py and of the
       model, and gibsize/worstcase.py taking every binding temperature row over both readings
     - tests/test_worstcase.py (a miss in the silicon reading fails the row, and a missing silicon
       reading is not a pass) and the R12 tests of tests/test_corners.py. Covered for sizing: passes
       in ``make test``. The repeat on the extracted netlist before a release is open (pending row
       gibsize:r3:rc_extraction)
   * - **3** the amplifier is benched without the oscillator's input load
     - the amplifier's output would be judged unloaded, while VCTRL sinks (VCTRL − V_os)/R_VI
     - medium
     - every amplifier bench loads its output with R_VI at its lowest corner to V_os plus its input
       capacitance, and the load is stated in cells/vco_vi.spice's header
     - open: the amplifier is not built yet (pending row gibsize:r3:bioamp holds the rule)
   * - **4** the start-up bench can pass an oscillator that stops after two edges
     - t_start_us was printed after the second edge whether or not the oscillation went on
     - high
     - benches/startup.sp prints t_start_us only when the periods between rising edges 3 … 6 agree
       within 3 % with the last one
     - tests/test_startup_bench.py: a toy that dies after two edges and one whose period has not
       settled both print no figure, and a live toy prints 25.005 µs (hand value). Covered: passes in
       ``make test``

Review of the transition change
===============================

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - (lead: rows to come)
     -
     -
     -
     -
