# Equation model of the oscillator

designs/vco/model.py is the designer's model that stage 1 of `gibsize size` searches: plain functions
of the sizes (read from the cells), the corner (R_sheet and C_area from the kit's parameter files), the
temperature, the resistor reading and VCTRL, using the gm/ID tables and the pnp's V_EB tables of
`make lut`. It predicts the frequency, the slope df/dVCTRL and the supply current.

| part | equation | from |
|---|---|---|
| device currents | I_D = (I_D/W)·W·m at the device's V_GS, V_DS and V_SB, linear in log W between the grid widths 0.5, 1, 2, 4 and 8 µm, L clamped to 0.15 … 8 µm and scaled as 1/L above 8 µm. Sinks on vbn are taken at M_ND's V_GS for I_N and V_DS = 0.2 V, sources on vbp at M_PA's V_SG for I_B and V_SD = 0.25 V | nfet_01v8 and pfet_01v8 tables (the lvt devices use these too) |
| resistors | R = (R_sheet·(L − 0.0592)/w_eff + 2·188.2/(w_eff + 1.41))/m with w_eff = W − 0.056 − 0.0672·max(0.69 − W, 0), times 1 + tc1·(T − 25) + tc2·(T − 25)² with tc1 = −1.47e-3 − 5e-7·R_sheet, tc2 = 2.7e-6 in the silicon reading | res_xhigh_po model card, R_sheet of the corner |
| timing capacitance | C = C_T + C_gg(M_INN) + 1 fF/µm·W·m of M_UPON and M_DNON, C_T = C_area·(W + dw)·(L + dw)·m | C_area and dw of the corner, nfet table (cgg) |
| bias core | I_B = V_EB1/R_1A + I_Q, I_Q = (V_EB(I_Q) − V_EB(I_Q/N))/R_0, N = m(Q_2)/m(Q_1); I_L, I_N from M_PL, M_PN at M_PA's V_SG (V_SD = 0.23 V); V_os = I_L·R_L4 | pnp V_EB tables, pfet tables |
| window | x_hi = I_L·(R_L2 + R_L3 + R_L4) + I_L·(R_L1 ∥ R_D)·R_HYS1/R_D with R_D = R_HYS1 + R_HYS2 + r_sw_hi; x_lo = I_L·(R_L3 + R_L4) + I_L·(R_L2 ∥ R_D)·(R_HYS2 + r_sw_lo)/R_D with R_D = R_HYS1 + R_HYS2 + r_sw_lo; W = x_hi − x_lo + I_FBS/(k·gm) | r_sw: nfet and pfet of each threshold switch in parallel at V_DS = 50 mV with body effect; I_FBS of M_FBS on vbn |
| V-to-I | I_VI = (VCTRL − V_os)/R_VI, and f = 0 for VCTRL ≤ V_os | R_VI at the corner |
| charge pump | I_dn = I_D(M_TAIL) at M_SINK's V_GS for I_VI and V_DS = VDD − 0.75 V; I_up = I_D(M_REF) at V_DS = VDD − 1.0 V, times (W·m/L of M_LD2)/(W·m/L of M_LD1) | nfet tables; M_SINK at V_DS = V_os |
| period | f = 1/(1/f0 + 4·t_d), f0 = 1/(C·W·(1/I_up + 1/I_dn)) | *Period equation of the relaxation oscillator*, §2 and §4 |
| t_d | t_d = min(t_lin, r_o2·C_o2), t_lin = sqrt(2·C_o2·(VDD/2)/(k·gm·s)) at s = (I_up + I_dn)/(2·C); past t_sat = (I_tail/2)/(gm·s) the rest of C_o2·VDD/2 is charged at k·I_tail/2 | gm = (gm/I_D)·I_tail/2 of M_INN, k = (W·m/L of M_OUTB)/(W·m/L of M_LDN); C_o2 from cgg of M_I2P, M_I2N at VDD/2 plus 1 fF/µm on M_OUTB, M_MRB; r_o2 from gds of M_OUTB, M_MRB at k·(I_tail/2 + I_BLN) |
| slope | df/dVCTRL = (f(VCTRL + 1 mV) − f(VCTRL − 1 mV))/2 mV | two more evaluations |
| supply current | I_DD = I_core + I_EATAIL + I_cmp + I_pump + (C_sw + C_load)·VDD·f, I_core = 2·I_B + I_L + I_N + I_NCB + (V_EB1 − 0.4 V)/R_T | C_sw = 20 fF and C_load = 50 fF (estimates in model.py) |
| comparator current | I_cmp = I_tail + 2·I_BLN + k·(I_tail/2 + 2·I_BLN) + I_FBS/2 | sinks on vbn |
| pump current | I_pump = I_up + I_dn + I_up/2 | the pump's copies above |

The code's comments and history give these reasons for its terms:

- The tables are read at every device's own W because the kit bins its mosfets in W as well as L
  (912c408).
- M_SINK runs at V_DS = V_os and its copies higher, so each nfet copy is taken from the tables at its own
  V_DS rather than from W/L alone (6be66de).
- The mirror time t_m of 912c408 modelled the old OTA's diode node drifting while its mirror was off.
  It was removed in 6be66de, where the up mirror and the down sink were made to run all the time and
  only the switches steer their currents.
- o2 either has left its rail before the crossing, and then follows the ramp r_o2·C_o2 late, or is still
  coming off it on a fast ramp. The shorter of the two delays holds. A static offset moves both
  thresholds alike and drops out of the period.
- M_FB and M_FBS hold o2 low while q is high, so a kick on x as the threshold switches move cannot turn
  q back. o2 can then rise only once k·gm·v (v past the threshold) exceeds the sink, so the model widens
  W by I_FBS/(k·gm) and adds the sink's current for the half period q is high (6453582).
- I_VI flows from the VCTRL source, not from vdd, and is left out of I_DD.
- The silicon reading restores the card's temperature slope, which ngspice drops (*Design review of the
  plan*, finding R12). The kit reading is flat, as every simulation sees it.

## Check against .tran

`make check-model` (gibsize/checkmodel.py) runs the tune bench at tt, ss and ff, 27 °C, on the cells and
compares; each error must lie within 15 %. `python -m gibsize.checkmodel --temp -40` does the same at
−40 °C. Both were run on the sized cells of commit 60a7481 with the model and benches of that commit
(`--jobs 1`, each in its own run folder):

| corner | quantity | model | .tran | error |
|---|---|---|---|---|
| tt | f at 0.5 V | 37.21 kHz | 36.98 kHz | +0.64 % |
| tt | f at 0.9 V | 133.2 kHz | 130.5 kHz | +2.06 % |
| tt | f at 1.3 V | 226.8 kHz | 220.9 kHz | +2.67 % |
| tt | slope 0.5 .. 1.3 V | 237 kHz/V | 229.9 kHz/V | +3.08 % |
| tt | idd at 1.3 V | 6.444 uA | 6.871 uA | −6.21 % |
| ss | f at 0.5 V | 28.72 kHz | 28.51 kHz | +0.74 % |
| ss | f at 0.9 V | 103.1 kHz | 101 kHz | +2.13 % |
| ss | f at 1.3 V | 175.9 kHz | 171.2 kHz | +2.73 % |
| ss | slope 0.5 .. 1.3 V | 183.9 kHz/V | 178.3 kHz/V | +3.13 % |
| ss | idd at 1.3 V | 5.601 uA | 5.923 uA | −5.43 % |
| ff | f at 0.5 V | 49.71 kHz | 49.5 kHz | +0.44 % |
| ff | f at 0.9 V | 177.3 kHz | 173.9 kHz | +1.92 % |
| ff | f at 1.3 V | 301.4 kHz | 293.9 kHz | +2.55 % |
| ff | slope 0.5 .. 1.3 V | 314.7 kHz/V | 305.6 kHz/V | +2.97 % |
| ff | idd at 1.3 V | 7.594 uA | 8.161 uA | −6.95 % |

Last line: `check-model: worst error 7.0 % (ff, idd at 1.3 V); limit 15 %: PASS`. At −40 °C:

| corner | quantity | model | .tran | error |
|---|---|---|---|---|
| tt | f at 0.5 V | 37.65 kHz | 36.9 kHz | +2.02 % |
| tt | f at 0.9 V | 134.3 kHz | 130.5 kHz | +2.92 % |
| tt | f at 1.3 V | 228.6 kHz | 221 kHz | +3.41 % |
| tt | slope 0.5 .. 1.3 V | 238.7 kHz/V | 230.2 kHz/V | +3.69 % |
| tt | idd at 1.3 V | 6.55 uA | 6.836 uA | −4.18 % |
| ss | f at 0.5 V | 29.05 kHz | 28.45 kHz | +2.12 % |
| ss | f at 0.9 V | 104 kHz | 101 kHz | +2.98 % |
| ss | f at 1.3 V | 177.3 kHz | 171.3 kHz | +3.47 % |
| ss | slope 0.5 .. 1.3 V | 185.3 kHz/V | 178.6 kHz/V | +3.73 % |
| ss | idd at 1.3 V | 5.701 uA | 5.903 uA | −3.41 % |
| ff | f at 0.5 V | 50.32 kHz | 49.41 kHz | +1.84 % |
| ff | f at 0.9 V | 178.8 kHz | 173.9 kHz | +2.81 % |
| ff | f at 1.3 V | 303.8 kHz | 294.1 kHz | +3.30 % |
| ff | slope 0.5 .. 1.3 V | 316.9 kHz/V | 305.9 kHz/V | +3.59 % |
| ff | idd at 1.3 V | 7.709 uA | 8.083 uA | −4.62 % |

Last line: `check-model: worst error 4.6 % (ff, idd at 1.3 V); limit 15 %: PASS`. The model is 0.4 … 3.7 %
high in frequency, most at 1.3 V, where it counts 4·t_d of the comparator and nothing of the inverter's
edge or the kick on x (note *The oscillator vco*, section "Transitions at tt 27 °C, VCTRL = 1.3 V"). The
supply current is 3 … 7 % low. The goal of 3 % is met for f at 27 °C. It is missed for the slope (3.0
… 3.7 %), for f at 1.3 V at −40 °C (3.3 … 3.5 %) and for the supply current. Stage 2 of the sizer
calibrates these errors point by point.

On the cells of 647a9cd (every device written as drawn, M_REF in vco_vi) with the model of 51e365d,
`make check-model` gives a worst error of 6.9 % (ff, idd at 1.3 V) and f within +0.35 … +2.69 %, and
`--temp -40` a worst error of 4.8 % (ff, idd at 1.3 V), both PASS. The 27 °C figures moved by at most
0.06 points from those of the cells of 0fe062a run the same way.

Until c5ab216 the model looked the low-Vt devices up in the standard tables. On the cells of 5441fd3 it
then put the window at 0.182 V at ss −40 °C against 0.232 V in the transition bench and f at 1.3 V 32 %
high, while the check at 27 °C read at most 8.3 % (*Review table*, finding S6). The fault model_half_c
(tests/faults/model_half_c.patch, C/2 in the model) makes the check at 27 °C fail (signoff's faults
check, CI).

Known gaps, read from the code and not yet measured against the transistor level:

- The signal current into o2 is taken as k·gm·v with gm of one input device, and the slew current as
  k·I_tail/2. The output stage gets the difference of the two sides, so both may be low by a factor of 2.
  The tracking delay r_o2·C_o2, which holds on most ramps, does not depend on them.
- M_TAIL is taken at V_DS = VDD − 0.75 V, where it sits while q is high and its current goes to vdd; the
  down ramp that sets the period has it at vcap (0.6 … 0.9 V).

## Time per point

One `predict` (frequency, and the slope from two more evaluations) took 9.6 ms after the tables were
loaded (52 ms for the first), timed in Python over 200 calls on the hand-sized cells of 3b99b21 with the
machine shared; one tune run (five VCTRL points) of ngspice takes about 68 s (tt 27 °C, the sized
cells, `ngspice -b` of a deck of the tt header, the cells and benches/tune.sp, 07:50 UTC): about 14 s
a point, some 1400 times the model's point with its slope.
