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
compares; each error must lie within 15 %. Run on the sized cells of commit 5441fd3 with the model and
benches of the working tree of b3e6411 (the benches with gear and trtol=1):

| corner | quantity | model | .tran | error |
|---|---|---|---|---|
| tt | f at 0.5 V | 34.44 kHz | 33.16 kHz | +3.87 % |
| tt | f at 0.9 V | 123.2 kHz | 116.9 kHz | +5.40 % |
| tt | f at 1.3 V | 209.8 kHz | 197.5 kHz | +6.25 % |
| tt | slope 0.5 .. 1.3 V | 219.2 kHz/V | 205.4 kHz/V | +6.74 % |
| tt | idd at 1.3 V | 6.312 uA | 6.699 uA | −5.78 % |
| ss | f at 0.5 V | 27.03 kHz | 25.58 kHz | +5.65 % |
| ss | f at 0.9 V | 97 kHz | 90.54 kHz | +7.13 % |
| ss | f at 1.3 V | 165.4 kHz | 153.3 kHz | +7.86 % |
| ss | slope 0.5 .. 1.3 V | 172.9 kHz/V | 159.7 kHz/V | +8.31 % |
| ss | idd at 1.3 V | 5.488 uA | 5.757 uA | −4.67 % |
| ff | f at 0.5 V | 45.37 kHz | 44.38 kHz | +2.25 % |
| ff | f at 0.9 V | 161.8 kHz | 155.7 kHz | +3.91 % |
| ff | f at 1.3 V | 275.1 kHz | 262.8 kHz | +4.68 % |
| ff | slope 0.5 .. 1.3 V | 287.1 kHz/V | 273 kHz/V | +5.18 % |
| ff | idd at 1.3 V | 7.436 uA | 7.951 uA | −6.47 % |

Last line: `check-model: worst error 8.3 % (ss, slope 0.5 .. 1.3 V); limit 15 %: PASS`. The model is 2 …
9 % high in frequency, most at 1.3 V, where it counts 4·t_d of the comparator and nothing of the time the
charge pump takes to settle after an edge; in the sizing run of b811073 the transition bench put the
whole loss at up to 4.75 % of the period at 1.3 V on these cells (*Sizing report: vco*). The supply current is 5 … 7 % low. The goal of 3 % is not reached. With the
benches of b811073 (gear alone) the same check could not run, because the tune run at ss left the rails
(*Review table*, finding S5). The fault model_half_c (tests/faults/model_half_c.patch, C/2 in the model)
makes the same check fail (signoff's faults check, CI).

Known gaps, read from the code and not yet measured against the transistor level:

- The signal current into o2 is taken as k·gm·v with gm of one input device, and the slew current as
  k·I_tail/2. The output stage gets the difference of the two sides, so both may be low by a factor of 2.
  The tracking delay r_o2·C_o2, which holds on most ramps, does not depend on them.
- The lvt devices (the input pair, the threshold switches' pfets) are computed from the standard-Vt
  tables, which hold no lvt device.
- M_TAIL is taken at V_DS = VDD − 0.75 V, where it sits while q is high and its current goes to vdd; the
  down ramp that sets the period has it at vcap (0.6 … 0.9 V).

## Time per point

One `predict` (frequency, and the slope from two more evaluations) took 9.6 ms after the tables were
loaded (52 ms for the first), timed in Python over 200 calls on the hand-sized cells of 3b99b21 with the
machine shared; one tune run (five VCTRL points) of ngspice takes about 68 s (tt 27 °C, the sized
cells, `ngspice -b` of a deck of the tt header, the cells and benches/tune.sp, 07:50 UTC): about 14 s
a point, some 1400 times the model's point with its slope.
