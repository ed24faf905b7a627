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
| period | f = 1/(1/f₀ + 4·t_d + t_m), f₀ = I_T/(2·C·W) | *Period equation of the relaxation oscillator* (docs), §2 and §4 |
| t_d | first stage driven by gm·s·t to its balance point, then the second stage slewing half the supply | nfet and pfet tables |
| t_m | the OTA mirror's diode node drifting up by n·U_T·ln(1 + C·W/(C_d1·n·U_T)) while off, and back while on: 2·C_d1·D/I_T | pfet tables (cgg, I_D/gm) |
| supply current | the core's copies, the error amplifier's and the comparator's tails, half the second stage's sink, I_T, (C_load + C_switching)·VDD·f | tables at each device's own W (log-W interpolation) |

Two things the transistor level showed and the model now holds: the kit's mosfets are binned in W, so
the tables are swept at five widths (a W = 1 µm table scaled by W put the vbn current 29 % high and the
supply current 17 % high); and the mirror's turn-off and turn-on (t_m) cost 10 … 15 % of the period
once the sized mirror grew to 4 × (3.4/7.1 µm) — without t_m the model was 10 … 17 % high in f on
those cells (`make check-model` on the first sized cells: FAIL, worst 19.9 %).

The figures below (model error per corner and quantity; model time per point) are in the section
*Check against .tran*, filled from the run that the section names.
