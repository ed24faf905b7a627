# Equation model of the oscillator

designs/vco/model.py is the designer's model that stage 1 of `gibsize size` searches: plain functions
of the sizes (read from the cells), the corner (R_sheet and C_area from the kit's parameter files), the
temperature, the resistor reading and VCTRL, using the gm/ID tables and the pnp's V_EB tables of
`make lut`. It predicts the frequency, the slope df/dVCTRL and the supply current.

| part | equation | from |
|---|---|---|
| bias core | I_B = V_EB1/R_1 + I_Q, I_Q = (V_EB(I_Q) − V_EB(I_Q/N))/R_0; the ladder carries the pfet copy of I_B | pnp V_EB tables, pfet tables (V_SG of M_PA at I_B) |
| window | each state's divider R_HYS1 + R_HYS2 (+ the transmission gate) bridging its ladder segment | ladder and divider resistances; gates from the tables with body effect |
| V-to-I | I_T = (VCTRL − V_os)/R_VI × (M_TAIL/M_SINK) | V_os = I_L · R_L4 |
| period | f = 1/(1/f₀ + 4·t_d + t_m), f₀ = I_T/(2·C·W) | *Period equation of the relaxation oscillator* (doc/period-equation.md), §2 and §4 |
| t_d | first stage driven by gm·s·t to its balance point, then the second stage slewing half the supply | nfet and pfet tables |
| t_m | the OTA mirror's diode node drifting up by n·U_T·ln(1 + C·W/(C_d1·n·U_T)) while off, and back while on: 2·C_d1·D/I_T | pfet tables (cgg, I_D/gm) |
| supply current | the core's copies, the error amplifier's and the comparator's tails, half the second stage's sink, I_T, (C_load + C_switching)·VDD·f | tables at each device's own W (log-W interpolation) |

Two things the transistor level showed and the model now holds: the kit's mosfets are binned in W, so
the tables are swept at five widths (a W = 1 µm table scaled by W put the vbn current 29 % high and the
supply current 17 % high); and the mirror's turn-off and turn-on (t_m) cost 10 … 15 % of the period
once the sized mirror grew to 4 × (3.4/7.1 µm) — without t_m the model was 10 … 17 % high in f on
those cells (`make check-model` on the first sized cells: FAIL, worst 19.9 %).

## Check against .tran

`make check-model` (gibsize/checkmodel.py) runs the tune bench at tt, ss and ff, 27 °C, on the cells and
compares; each error must lie within 15 %. Run on the sized cells of commit 99d0e9c (the same cells,
model and benches were in the working tree when it ran):

| corner | quantity | model | .tran | error |
|---|---|---|---|---|
| tt | f at 0.5 V | 40.59 kHz | 39.15 kHz | +3.68 % |
| tt | f at 0.9 V | 137.9 kHz | 129.3 kHz | +6.69 % |
| tt | f at 1.3 V | 226.9 kHz | 209.9 kHz | +8.09 % |
| tt | slope 0.5 .. 1.3 V | 232.9 kHz/V | 213.5 kHz/V | +9.10 % |
| tt | idd at 1.3 V | 2.228 uA | 2.107 uA | +5.72 % |
| ss | f at 0.5 V | 31.79 kHz | 30.86 kHz | +3.00 % |
| ss | f at 0.9 V | 108.7 kHz | 102.5 kHz | +6.06 % |
| ss | f at 1.3 V | 179.5 kHz | 166.8 kHz | +7.60 % |
| ss | slope 0.5 .. 1.3 V | 184.7 kHz/V | 170 kHz/V | +8.65 % |
| ss | idd at 1.3 V | 1.936 uA | 1.8 uA | +7.53 % |
| ff | f at 0.5 V | 53.31 kHz | 50.99 kHz | +4.56 % |
| ff | f at 0.9 V | 179.8 kHz | 167.3 kHz | +7.46 % |
| ff | f at 1.3 V | 294.6 kHz | 270 kHz | +9.09 % |
| ff | slope 0.5 .. 1.3 V | 301.6 kHz/V | 273.8 kHz/V | +10.14 % |
| ff | idd at 1.3 V | 2.626 uA | 2.527 uA | +3.91 % |

Last line: `check-model: worst error 10.1 % (ff, slope 0.5 .. 1.3 V); limit 15 %: PASS`. The model is 3 … 10 % high in frequency, most at 1.3 V: the comparator's delay
is underestimated (the goal of 3 % is not reached). The fault model_half_c (tests/faults/model_half_c.patch,
C/2 in the model) makes the same check fail (signoff's faults check, CI).

## Time per point

One `predict` (frequency, and the slope from two more evaluations) took 9.6 ms after the tables were
loaded (52 ms for the first), timed in Python over 200 calls on the hand-sized cells of 3b99b21 with the
machine shared; one tune run (five VCTRL points) of ngspice takes about 68 s (tt 27 °C, the sized
cells, `ngspice -b` of a deck of the tt header, the cells and benches/tune.sp, 07:50 UTC): about 14 s
a point, some 1400 times the model's point with its slope.
