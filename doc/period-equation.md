# Period equation

The oscillator's frequency and duty, derived step by step for both regimes of the OTA, set against the
reference paper, corrected for the comparator's delays (*Design review of the plan*, finding R5), and tested against
ngspice benches with ideal elements. What was run: the eight benches in §7, through the command named
there. The comparison against the transistor-level `vco` at tt is §8 (through the equation model, which
is this note's equation with the cell's own C, W, I_T and delays).

Symbols (SI units in the equations; the benches print kHz, % and mV):

| symbol | meaning |
|---|---|
| C | timing capacitor (C_T), node v_cap |
| V_mid | centre voltage; the comparator's output is V_sw = V_mid ± V_o |
| R1, R2 | hysteresis divider: R1 from the threshold node x to V_mid (R_HYS1), R2 from x to V_sw (R_HYS2) |
| k | R1/(R1 + R2) |
| W | window, the distance between the two thresholds |
| I_up, I_dn | current the OTA pushes into C while V_sw is high, and pulls out while V_sw is low (I when equal) |
| gm, I_tail | the OTA's small-signal transconductance and its tail current |
| Gm | the OTA's large-signal transconductance over the swing, I/V_o |
| t_dr, t_df | comparator delay: V_sw rises t_dr after v_cap falls through the low threshold, falls t_df after it rises through the high one |

## 1. Thresholds

The comparator's non-inverting input is x, its inverting input v_cap (an inverting Schmitt trigger).

1. The divider carries one current: (x − V_mid)/R1 = (V_sw − x)/R2.
2. Solved for x: x = (R2·V_mid + R1·V_sw)/(R1 + R2), that is x − V_mid = k·(V_sw − V_mid).
3. With V_sw = V_mid ± V_o: x = V_mid ± k·V_o. The high threshold V_H = V_mid + k·V_o holds while V_sw is
   high, the low one V_L = V_mid − k·V_o while it is low.
4. Window W = V_H − V_L = 2·V_o·R1/(R1 + R2).

## 2. Half period and frequency

1. The OTA's inputs are V_sw and V_mid, so its differential input is +V_o or −V_o, constant through each
   half period; it delivers a constant current into C.
2. While V_sw is high, C charges: dv_cap/dt = I_up/C. v_cap climbs from V_L to V_H, passes x, and the
   comparator drops V_sw; x drops to V_L at the same time, and the OTA now discharges C at I_dn/C.
3. A ramp that crosses W at slope I/C takes t = C·W/I. So t_high = C·W/I_up and t_low = C·W/I_dn.
4. With I_up = I_dn = I, each half period is C·2·V_o·R1/((R1 + R2)·I), the period 4·C·V_o·R1/((R1 + R2)·I),
   and

       f = I·(R1 + R2) / (4·R1·C·V_o).

The two regimes of the OTA differ only in I:

- **Linear** (V_o inside the pair's linear range): I = gm·V_o. Step 4 gives
  C·2·V_o·k/(gm·V_o) = 2·k·C/gm per half period, so **f = gm·(R1 + R2)/(4·R1·C)**: V_o cancels.
- **Tail current steered** (V_o well beyond the range over which the pair shares its tail: for a pair in
  weak inversion a few n·U_T, while V_o = 0.25 V in this design): the whole of I_tail goes to one side and
  the mirror turns it into ±I_tail at the output, so I = I_tail and
  **f = I_tail·(R1 + R2)/(4·R1·C·V_o)**. V_o no longer cancels: it must come from the bias core, not from
  VDD. In the cell's five-transistor OTA the sourced current passes through the pfet mirror (M_LD1, M_LD2)
  and the sunk one does not, so the mirror's error appears as I_up ≠ I_dn (§5).
- **Both at once**: define Gm = I/V_o, the large-signal transconductance over the swing ±V_o. Then
  **f = Gm·(R1 + R2)/(4·R1·C)** in every regime; Gm = gm when linear, I_tail/V_o when steered. The bench
  `period_between` (an OTA I = I_tail·tanh(gm·v/I_tail) with gm·V_o = I_tail) lands on
  Gm = I_tail·tanh(1)/V_o = 0.76·gm, not on gm (§7).

## 3. The reference paper's equations (9), (10), (11)

*Design of a Voltage Controlled Oscillator Using BiCMOS* (translated title), section II, has the same
loop: I = gm·0.7 V (its (4), the output clipped at ±0.7 V), thresholds ±0.7·R1/(R1 + R2) (its (6)), R1 to
ground and R2 to the output, as here.

1. Its (9): T1 = 2·(R1/(R1 + R2))·C_L/gm, the time to ramp from −0.7·k to +0.7·k at slope 0.7·gm/C_L. This
   is the half period of §2 with V_o = 0.7 V and I = gm·V_o. It agrees.
2. Its (10), first equality: f_o = 1/(2·T1). It agrees (two half periods).
3. Its (10), closed form: f_o = (1/2)·(gm/C_L)·(1 + R2/R1). Substituting (9) into 1/(2·T1) gives
   gm·(R1 + R2)/(4·R1·C_L) = (1/4)·(gm/C_L)·(1 + R2/R1). **This substitution is the step that differs:** the
   printed form is a factor 2 high; it is 1/(2·T1) evaluated as if (9) had no factor 2.
4. Its (11), R1 = R2: f_o = gm/(2·C_L). The printed (10) would give gm/C_L; 1/(2·T1) with (9) gives
   gm/(2·C_L), and so does §2 (gm·2R/(4·R·C)). So (9), f_o = 1/(2·T1) and (11) agree with each other and
   with this note; only the closed form of (10) is a factor 2 high.
5. Its (24) (section IV) is said to be (22) substituted into (10), yet it carries the leading 1/2 that
   (11) gives when (22) is read with K_n = µ_n·C_ox/2. The scan of (22) and (24) is partly garbled, so this
   is a reading, not a check.

`test_equation_against_the_paper` in tests/test_period_equation.py asserts steps 1 to 4 on the equation.

## 4. The comparator's delays: four per period

Let s_up = I_up/C and s_dn = I_dn/C. The divider hangs on V_sw, so the threshold moves when V_sw moves,
t_d after the crossing, together with the OTA's current.

1. v_cap rises through V_H; V_sw falls t_df later. Meanwhile v_cap keeps rising: it peaks at V_H + s_up·t_df.
2. Likewise it bottoms at V_L − s_dn·t_dr.
3. V_sw is high from its rising edge (v_cap at the bottom) to its falling edge (v_cap at the peak), so each
   ramp crosses the whole swing

       W_eff = W + s_up·t_df + s_dn·t_dr = W + (I_up·t_df + I_dn·t_dr)/C,

   at its own slope: t_high = C·W_eff/I_up, t_low = C·W_eff/I_dn. Written out,
   t_high = C·W/I_up + t_df + t_dr·I_dn/I_up and t_low = C·W/I_dn + t_dr + t_df·I_up/I_dn.
4. With I_up = I_dn: t_high = t_low = C·W/I + t_dr + t_df. Each half period grows by t_dr + t_df, so

       T = 1/f0 + 2·(t_dr + t_df),   f = 1/(1/f0 + 2·(t_dr + t_df)),

   and with t_dr = t_df = t_d, T = T0 + 4·t_d.

Why four, not two: each flip costs its delay twice, once as latency (the ramp runs on past the threshold
for t_d) and once on the way back (it must return over the overshoot s·t_d at the same slope, another
t_d). Two flips a period make 2·2·t_d. A correction of 2·t_d a period counts the latency only. With
t_dr + t_df = 20 ns (the budget in *gibsize — architecture*, §2), 2·(t_dr + t_df) = 40 ns lowers f by
1.3 % at 340 kHz and by 0.56 % at 140 kHz (arithmetic on the equation, not a run).

## 5. Duty

1. duty = t_high/(t_high + t_low) = (C·W_eff/I_up)/(C·W_eff/I_up + C·W_eff/I_dn).
2. C·W_eff cancels: **duty = I_dn/(I_up + I_dn)**, with or without delays, equal or not.

So the delays cancel in the duty outright, not only in its imbalance t_high − t_low. Adding t_dr + t_df to
each half period (step 4 of §4) is exact only for I_up = I_dn; with unequal currents it misses the factors
I_dn/I_up and I_up/I_dn of step 3, and it would pull the duty towards 50 % by adding the same time to both
halves. ngspice sides with step 3: with I_up = 0.5 µA, I_dn = 1 µA, t_dr = 300 ns, t_df = 100 ns, the
additive form predicts 64.29 % and 178.6 kHz; the bench `period_duty_delay` gives 66.67 % (the ramp
ratio) and 170.9 kHz (§7). What moves the duty of fout, then, is the current ratio (the ±I mismatch,
§2) and what lies outside the loop: the output buffer's rise and fall delays shift fout's two edges
differently, changing its high time by their difference. Effects not in this model (an OTA current that
settles after each flip, differently up and down) are not covered here.

## 6. The equation in code

`gibsize.period.period_equation(c, r1, r2, v_o, i_up, i_dn=None, t_dr=0, t_df=0)` returns (f, duty) from
step 3 of §4; the caller supplies I = Gm·V_o for its regime.

## 7. Against ngspice

Benches tests/cases/period_*.sp (project-written inputs; no kit models). Each is a bench, not a cell: the
OTA is a VCCS (`G_OTA`), a tanh or a switched current (`B_OTA`); the comparator is `B_DEC`,
tanh(1e6·(v(x) − v_cap)), followed by a 10 ps lag (R_LAG, C_LAG) and an output `B_OUT` at
V_mid + V_o·v(q); R_HYS1, R_HYS2 and C_T are ideal. ngspice 45's B-source has no delay() ("no such function
'delay'"), so the ideal delay is a lossless line `T` matched at both ends (Z0 = 1 kΩ, its source doubled);
unequal rise and fall delays are two lines, V_sw following the larger (t_dr < t_df) or the smaller
(t_dr > t_df) of the two. Each deck measures f over 10 periods after 2 of start-up, the high time of V_sw
for the duty, and the peak-to-peak swing of v_cap (W_eff of §4). The equation column is computed by
`period_equation` from each deck's own `.param` line.

Integration step. The ramps are straight lines (a constant current into a linear C), which the trapezoidal
rule follows exactly at any step; the error lies in where the solver places each flip. Two choices set
that: the lag gives the solver an edge to refine its step on (in a trial deck, not kept, a lag-free
comparator of gain 1e4/V flipped 1 to 2 steps late, −0.2 % at a 3.5 ns step and a different answer at
each step), and the gain of 1e6/V moves each threshold by ≈ 7 µV (0.002 % of a 0.4 V window; at 1e4/V the
same trial was +0.25 % off for that reason). The maximum step is T0/4000, T0 the period without delay; the
step study below, from the same command, shows every case converging on the equation as the step shrinks
(≤ 0.24 % off at T0/1000, ≤ 0.083 % at T0/4000, ≤ 0.016 % at T0/16000), so T0/4000 leaves a factor > 10
inside the 1 % bound at ≤ 1.2 s of CPU a deck. The lines' breakpoint tolerances are REL = ABS = 0.1: at
0.01 `period_delay` had not finished after 10 s of CPU.

Command: `.venv/bin/python tests/test_period_equation.py` (prints the tables below; 20 s wall, 17 s CPU,
runs each deck at three steps). The asserts are `.venv/bin/python -m pytest -q tests/test_period_equation.py`:
20 passed, 6.4 s user + 1.1 s system CPU. Machine: this one, ngspice 45. Commit: see git log of this file.

| case | regime | f equation (kHz) | f ngspice (kHz) | error | duty equation (%) | duty ngspice (%) | swing equation (mV) | swing ngspice (mV) |
|---|---|---|---|---|---|---|---|---|
| period_linear | VCCS, gm = 1.792 µS, C = 4 pF, R2/R1 = 0.25 | 140.00 | 139.99 | −0.011 % | 50.00 | 50.00 | 400.0 | 399.8 |
| period_steered_a | I_tail = 0.5 µA, C = 3 pF, R2/R1 = 1 | 333.33 | 333.12 | −0.065 % | 50.00 | 50.00 | 250.0 | 250.1 |
| period_steered_b | I_tail = 0.25 µA, C = 5 pF, R2/R1 = 3 | 200.00 | 199.88 | −0.063 % | 50.00 | 50.00 | 125.0 | 125.0 |
| period_between | tanh, gm·V_o = I_tail = 0.5 µA, C = 4 pF, R2/R1 = 0.5 | 142.80 | 142.78 | −0.010 % | 50.00 | 50.00 | 333.3 | 333.2 |
| period_delay | steered 1.075 µA, C = 4 pF, R2/R1 = 0.25, t_dr = t_df = 100 ns | 296.14 | 296.08 | −0.022 % | 50.00 | 50.00 | 453.8 | 453.8 |
| period_delay_split | as period_delay, t_dr = 50 ns, t_df = 150 ns | 296.14 | 296.07 | −0.023 % | 50.00 | 50.00 | 453.8 | 454.0 |
| period_duty | I_up = 0.5 µA, I_dn = 1 µA, C = 4 pF, R2/R1 = 0.25 | 208.33 | 208.16 | −0.083 % | 66.67 | 66.68 | 400.0 | 400.5 |
| period_duty_delay | as period_duty, t_dr = 300 ns, t_df = 100 ns | 170.94 | 170.89 | −0.028 % | 66.67 | 66.67 | 487.5 | 487.7 |

V_mid = 0.8 V and V_o = 0.25 V in every deck. The delay cases tell the two corrections apart:

| case | four delays a period (§4) | two delays a period | ngspice | ngspice against two delays |
|---|---|---|---|---|
| period_delay | 296.14 kHz | 314.79 kHz | 296.08 kHz | −5.94 % |
| period_delay_split | 296.14 kHz | 314.79 kHz | 296.07 kHz | −5.94 % |

| case | step 3 of §4 | t_dr + t_df added to each half | ngspice |
|---|---|---|---|
| period_duty_delay, f | 170.94 kHz | 178.57 kHz | 170.89 kHz (−4.30 % from the additive form) |
| period_duty_delay, duty | 66.67 % | 64.29 % | 66.67 % (+2.39 points from it) |

Step study (f in kHz, error against the equation):

| case | T0/1000 | T0/4000 (the deck) | T0/16000 | equation |
|---|---|---|---|---|
| period_linear | 140.25 (+0.181 %) | 139.99 (−0.011 %) | 139.99 (−0.005 %) | 140.00 |
| period_steered_a | 332.53 (−0.241 %) | 333.12 (−0.065 %) | 333.28 (−0.016 %) | 333.33 |
| period_steered_b | 199.53 (−0.234 %) | 199.88 (−0.063 %) | 200.00 (−0.000 %) | 200.00 |
| period_between | 142.72 (−0.055 %) | 142.78 (−0.010 %) | 142.79 (−0.003 %) | 142.80 |
| period_delay | 296.03 (−0.038 %) | 296.08 (−0.022 %) | 296.12 (−0.007 %) | 296.14 |
| period_delay_split | 295.70 (−0.149 %) | 296.07 (−0.023 %) | 296.13 (−0.004 %) | 296.14 |
| period_duty | 207.92 (−0.197 %) | 208.16 (−0.083 %) | 208.32 (−0.006 %) | 208.33 |
| period_duty_delay | 170.81 (−0.074 %) | 170.89 (−0.028 %) | 170.93 (−0.009 %) | 170.94 |

The pytest file asserts: f within 1 % and duty within 0.5 points of the equation in every case, the swing
within 1 %; the delay cases more than 4 % from the two-delay form; `period_duty_delay` more than 1.5 points
and 3 % from the additive form; `period_between` more than 20 % below the small-signal gm's prediction;
and, for `period_linear` and `period_delay`, that a quarter of the step moves f by less than 0.2 %.

Not covered by these benches: the effects listed at the end of §5; the transistor-level `vco` is §8.

## 8. Against the transistor-level oscillator at tt

The sized cells of commit 5441fd3 at tt, 27 °C. The equation's parts come from the equation model
(designs/vco/model.py at b3e6411: I_T the mean of the pump's up and down copies, W from the ladder and
the divider, C from C_T and the node's parasitics). f₀ is §2's steered regime with the two currents,
and 4·t_d the comparator's delays of §4. The .tran column is the tune bench of `make check-model` on the
same cells (working tree of b3e6411, worst error 8.3 %, PASS).

| VCTRL (V) | I_T (nA) | W (mV) | f₀ (kHz) | 4·t_d (ns) | 1/(1/f₀ + 4·t_d) (kHz) | .tran (kHz) |
|---|---|---|---|---|---|---|
| 0.5 | 121.5 | 224.7 | 34.6 | 118 | 34.4 | 33.16 |
| 0.9 | 439.2 | 224.7 | 125.1 | 118 | 123.2 | 116.9 |
| 1.3 | 755.7 | 224.7 | 215.1 | 118 | 209.8 | 197.5 |

The ideal equation alone (f₀) is 4.3 … 8.9 % above the transistor-level oscillator, and the model's
delay term closes 30 % of the gap at 1.3 V. On the cells of e595bd0 the same comparison gave
3.5 … 8.4 %. The window is smaller than there (224.7 against 310.4 mV), so a fixed delay costs a larger
share of the period.
