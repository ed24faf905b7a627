============
Review table
============

We keep one row for each finding of *Design review of the plan* (R1 … R12, L1 … L5 of its review of
the layout plan, and W1 … W5 of its review of the layout rules), for each case of the second review of
the plan (the issue "Cases from a second review of the plan"), and for each finding of the later
reviews, which have a section each below. A row gives the failing case, its severity, the fix and the test or run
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
       OTA tail's copy within 0.02 % of the current VCTRL sinks. On the cells of 647a9cd with the bench
       of 91c0ff9, which loads M_REF with the charge pump's own diode (``signoff sim signoff/vco.toml vi
       --corner ss --schematic -j 1``, and ``--corner ff``): vx within 1.00 mV (ss) and 1.04 mV (ff) of
       vos, the tail's copy within 0.03 %, M_REF's copy within 4.95 % (ss) and 4.66 % (ff), most at
       1.1 × 1.8 V and VCTRL = 0.5 V where iref is near 1.0 V, and iref at least 0.303 V (ss) and
       0.294 V (ff). CI does not run the bench because signoff runs a bench only when a row reads it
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
     - open. The new OTA and comparator of issue 8 cut the time lost to transitions to 3.3 … 5.1 % of
       the period at VCTRL 1.3 V on the schematic (own_transition_loss, CI run of e595bd0); the
       extracted comparator has not been put back in the oscillator since, and sizing on extracted
       cells is a later issue
   * - **L2** straight resistor segments make the extracted netlist simulate about 10× slower
     - 12 resistors split into 163 devices of at most 25 µm take 257 s against 26.7 s for 200 µs at
       tt, so the benches' 60.6 core-minutes become about 580 (budget 100)
     - high
     - each resistor drawn as one bent device (``snake 1``), and the budget taken from the measured
       extracted rate
     - 637e295: every res_xhigh_po is one device bent by the generator (``snake 1``), whose extracted
       l (N·s + 0.13·(N − 1) + 1.20 µm, s on a 0.01 µm grid) the renderer writes into the cells.
       tests/test_layout.py (the bent length against the kit notes' 101.59 µm, a drawn l that differs
       from the netlist's fails); signoff's lvs of vco_bias, vco_vi and vco_cmp in CI; the extracted
       cells simulate 1.67× slower than the schematic, not 9.6× (*CI budget*, simulation rate on the
       extracted cells)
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
     - 637e295: M_TAIL sits in vco_vi, schematic and layout, in the order M_SINK M_TAIL M_TAIL M_SINK
       between dummies; vco_ota takes the tail current at its port tail. tests/test_layout.py (the
       pair's centroids), vco_vi's lvs and the mismatch rows on the schematic in CI.
       gibsize:stretch:mc_sigma stays open
   * - **L5** the fault build named in the plan has no make rule
     - ``make build/gds/vco_cap.gds`` has no rule because C_T is in cells/vco.spice, and a crashed
       build is not a catch
     - low
     - a fault's build makes the cells it touches and the top only
     - 637e295 for bias_l_cut: its build is ``make build/gds/vco_bias.gds``, which remakes only
       that cell, and signoff's faults check passes with it (caught by lvs:vco_bias). Open for C_T,
       which is drawn with the top cell in a later issue (pending rows gibsize:fault:mim_half_area
       and gibsize:fault:hysteresis_short)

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

One reviewer read the specification, *gibsize — architecture* and the new vco_ota and vco_cmp (template
defaults, with vco_bias and vco_vi as committed at 55cd8f1), and ran 71 transients of the whole
oscillator from a 10 µs supply ramp at the nine corner-temperatures, both crossings and 1.62 / 1.98 V,
two 1 ms ramps and 30-sample mismatch operating points. Each row names the run that showed the case;
the fixes were checked with the same decks (the run named in the last column).

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **T1** the comparator's standard-Vt pair leaves its tail in triode at the lower threshold
     - x_lo ≈ 0.635 V: ctail falls to 20 … 30 mV at ss and ss_lowrc −40 °C and the tail current drops
       from 0.89 to 0.34 µA
     - high
     - M_INP and M_INN are nfet_01v8_lvt
     - the same transients on the fixed cell: ctail ≥ 74 mV at ss_lowrc −40 °C, 1.62 and 1.98 V
       (transients outside CI on the template defaults of commit 6453582, run on a
       whole-oscillator deck that is not kept in the repository)
   * - **T2** double edges on fout at the lower threshold
     - the starved comparator gives a slow o2; the threshold switches kick x below vcap and q turns
       back: 5 extra pulses of 1 … 44 ns in 260 µs at tt −40 °C, 0.5 V (gear as well as trap), and at
       six other points
     - high
     - T1's fix, and two unit sinks (M_FB, M_FBS) that hold o2 low after q rises; since commit
       ba1f4fa the hold lasts a pulse only (T12)
     - no extra edge in the reviewer's seven failing points and at ss_lowrc −40 °C 1.62 / 1.98 V,
       ff 85 °C 1.98 V (transients outside CI on the template defaults of commit 6453582, run on a
       whole-oscillator deck that is not kept in the repository); every tune, supply and startup run
       in CI (a double edge breaks the frequency, duty and linearity rows)
   * - **T3** the transient jumps to a kilovolt state at a slow q edge
     - 3 of 66 trap transients (tt 85 °C 0.9 V; ff_highrc 85 °C 1.62 V 0.5 V; ss −40 °C
       1.98 V 0.5 V): the kit's res_xhigh_po body goes negative at hundreds of volts; gear is clean
     - high
     - cleaner edges from T1 and T2; the benches keep failing any run whose log holds an error
     - seen once more on a probe cell with half the regeneration current (not the committed cell);
       every bench run in CI fails loudly if it recurs
   * - **T4** the pfet that passes vhi is barely on at 1.62 V, −40 °C
     - vsw 16 … 23 mV below vhi at ss and ss_lowrc −40 °C 1.62 V; the window grows 2.5 % from 1.62 to
       1.98 V
     - medium
     - M_SWHP and M_SWLP are pfet_01v8_lvt (W 0.5, L 0.35); with W 1 the larger gate charge gave a
       double edge at ss_lowrc −40 °C 1.98 V, so the narrower device was kept
     - ss_lowrc −40 °C, VCTRL 1.3 V: 288.45 kHz at 1.62 V against 288.24 kHz at 1.98 V
       (transients outside CI on the template defaults of commit 6453582, run on a
       whole-oscillator deck that is not kept in the repository); the supply_shift row in CI
   * - **T5** vhi and vmid still settle when the next crossing comes
     - the divider loads the ladder at every switch: vmid differs by 65 mV between the two half
       periods at ss_lowrc −40 °C, x moves 40 mV within the half period
     - medium
     - none in this change: the same topology as before; a buffered or lower-impedance tap is a
       change of vco_bias
     - open: linearity and supply_shift rows in CI show its effect
   * - **T6** the comparator's delay exceeds the plan's 20 ns
     - t_dr + t_df 39 … 70 ns (ff, ff_highrc, ss at 1.3 V)
     - medium
     - the issue's own budget is the time lost, at most 5 % of the period at 1.3 V
     - own row own_transition_loss (benches/transition.sp) in CI
   * - **T7** the comparator draws more than its cell budget
     - about 4.4 µA at ff 27 °C 1.3 V against 2.5 µA; the whole block 7.35 µA (≤ 10)
     - medium
     - cmp_out_m is a sizing variable (1 … 3) and the supply row is one of the sized rows
     - supply_current row in CI
   * - **T8** the charge pump's dn node moves with the phase
     - dn sits at VDD − V_GS(M_DNOFF) with q high and at vcap with q low (0.99 against 0.76 V at tt)
     - low
     - none: a few tenths of a mV on vcap a period
     - doc/vco.md describes it
   * - **T9** the duty now rests on four devices
     - σ(I_up/I_dn) 2.9 … 4.6 % (the old OTA's 3.0 %), duty 47.6 … 51.8 % over 30 operating points
     - low
     - M_REF and M_TAIL are sizing variables through mir_l; a common centroid with M_SINK is issue 9
     - duty_mc_min and duty_mc_max rows in CI (30 samples)
   * - **T10** leakage of the off switches
     - below 1e−12 nA at ff and ff_highrc 85 °C, 0.5 V, against about 100 nA
     - none
     - —
     - the reviewer's run
   * - **T11** a dead state at start-up
     - none found: 64 … 108 µs from a 10 µs ramp at every point, 780.8 µs and 502.2 µs from a 1 ms ramp
     - none
     - —
     - startup row in CI
   * - **T12** the static hold of T2 holds off the upper decision
     - o2 can rise only once the input stage's signal current beats the two unit sinks, so vcap overruns
       x_hi: t_df 115 … 148 ns and 8.6 … 10.2 % of the period lost at VCTRL 1.3 V (ss_lowrc and ff, all
       three temperatures, candidate cand0 of a sizing run at commit d07b524). The same cells with the
       hold removed lose 4.2 % at ss_lowrc 85 °C but give double edges: linearity 9.8 % at ff and
       66.9 % at ff_highrc, and a tune run at ss_lowrc 27 °C ends with "timestep too small"
     - high
     - the hold lasts a pulse after q rises: M_FB2 in series, gated by qdb, a delayed complement of q
       from a starved inverter (M_DLP, M_DLN, one unit sink M_DLS) with M_FB2's gate as its load.
       On cand0's sizes it loses 4.8 … 5.2 % at ss_lowrc. A first form with a separate MOS capacitor
       on qdb gave no double edge in the tune bench at ff and ff_highrc (linearity 0.49 … 0.60 %); the
       committed form was not run on the tune bench before the sizing run
     - own row own_transition_loss and every tune, supply and startup run in CI; the runs named here
       were made outside CI with ``signoff sim signoff/vco.toml transition`` and ``tune`` on cand0's
       cells, which are not kept

Review of the pulse hold
========================

One reviewer read the specification, *gibsize — architecture* and the change of commit ba1f4fa (the
hold of T2 made a pulse, T12), and ran 130 transients of the whole oscillator outside CI (ngspice 45,
one thread a run): the template defaults and candidate cand0 of a sizing run at commit d07b524 with the
pulse hold drawn in, at tt, ss, ff and both crossings, −40 and 85 °C (the sized cells at 27 °C too),
1.62 and 1.98 V, VCTRL 0.5 and 1.3 V, 400 µs from a 10 µs supply ramp, and five 1 ms ramps. The same
cells with the static hold and with no hold were run as controls. Mismatch, the silicon resistor
reading, extracted netlists and VCTRL between 0.5 and 1.3 V were not run.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **H1** the hold outlasts a half period
     - none found: the hold (q rising to qdb falling through 0.5 V) lasts 116 … 251 ns on the sized
       cells, longest at 1.98 V, against a shortest q-high time of 1751 ns (ff 85 °C 1.98 V 1.3 V); qdb
       is within 1.4 mV of ground 20 ns before q falls
     - none
     - —
     - the reviewer's runs; the tune and transition rows in CI
   * - **H2** double edges at a 10 ns time step
     - 16 of 100 points at a 10 ns step give an extra fout edge at the upper decision (q stalls near
       1 V for 15 ns and bounces back); all 16 are clean at 1 ns and at 5 ns. The static hold was clean
       at 10 ns at the two points compared, and the falling edge of q is slower with the pulse hold
       (median 6.0 ns against 3.3 ns at a 5 ns step)
     - low
     - the benches step at 5 ns (tune, supply, startup, mismatch, op) and 1 ns (transition)
     - every bench run in CI at those steps
   * - **H3** x jumps to hundreds of volts at a 10 ns step
     - five points (sized ss_lowrc 85 °C 1.98 V, ff 27 °C 1.62 V, ff_highrc 85 °C 1.62 V; defaults ff
       85 °C 1.62 V, ss 85 °C 1.98 V) at VCTRL 1.3 V; all clean at 1 ns, and the static hold does the
       same at 10 ns
     - low
     - the benches' steps as in H2; a run whose log holds an error fails
     - every bench run in CI
   * - **H4** the hold's need is not shown at these sizes
     - with no hold, tt −40 °C at 0.5 V (where T2 was seen) is clean at 1.62, 1.8 and 1.98 V on the sized
       cells, so this case alone does not prove the hold; the tune bench with no hold on the same cells
       gave linearity 9.8 % at ff and 66.9 % at ff_highrc (T12)
     - low
     - the hold is kept
     - T12's runs
   * - **H5** a burst of short q pulses while the supply ramps slowly
     - a 1 ms ramp at ff and ff_highrc 85 °C gives 69 and 48 pulses shorter than 1 µs while VDD passes
       0.98 … 1.00 V, before the bias is valid; the static hold gives 83
     - low
     - none in the oscillator: the counter's enable belongs to the system
     - the startup row in CI (10 µs ramp) only
   * - **H6** qdb overshoots VDD
     - M_FB2's gate reaches VDD + 0.38 V for at most 6.4 ns after each rise of q at 1.98 V (2.18 …
       2.36 V in every 1.98 V run), from the coupling of q through M_DLP
     - medium
     - open: the overshoot was not checked against the kit's voltage ratings of the 1.8 V nfet;
       more capacitance on qdb would lower it and lengthen the hold (not run)
     - the reviewer's runs only

Found by the sizing run of ba1f4fa and its CI run
=================================================

These were not found by a review. The sizing run is ``gibsize size designs/vco/spec.yaml --write --jobs
7`` at commit ba1f4fa, its CI run ``CI=true bash .ci/run`` on a clean clone of commit e595bd0, and the
probes are ngspice runs outside CI on the same cells and on copies of them.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **S1** an extra edge of q at the upper decision on the sized cells
     - on the cells of commit e595bd0, supply_shift
       reads 54.1 % at ss −40 °C and 98.3 % at ff_highrc −40 °C, and one of 30 mismatch samples gives a
       duty of 65.6 % (CI run of e595bd0). The supply deck re-run with q, o2, x, vsw and the ladder's
       taps written out (ff_highrc −40 °C, VCTRL = 0.5 V, a copy of those cells with four times the
       ladder current, which bounced there too) shows the cause: vcap crosses x so slowly that o2 rests at the inverter's threshold for
       about 10 ns, q sits near VDD/2, both threshold switches conduct and short vhi to vlo, vlo jumps
       from 0.55 to 0.79 V and vmid by 90 mV, and x is lifted back over vcap. q crosses VDD/2 three
       times in 10 ns. The taps are about 1 MΩ, and the divider's current reverses at every edge, so
       they also settle with a time constant of 0.3 … 0.5 µs after each edge (the transition deck with
       the taps written out, ss −40 °C, cells of e595bd0)
     - high
     - two changes. The ladder carries twice the current through half the lengths (c7a832c), which on
       the cells of e595bd0 clears both supply points (1.15 and 0.86 %) and all 15 corner-temperatures
       (at most 2.28 %), and lowers the transition loss from 5.10 to 4.21 % at ss_lowrc 85 °C. It is
       not enough alone: the first candidate of the sizing run at c7a832c read 98.7 % at ff_highrc
       −40 °C, and on the cells of e595bd0 three or four times the ladder current gave an extra edge
       again (50.4 % at ff_highrc −40 °C) or a run that stopped with "timestep too small" (ss −40 °C).
       The output inverter's pull-down is now a stack with feedback from q (5654e9a), so q falls in one
       edge: on that candidate 98.7 → 0.68 %, at 0.40 points of transition loss (4.25 → 4.65 % at
       ss_lowrc 85 °C). A full Schmitt trigger cost 1.1 … 1.3 points, bypass capacitors of 0.2 pF on
       the taps 1.0 … 2.2 points, and a hold for a pulse after q falls made the bounce worse
     - the supply bench at 15 corner-temperatures and the mismatch bench in CI (*Where each row
       stands* in the note *The oscillator vco*); the sizer judges supply_shift and, since c7a832c,
       own_transition_loss on every stage-2 candidate. The probes are ``signoff sim signoff/vco.toml
       supply|transition --corner C --at temp=T --schematic`` on copies of the cells, outside CI
   * - **S2** the sizer and signoff read the same deck differently
     - signoff's runs load a .spiceinit with ``set ngbehavior=hsa``; gibsize's run folders have none.
       The supply bench at ff −40 °C on the cells of e595bd0 gives 34.1 % in the sizer's form and
       1.05 % in signoff's (``signoff sim signoff/vco.toml supply --corner ff --at temp=-40
       --schematic``), and ``ngbehavior=hsa`` alone turns the one into the other (probe outside CI)
     - high
     - every run of gibsize (run_deck and run_many) copies the kit's ngspice init
       (libs.tech/ngspice/spinit: ``ngbehavior=hsa`` and ``ng_nomodcheck``, both of which signoff's
       own .spiceinit also sets) into its run folder as .spiceinit, and fails when it is missing. The
       sizing run of c7a832c is the first made with it
     - tests/test_ngspice.py: a run's log shows ngspice's hsa mode, in run_deck and in run_many, and a
       kit without the file fails both; passes in ``make test``

Found by the probes of the ladder and inverter changes
======================================================

These were not found by a review either. They come from runs made while changing the ladder (c7a832c)
and the output inverter (5654e9a), outside CI.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **S3** benches/bias.sp needs ngspice's default dc sweep
     - run through signoff (``signoff sim signoff/vco.toml bias --schematic -j 1 --at
       temp=-40,27,85`` with the bench added to a copy of the configuration), whose ngspice init sets
       ``ngbehavior=hsa``, 14 of 15 corner-temperatures end on non-physical points (node voltages of
       kV and more), on the cell of c7a832c and on the one before alike. In that mode ngspice solves
       each point of a dc sweep afresh, so the sweep from the dead state that the bench relies on is
       lost. At tt 85 °C on the older cell the sweep is wrong but prints no error, and the bench's own
       guards pass it (vos_line_mv reads 0, the largest node voltage is negative)
     - medium
     - none yet. The figures of the bias core in the note *The oscillator vco* come from the same decks
       run by ngspice alone without ``ngbehavior=hsa``, and the note says so. The bench is not a
       [[bench]] of signoff/vco.toml and no row depends on it
     - nothing in CI
   * - **S4** no regeneration at the upper decision before the inverter
     - the stacked pull-down of 5654e9a makes q fall in one edge once it starts, but o2 still reaches
       the raised threshold slowly (t_df 68.1 ns without and 80.3 ns with the stack at ss_lowrc 85 °C
       on the candidate it was tried on). A ramp slower than VCTRL = 0.5 V gives, or a kick on x while
       o2 rests below the threshold, is not covered by any bench
     - low
     - none: a full Schmitt trigger or a hold on o2 cost more transition time than the budget leaves
       (finding S1)
     - the supply bench at VCTRL = 0.5 V only
   * - **S5** a transient step lands on the kit resistor's negative branch
     - the body of res_xhigh_po is rbody·(1 − bp2 + bp2·√(1 + (bq2·|V|·Efac)²)) with bp2 = −0.1228, so it
       turns negative above roughly 7 V per µm of length. In the supply bench at ss_lowrc 27 °C on the
       first stage-2 candidate of the sizing run at 5654e9a, at a lower decision at 1.62 V, one 2.4 ns
       step put x at −345 V and vmid at 413 V. The run went on and printed shift_pct = 42.96 % with no
       error, in gibsize's run and in ``signoff sim signoff/vco.toml supply --corner ss_lowrc --at
       temp=27 --schematic`` alike. The same deck with ``.option method=gear`` or ``reltol=1e-4``
       stays physical (0.61 and 0.64 %)
     - high
     - open. The five oscillator benches integrate with gear (b811073). Two more runs of the same kind on
       the second candidate (tt −40 °C and ff 27 °C in the silicon reading, 137.7 and 100 % with
       trapezoidal steps) read 0.56 and 0.28 % with gear. Each bench also fails its run with an
       ``Error:`` line when x, vmid, vhi, vlo and vcap together leave the rails, so a run on that branch
       gives no figure. Gear is not enough: in the sizing run of b811073 the guard failed five
       stage-2 runs and one mismatch sample of the chosen candidate, five runs of the second and one
       of the third (reports/size-vco.md). With ``trtol=1`` added to gear, four of them stayed physical
       (the chosen candidate's tune runs at tt −40, ss −40 and ss 27 °C, and the second candidate's at
       tt 85 °C; ``reltol=1e-4`` also cleared the last one), and the benches use it since b3e6411.
       The other three failed runs of the chosen candidate, tried again alone with the benches of
       b3e6411 (gibsize.optimize's transistor_jobs and run_many on the cells of 5441fd3, three
       workers), stayed physical too: supply at ss_lowrc −40 °C in the silicon reading (shift 0.90 %),
       tune at ff 27 °C in the silicon reading (f 44.56 … 264.2 kHz) and mismatch sample 19 (duty
       50.77 … 50.99 %). So seven of the seven runs that gear left on that branch and that were tried
       with ``trtol=1`` stayed physical. The sizing run of c5ab216, the first made with it, then lost
       a supply run of its first candidate at ss 85 °C in the kit reading to "timestep too small" at
       782 µs, during a supply step (trouble at the internal body node of vco_vi's M_EAN), which the
       guard failed. The same deck with ``reltol=1e-4`` or ``gmin=1e-11`` added, or with gear alone,
       ran through (shift 0.51 %), and the three tune runs of 5441fd3 that gear alone had left on the
       negative branch stayed physical with either addition (probe decks of gibsize.optimize's
       transistor_jobs, six workers). The benches use gear, ``trtol=1`` and ``reltol=1e-4`` since
       cabd928. On the three tune decks they ran in 92 … 98 s with ``reltol=1e-4`` and 84 … 91 s with
       ``gmin=1e-11`` (six at once); ``trtol=1`` alone was not timed on them
     - tests/test_bench_guard.py (each bench's guard just below and just past its bound, and a missing
       node); the guard in every signoff and sizing run. Whether gear keeps every run physical is not
       proved; the guard turns any that is not into a failed run
   * - **S6** the equation model read the low-Vt devices as standard ones
     - the threshold switches' pfets (M_SWHP, M_SWLP) and the comparator's input pair are low-Vt
       devices, but the model looked every mosfet up in the standard tables. At ss −40 °C the gate
       passing vhi came out at 2.8 MΩ in series with R_HYS2 (32 kΩ with the low-Vt tables), which
       shrank the model's window from 0.232 to 0.182 V. The model put f at 1.3 V at 202.0 kHz at ss
       −40 °C in the kit reading and 168.9 kHz in the silicon reading, against 153.4 and 130.2 kHz in
       the tune bench on the cells of 5441fd3 (probe runs of gibsize.optimize's transistor_jobs with the
       benches of b3e6411). Every candidate of the sizing run of b811073 missed f_at_vctrl_max in the
       silicon reading at cold (130.3 … 137.4 kHz) although the model ranked them with +13 … +15 %
       margin. ``make check-model`` did not see it: it runs at 27 °C only, where the error was 3 … 8 %.
       The stage-2 calibration did not correct it either, because it took one median ratio over every
       corner and temperature
     - high
     - c5ab216: gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt (the latter swept from L = 0.35 µm,
       where the kit's bins start), each device looked up in its own family; the window at ss −40 °C is
       now 0.2318 V in the model against 0.2319 V in the transition bench, and f at 1.3 V 159.0 / 135.1
       kHz against 153.4 / 130.2 kHz (+3.7 %, +3.8 %). The model also runs at the crossings ss_lowrc
       and ff_highrc (their locked corner's tables, their own R and C), and stage 2 calibrates each
       corner, temperature and reading by its own .tran / model ratio
     - tests/test_lut.py (the low-Vt pfet's grid starts at 0.35 µm; its table conducts more than the
       standard pfet's), tests/test_model.py (each device in its own family, an unknown one fails),
       tests/test_optimize.py (each point keeps its own factor, the crossings on their locked corner's
       tables); ``python -m gibsize.checkmodel --temp -40`` on the committed cells, outside CI
       (doc/model.md)
   * - **S7** the sizer ranked two binding rows on uncalibrated or missing model figures
     - the first candidate of the sizing run at c5ab216 met both frequency rows in the silicon reading
       (f at 1.3 V at least 144.1 kHz, f at 0.5 V at most 56.7 kHz) but drew 10.34 µA at ff 85 °C in the
       silicon reading, where the model gave 9.0 µA (the comparator, five tail units and three output
       units, is 5.9 µA of it). In the run at cabd928, with the supply current calibrated, the second
       candidate drew at most 8.68 µA but lost 5.28 % of the period to transitions at ss_lowrc 85 °C
       (limit 5 %), a row that stage 1 did not rank at all; the model's own 1 − f/f0 on those cells
       is 3.4 %, on the first candidate 2.47 % against 4.09 % in the bench
     - high
     - cabd928: stage 2 calibrates the model's supply current at each point like its frequencies.
       3b43815: the model's loss 100·(1 − f/f0) at VCTRL = 1.3 V is a stage-1 figure, ranked by
       own_transition_loss and calibrated at each point by the transition bench. Both runs were
       stopped after their second candidate; their run folders were not kept in the repository
     - tests/test_optimize.py (the supply current's factor at a point, the loss by hand in both
       senses, a model with no f0); the sizing run of 3b43815 (*Sizing the oscillator*)

Review of the layout of the bias core and the V-to-I
====================================================

One reviewer read the specification, *gibsize — architecture* and the change of commit 637e295 (floor
plans in designs/vco/layout.py, vco_bias and vco_vi drawn, bent resistors, M_TAIL in vco_vi, the fault
bias_l_cut, ``gibsize render``), and ran each case on a copy of that commit: ``make views``,
``signoff run signoff/vco.toml --only drc,lvs``, ``signoff extract``, ``signoff sim`` of the tune and
mismatch benches (10 samples) at tt and ss, and the layout tests with planted changes. The fixes are in
commits 526e727 and dc11dcd.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **Y1** the drawn sizes differed from the cells' by less than the 1 % that lvs allows
     - mir_l 5.61086 was drawn 5.61, M_LD1/M_LD2 1.72447 × 15.6953 as 1.72 × 15.7, cmp_pair_w 2.7032
       as 2.70 (``signoff extract``); a schematic with R_L4 +0.94 % and M_TAIL's L +0.9 % against the
       same GDS passed lvs. In benches/bias.sp 1 % more current in M_PL moves V_os by +1.7 mV
     - medium
     - 526e727: the renderer puts every mosfet's W and L and every MiM's W and L on the 0.01 µm grid
       that the generators draw, and the layout writer refuses a size off that grid. 01d2477: no device
       is split any more (row F1), so every drawn finger has the netlist's W exactly
     - tests/test_layout.py (a W or L off the grid fails), tests/test_render.py (the committed cells
       are the renderer's output); the extracted W and L of vco_ota, vco_vi and vco_cmp at dc11dcd
       equal the cells' (``signoff extract signoff/vco.toml vco_ota vco_cmp vco_vi``)
   * - **Y2** M_TAIL left M_REF, its partner in the duty ratio
     - vco_ota's nfet row was ``DUM_L M_TAIL M_REF DUM_R``, now ``DUM_L M_REF DUM_R``, with M_TAIL in
       another cell. I_up comes from M_REF, so half of the copy of I_T is still outside the
       common-centroid pair, and mismatch sampling cannot see a gradient between cells
     - medium
     - 01d2477: M_REF moved into vco_vi (its drain is the new port iref, the up mirror's reference),
       and M_SINK, M_TAIL and M_REF of two W = 1 fingers each share one centroid in the row
       ``DUM_L M_SINK M_TAIL M_REF M_REF M_TAIL M_SINK DUM_R``. The iref net joins tail in the spec's
       route allowance (10 fF each) until the top cell is drawn; it carries a constant current, so its
       wiring adds no charge to vcap
     - tests/test_layout.py (the three share a centroid between dummies); ``signoff run
       signoff/vco.toml --only drc,lvs`` on the cells of 647a9cd (PASS); the extracted-cells runs of
       row F1
   * - **Y3** the bias sources that set V_os were not matched
     - ``psrc1: DUM_L M_PA M_PB M_PL M_PL DUM_R``, ``psrc2: DUM_L M_PL M_PL M_PN DUM_R M_PCB``; the
       tests passed with the bias dummies dropped and with M_OA/M_OB placed A B
     - medium
     - 526e727: ``DUM_L M_PL M_PA M_PL M_PL M_PB M_PL DUM_R``, so M_PA, M_PB and M_PL share a centroid;
       M_PN between dummies
     - tests/test_layout.py (the bias rows' orders, centroids and dummies)
   * - **Y4** nothing checked that Q_1 is the centre unit of the pnp array
     - the emitter vias shifted by one row: tests, drc and lvs all passed with Q_1 on row 3
     - medium
     - 526e727: a test reads the array's via1 boxes
     - tests/test_layout.py (net a's only via on the centre unit, 24 e2 vias elsewhere; fails with the
       shifted vias)
   * - **Y5** the cells were re-rendered but the sizing report describes the cells of 3b43815
     - tune at tt 27 °C: f at 1.3 V 220.89 → 219.61 kHz (−0.6 %, the ladder's wider window), at ss
       −40 °C 171.32 → 170.30 kHz; the M_TAIL move reorders the mismatch draws
     - medium
     - the cell headers name ``gibsize render`` and the report whose sizes they carry; the rows of the
       committed cells are those of the CI run in *The oscillator vco*, section "Where each row
       stands". The sizing report is not re-made until the next sizing run
     - the CI run of dc11dcd (kit reading) and the silicon-reading run on the cells of dc11dcd, both in
       *The oscillator vco*, section "Where each row stands": every binding row met, the tightest
       f_at_vctrl_max at 144.6 kHz (+3.3 %) against the report's 145.6 kHz
   * - **Y6** the sizer's area estimate is 4.5 times below the drawn cells
     - drawn 25 996 µm² for the four cells at 637e295 (26 029 µm² in the CI run of dc11dcd, signoff's
       CELL.area_um2) against 5 754 µm² from the sizer's device area × 1.33; vco_vi (4 088 µm²) is
       over its 4 000 µm² budget
     - medium
     - none yet: the estimate is the sizer's, and sizing on drawn cells is a later issue
     - open (pending row gibsize:miss:area_estimate)
   * - **Y7** ``gibsize render`` filled a variable missing from the report with the template's default
     - a report without its r_vi_l row gave R_VI = 247.97 µm (the default) against 282.35, exit 0
     - medium
     - 526e727: every variable that the spec searches must be in the report
     - tests/test_render.py (a report without r_vi_l fails and writes nothing)
   * - **Y8** the ladder's ratio is not a count of equal units, and the matched resistors are not
       interleaved
     - each bent device carries its own ends and bends: the ladder's fractions differ from 5 : 5 : 4 : 7
       by +0.10, +0.10, +0.65 and −0.52 %; R_1A/R_1B and the ladder are side by side; R_0 had no dummy
     - low
     - the notes give the ratio as that of the extracted l, which the cells and the simulation carry;
       the generator draws no interleaved pair of bent devices. 526e727: dummies beside R_0, R_T and
       R_PCB. The dummies are two segments, the fewest that a bent device has
     - tests/test_layout.py (the ladder's segments, its dummies and R_0's)
   * - **Y9** the drawn-length rule could pick many short segments
     - 51.34 µm was drawn as 11 segments of 4.44 µm, outside the measured 10 … 25 µm
     - low
     - 526e727: segments of 10 … 25 µm only; a length that no such device extracts is moved to the
       nearest with the fewest segments
     - tests/test_layout.py (51.34 µm keeps 3 segments; 21.32 µm is refused)
   * - **Y10** the GDS rule did not depend on the netlist reader and the plan loader
     - ``make -q build/gds/vco_vi.gds`` said up to date after gibsize/netlist.py and gibsize/design.py
       changed
     - low
     - 526e727: both are prerequisites of build/gds/%.gds
     - tests/test_make.py (``make -q`` finds the GDS stale after each of the cell, the plan, the
       netlist reader and the plan loader changes)

Review of the layout rules
==========================

One reviewer of *Design review of the plan* read the committed cells of 0fe062a and their extracted
netlists and ran transition benches with capacitors added on the comparator's nodes and two mismatch
decks. Severity is the review's own.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **W1** 10 fF of wiring a comparator node leaves the transition loss over 5 %
     - transition bench at VCTRL = 1.3 V: +10 fF on o2 gives 5.42 % at tt 27 °C and 6.49 % at
       ss_lowrc 85 °C, +10 fF on each of nine nodes 6.92 %, against 3.39 and 4.21 % on the schematic
     - high
     - open: node budgets from a sensitivity run and the loss judged on the extracted cells belong to
       the repairs of compact cells and of the comparator, which are not built yet
     - open
   * - **W2** o2 cannot be drawn small enough, and current cannot buy it back
     - o2 has seven terminals on both rows; absorbing 10 fF needs cmp_out_m ≥ 4, which takes the supply
       current from 8.33 to about 10.4 µA at ff 85 °C
     - high
     - open: the comparator change that makes o2 fast in the circuit is not built yet
     - open
   * - **W3** m on a kit mosfet does not reach the kit's mult
     - tt_mm, W = 1 L = 5.61: σ(I)/I 3.95 % with m = 2, 2.59 % for two instances, 2.76 % with m = 2
       mult = 2; every m > 1 device of the schematic showed one finger's mismatch
     - medium
     - 01d2477: the renderer writes mult = m on every mosfet and pnp of more than one unit, and
       refuses a template that writes it itself; 77b98cb: the MiM C_T too, with mult = m in place of the
       mf of 01d2477, which the kit's combined models do not read; the netlist reader refuses mf and a
       mult that does not count m's units, m = 1 included (91c0ff9, 77b98cb)
     - tests/test_mismatch_count.py: 100 fixed-seed copies of each case in one ``op`` at tt with the
       mismatch switch on (seed 5): an nfet of m = 4 as rendered has σ/mean 1.81 % against 1.74 % for
       four instances (ratio 1.04), m = 4 alone 3.58 % (ratio 2.06, √4 = 2); a pnp of m = 24 0.054 %
       against 0.054 % (ratio 1.00), m = 24 alone 0.234 % (ratio 4.36); the band is ±3/√99 on the
       ratio. tests/test_layout.py (the reader's refusals). The mismatch bench before and after: row F1
   * - **W4** the no-split rule breaks the template and leaves M_REF on another finger
     - M_SINK/M_TAIL, M_EAP/M_EAN and M_OA/M_OB were split, ota_ld_m = 1 or 3 could only be drawn
       split; M_SINK/M_TAIL at W = 1 m = 2 beside M_REF at W = 2 m = 1 gave nominal duty 46.1 %
     - medium
     - 01d2477: the variables of a mirror are a finger width on the 0.01 µm grid and a finger count
       (mir_w, mir_m; ota_ld_m takes the step 2 of the spec), M_SINK, M_TAIL and M_REF are two W = 1
       fingers each in one common-centroid row, M_EAP/M_EAN two W = 1 and M_OA/M_OB two W = 2 fingers;
       the layout writer refuses an odd m in a common-centroid row and any drawn finger that differs
       from the netlist
     - tests/test_layout.py (the committed cells draw exactly the schematic's fingers; a patch to a
       copy of the writer that splits each finger of a common-centroid row is refused in vco_vi,
       vco_ota and vco_bias; an odd ota_ld_m is refused), tests/test_spec.py (a count off its step is
       refused); the extracted-cells runs of row F1
   * - **W5** the tail net crosses cells and dumps a supply-dependent charge on vcap
     - V_tail 0.76 … 1.25 V over 1.62 … 1.98 V; the period moves C_tail·0.3 V/(2·C_T·W), 0.15 % per
       10 fF; a 150 µm route (29 fF) takes 0.45 % of supply shift (hand estimate)
     - medium
     - 01d2477: tail and iref are in the spec's route allowance, 10 fF each (about 50 µm at 0.2 fF/µm
       from vco_vi to vco_ota beside it); the placement of vco_vi beside vco_ota belongs to the top
       cell, which is not drawn yet
     - tests/test_extract.py (the allowance lands on tail and iref in the top); the extracted supply
       run of row F1


Repair of the drawn fingers
===========================

F1 is the finding of the repair issue, tried at review on the committed cells of 0fe062a. F2 … F6 are
the findings of one reviewer who read the specification, *gibsize — architecture* and the change of
commits 01d2477, 647a9cd and 51e365d, and ran ``make views``, ``signoff run signoff/vco.toml --only
drc,lvs``, the fault's patch by hand, ``signoff sim`` of the vi bench and small ngspice decks on a copy
of 51e365d. The extracted-cells runs are those of *The oscillator vco*, section "Fingers as drawn".

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **F1** the schematic simulated other fingers than the layout drew (duty 43 % on the drawn cells)
     - the four cells of 0fe062a extracted under the schematic top, tune at 15 corner-temperatures:
       duty_min 43.34 % at ss_lowrc 85 °C, 6 of 15 below 45 %, 45.69 … 46.13 % at tt 27 °C against
       49.78 … 50.37 % on the schematic; M_SINK and M_TAIL drawn as two W = 1 fingers, M_REF as one
       W = 2 finger
     - high
     - 01d2477: every device written as drawn (rows W3, W4), M_REF beside M_SINK and M_TAIL (row Y2)
     - the extracted-cells tune and supply runs on the drawn cells of 647a9cd: duty 49.20 … 49.99 %,
       within 0.61 point of the schematic at every corner-temperature, every binding and crossing row
       met; tests/test_layout.py (the committed cells draw the schematic's fingers exactly)
   * - **F2** M_PN and M_EATAIL break the rule of one finger width a mirror
     - M_PN (W = 3.5) copies vbp beside M_PA, M_PB and M_PL (W = 2, L = 8): I(M_PN)/I(M_PA) is 1.36 …
       1.38 against the width ratio of 1.75; M_EATAIL (W = 1, L = 20) is on vbp too
     - low
     - none: both are drawn as simulated, and the model and the note take M_PN's ratio as 1.37.
       M_EATAIL has another L, so it is no copy in the matching sense. Making M_PN two W = 2 fingers
       would raise vbn's current by about 46 %, which the supply-current row cannot take unsized
     - tests/test_layout.py (copies of unequal finger width are found; the committed vco_bias is a
       strict expected failure); listed miss gibsize:miss:mirror_finger_width
   * - **F3** bias_l_cut was caught by opens, not by the shorter L
     - the patch of 01d2477 shortened only the generator call, so placement and routes stayed those of
       L = 8 and lvs failed on unmatched nets (pa, pb, pl)
     - medium
     - 91c0ff9: the patch shortens M_PA_1 right after the plan check, so the row is placed around the
       shorter device; lvs of vco_bias then fails with "XM_PA is pfet_01v8 W=2 L=8 in the schematic
       and W=2 L=4 in the layout" (run by hand on a copy)
     - tests/test_layout.py (the patched writer draws L = 4 and moves the next unit); signoff's
       faults check in CI
   * - **F4** the netlist reader took mult without a matching m
     - ``W=1 L=1 m=1 mult=4`` and ``mult=2`` with no m read as m = 1 with no error, so ngspice would
       draw four units' mismatch for one drawn finger
     - low
     - 91c0ff9, 77b98cb: mult must count m's units on every device that gives it, and mf is refused
     - tests/test_layout.py (the reader's refusals)
   * - **F5** vco_vi grows past its area budget
     - vco_vi 4 088 → 5 122 µm² with M_REF and its second finger in the nfet row, against the plan's
       4 000 µm²; the four cells 26 844 µm² against the plan's 20 000 µm² for the whole oscillator
     - low
     - the compact cells (row C1): vco_vi 2 292.1 µm² and the four cells 13 864.1 µm² at 514b2ab
     - signoff's CELL.area_um2 in CI; the sizer's estimate stays a listed miss
       (gibsize:miss:area_estimate)
   * - **F6** the vi bench held M_REF's drain at a fixed 0.55 V
     - with the pump's own diode on iref, iref is 0.30 V at ss −40 °C 1.62 V, VCTRL 1.3 V and 1.00 V
       at ff 85 °C 1.98 V, 0.5 V, where M_REF's copy is 4.7 % high; the bench printed 2.2 % at most
     - medium
     - 91c0ff9: the bench loads M_REF with vco_ota's up-mirror diode and prints the lowest iref
     - benches/vi.sp at ss and ff outside CI (row R3)

Repair of the compact cells
===========================

C1 is the finding of the repair issue, tried at review on the committed cells of 0fe062a. K1 … K6 are the
findings of one reviewer who read the specification, *gibsize — architecture* and the change of branch
i19 (merged as 3570596), and ran the layout writer on 36 sets of sizes within the spec's ranges through
``signoff run signoff/vco.toml --only drc,lvs`` (all pass), ``signoff extract``, 700 random floor
plans through the router with a spacing and connectivity check of its own, and the route tests with
each of the router's guards removed in turn.

.. list-table::
   :header-rows: 1
   :widths: 18 26 8 22 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - **C1** every net ran to a channel at the cell's right edge and back
     - vco_cmp of 0fe062a: a 94 × 63 µm box, 35 … 48 fF on each signal node (dp 48.17, q 44.28, o2
       37.96 fF); transition loss 10.7 … 16.0 % at VCTRL = 1.3 V on the extracted cells
     - high
     - 83641d5 … 91eba1a: each trunk runs from the first to the last pin of its net, trunks share
       tracks by the left-edge rule, nets between channels jump on metal2 within their span, long
       units stand turned; vco_cmp 1 172.1 µm², the four cells 13 864.1 µm² at 514b2ab, every
       comparator node below its earlier wiring (o2 6.46 fF)
     - tests/test_route.py (overlapping spans never share a track in both orders, a one-pin net has
       no trunk, a garbled floor plan names its row, jumpers); signoff's drc, lvs and pex in CI; the
       extracted-cells runs of *The oscillator vco*, section "Compact cells"
   * - **K1** jumpers crossed matched devices unevenly
     - R_1A was crossed by three jumpers and R_1B by two, R_L1 by two and R_L4 by none, one unit of
       M_OA/M_OB, of M_SINK/M_TAIL/M_REF and of M_LD1/M_LD2 each; iref to out coupling rose from 0.38
       to 1.35 fF in vco_ota
     - medium
     - 514b2ab: units of a matched group (common-centroid rows, the ladder, R_1A/R_1B, the bias
       sources, the amplifiers' loads) block jumpers like the MiM and pnp arrays
     - tests/test_route.py (a jumper goes round a matched row and a MiM; fails with the block removed)
   * - **K2** the router's guards could be removed without a test failing
     - with the jumper spacing, the array block, the MiM pad clearance or the trunk stretch removed,
       148 tests passed; signoff caught two of them on the drawn cells
     - medium
     - 514b2ab: tests of the trunk stretch, the spacing of two jumpers and the block of arrays and
       matched groups, each seen to fail with its guard removed. The MiM pad's clearance (CLEAR_PAD)
       still has no test that fails without it
     - tests/test_route.py
   * - **K3** the jumper search gave up 20 µm past the spans
     - 9 of 400 random plans with a MiM row wider than the span between two channels raised "no free
       x for a jumper"
     - low
     - 514b2ab: the search spans the whole width of the rows between
     - tests/test_route.py (a jumper goes round a MiM)
   * - **K4** vcap's jumper runs beside qb's in vco_ota
     - out (vcap) at x = 2.93 µm and qb at 3.385 µm over 1.6 µm; out to qb 0.16 → 0.31 fF, about 0.6 fC
       an edge into C_T
     - low
     - none: the charge is negligible against C_T; the plan's rule to keep vcap off q and qb wires is
       the top cell's, where vcap's route is drawn
     - the extracted-cells runs (vco_ota extracted)
   * - **K5** bias_l_cut drew M_PA_1 unturned
     - the patch called the generator without the unit's turn
     - low
     - 514b2ab: the turn is passed on; lvs of vco_bias still fails on L alone (run by hand on a copy)
     - signoff's faults check in CI
   * - **K6** the comparator now has five rings, and the plan's table of rings lists three
     - rows hys1, hys2, input, pcore and ncore of vco_cmp each have their ring
     - low
     - none here: the guard-ring check and its table are a later issue, which must list all five
     - open
