# The oscillator `vco`

The oscillator turns the biopotential amplifier's output VCTRL (0.5 … 1.3 V) into a square wave fout for
a counter. It is a relaxation oscillator on SKY130: a charge pump charges the timing capacitor C_T with
one copy of a current set by VCTRL and discharges it with another, and a comparator with hysteresis turns
the pump around each time the capacitor voltage vcap reaches one of two thresholds. Every voltage and
current that sets the frequency comes from a pnp bias core and from ratios of res_xhigh_po lengths, never
from VDD.

The signal path, cell by cell:

- vco_bias makes the reference current, the ladder taps vos, vlo, vmid and vhi, and the gate lines vbp
  and vbn of the unit current sources.
- vco_vi sinks I_VI = (VCTRL − V_os)/R_VI from VCTRL through the resistor R_VI. Two copies of its sink
  M_SINK sit beside it on the same gate: M_TAIL sinks the down current from the port tail, and M_REF
  sinks the up mirror's reference current from the port iref.
- vco_ota takes the down current at its port tail and mirrors the reference at iref through a pfet
  mirror as the up current. While q is high the up current charges vcap, while q is low the down
  current discharges it.
- vco_cmp compares vcap with the threshold x. The divider R_HYS1, R_HYS2 places x between vmid and vsw,
  and vsw is vhi while q is high and vlo while q is low, so x sits at x_hi while vcap rises and at x_lo
  while it falls. q is high while vcap is below x.
- vco holds the four cells, C_T on vcap and a two-inverter buffer from q to fout.

A ramp across the window W = x_hi − x_lo at a slope I/C takes C·W/I, so

    f0   = 1 / (C·W·(1/I_up + 1/I_dn))
    f    = 1 / (1/f0 + 2·(t_dr + t_df))
    duty = I_dn / (I_up + I_dn)            (the fraction of the period with q high)

where C is C_T plus the parasitics on vcap, I_up and I_dn are the pump's copies of I_VI, and t_df (t_dr)
is the comparator's delay from vcap rising (falling) through x to q falling (rising) through VDD/2. Each
delay lets vcap overrun its threshold by the slope times the delay, and the next ramp has to come back
over the overrun, so every delay counts twice in a period. A static offset of the comparator moves both
thresholds alike and drops out of the period, so only the sum t_dr + t_df sets f. The derivation and its
checks with ideal elements are in the project's note *Period equation of the relaxation oscillator*, and
designs/vco/model.py evaluates the same equations from the sizes.

## Ports

vco_bias

| port | direction | what |
|---|---|---|
| vdd, vss | supply | 1.62 … 1.98 V |
| vbp | out | gate line of the cascoded pfet sources, one V_SG below vdd |
| vbn | out | gate line of the unit nfet sinks (W=1 L=4), about 0.63 V |
| vos | out | 0.35 V, the V-to-I's reference |
| vlo, vmid, vhi | out | 0.55, 0.80 and 1.05 V unloaded: the comparator's switch levels and centre |

vco_vi

| port | direction | what |
|---|---|---|
| vdd, vss | supply | |
| vctrl | in | VCTRL, 0.5 … 1.3 V, drives I_VI into R_VI |
| vos | in | reference for vx, from vco_bias |
| vbp | in | gate of the error amplifier's tail |
| tail | out | drain of M_TAIL, a copy of M_SINK: the down current of vco_ota |
| iref | out | drain of M_REF, a copy of M_SINK: the reference current of vco_ota's up mirror |

vco_ota

| port | direction | what |
|---|---|---|
| vdd, vss | supply | |
| iref | in | diode node of the up mirror (M_LD1), fed by M_REF of vco_vi |
| tail | in | the down current, from M_TAIL of vco_vi |
| q, qb | in | with q high the up current flows into out, with q low the down current out of it |
| out | in/out | the timing capacitor (vcap) |

vco_cmp

| port | direction | what |
|---|---|---|
| vdd, vss | supply | |
| vcap | in | the timing capacitor, inverting input |
| vmid, vhi, vlo | in | ladder taps: the divider's centre and the two switch levels |
| vbn | in | gate line of the tail, bleed and unit sinks |
| q, qb | out | q is high while vcap is below x, qb is its complement |

vco

| port | direction | what |
|---|---|---|
| vdd, vss | supply | 1.62 … 1.98 V |
| vctrl | in | 0.5 … 1.3 V from the biopotential amplifier |
| fout | out | square wave, buffered for a 50 fF counter input |

## Operating points

The tables in the cell sections below are generated from the committed cells by benches/op_tables.py,
which runs benches/op.sp on the schematic (ngspice 45) at ss −40 °C 1.62 V, tt 27 °C 1.8 V and ff 85 °C
1.98 V, each with its process corner's own R and C, at VCTRL = 0.5 and 1.3 V, each VCTRL in its own
ngspice run. Every run reads the kit's ngspice init, as signoff's runs do.

The deck ramps the supply from 0 V in 10 µs with no initial condition, waits 120 µs (0.5 V) or 100 µs
(1.3 V), and samples every node in the middle of the next q-high and q-low half periods, where vcap is
halfway up or down its ramp. Branch currents are the kit devices' own drain currents
(`@m.xdut.….msky130_fd_pr__nfet_01v8[id]`), so under signoff the bench needs `--schematic`. The corner
headers come from gibsize.corners.

## Bias core (vco_bias)

### How it works

A current-mode bandgap (Banba) sets one current I_B. An OTA forces the two core nodes a and b to the same
voltage, so each core branch carries a CTAT part V_EB1/R_1 through R_1A or R_1B and a PTAT part
V_T·ln(24)/R_0 through the pnp pair (Q_1 one unit, Q_2 24 units under R_0). Cascoded pfet sources on vbp
feed the two core branches, the ladder (4·I_B) and the vbn diode M_ND (1.37·I_B).

The ladder R_L1 … R_L4 is one 0p35 res_xhigh_po strip to vss. With R_tap the ladder's resistance below a
tap, the tap sits at 4·(R_tap/R_1)·V_BG with V_BG = V_EB1 + (R_1/R_0)·V_T·ln 24: a length ratio of one
strip times a bandgap voltage. It is flat in temperature and supply and does not move with the R corner
(±15 %), which moves I_B instead.

The OTA is an nfet_01v8_lvt pair with a resistor tail R_T and a pfet mirror. Its output is vbp, and a 1.8
pF MiM capacitor from vbp to vdd is the dominant pole and keeps vbp one V_SG below vdd through a supply
step. The cascode line vbpc = VDD − V_SG(M_PCB) − I·R_PCB is fed by a sink on vbn. A start-up inverter on
vhi pulls vbp and vbpc low while vhi is low.

### Hand calculation

We take a 0p35 res_xhigh_po at 7.37 kΩ per µm of L (2000 Ω/sq, read from the ladder's operating point).
The lengths below are those the calculation was made with. Since the layout, the cells carry the
lengths of the bent devices as drawn (R_1A and R_1B 1046.45 µm, R_0 142.67 µm, the ladder 53.57, 53.57,
43.07 and 74.57 µm), which moves the taps by less than 0.6 % (the ratio of the summed lengths
below each tap).

- pnp: V_EB of one pnp_05v5 at 0.1 µA is 0.757, 0.619 and 0.494 V at −40, 27 and 85 °C (kit model, tt),
  and dV_EB/dT = −2.0 mV/K at a PTAT current.
- Zero temperature coefficient of I_B: (dV_EB/dT)/R_1 + I_PTAT/T = 0. With I_PTAT = 78.5 nA, R_1 = 2.0
  mV/K · 300 K / 78.5 nA = 7.6 MΩ (L = 1046.6 µm gives 7.71 MΩ), and R_0 = V_T·ln 24 / I_PTAT = 25.85 mV
  · 3.178 / 78.5 nA = 1.05 MΩ (L = 142.7 µm).
- I_B = 0.613 V / 7.71 MΩ + 78.5 nA = 79.5 + 78.5 = 158 nA (simulated 158 nA), and V_BG = I_B·R_1 = 0.613
  + 7.33 · 82.2 mV = 1.216 V.
- N = 24 (a 5 × 5 array with Q_1 in the centre) gives V_T·ln 24 = 82 mV, so the OTA's offset (σ 2.0 mV
  over 30 mismatch samples) moves I_PTAT by 2.4 % instead of 3.7 % with N = 8.
- Ladder: 4·I_B through 223.65 µm of the strip gives vhi = 4 · (223.65/1046.6) · 1.216 V = 1.039 V
  (simulated 1.045 V), the same as 2·I_B through twice the length. The taps follow the lengths: vos =
  74.55/223.65 · vhi = 0.348 V, vlo = 117.15/223.65 · vhi = 0.547 V, vmid = 170.4/223.65 · vhi = 0.796 V.
- Sources: pfet W=2 L=8 (16 µm²). With 5.9 mV·µm / 4 µm = 1.5 mV of V_T mismatch and gm/I ≈ 15 /V, copies
  differ by about 2 %. A unit W=1 L=4 on the same gate carries 1.6 … 1.8 times as much (narrow and
  shorter), so I_B = 0.16 µA gives a unit current of about 0.25 µA. The vbn diode is fed by W=3.5 L=8,
  1.37·I_B, and the ladder by four sources in parallel (M_PL and M_PLC, m=4).
- Cascode line: 0.126 µA through R_PCB (1.91 MΩ) keeps the main sources at V_SD = 0.20 … 0.25 V.
- OTA: R_T = 2.04 MΩ (L = 277 µm) gives a tail of (V(a) − V_GS,lvt)/R_T = 0.2 V / 2.04 MΩ = 0.10 µA,
  independent of the core current. A tail on vbn was tried first and let an over-current state starve the
  OTA (vbn high, tail large, od and vbp collapsing onto the tail node, seen at tt −40 °C in a 0 … 1.98 V
  dc sweep). The pair (two fingers of W=2 L=4 each) runs at 50 nA a side and the loads are W=4 L=16. A
  0.5 nA step into vbp overshoots by 3 … 18 % (ss, tt, ff at −40 and 85 °C). A 0.36 V supply step in 50 ns lifts vos by 40 …
  54 mV, back within 0.3 mV after 3 µs and 0.02 mV after 8 µs.
- Supply: 2·I_B (core) + 4·I_B (ladder) + 1.37·I_B (vbn) + 0.126 µA (cascode line) + 0.10 µA (OTA) = 7.37
  · 0.158 + 0.226 = 1.39 µA at tt 27 °C (simulated 1.39 µA).
- Area (device areas): 25 pnp × 44.89 = 1122 µm², res_xhigh_po 0.35 × 2995 µm = 1048 µm², mosfet W·L·m
  348 µm², MiM 900 µm²: 3419 µm².

The OTA's offset, the step into vbp and the supply step were simulated on the bias core of commit
c81f7eb, before the ladder carried 4·I_B, and were not repeated.

### Operating point

The figures of this section come from benches/bias.sp on the working tree of c7a832c, with vco_bias
rendered from the template, run as
`signoff sim signoff/vco.toml bias --schematic -j 1 --at temp=-40,27,85` with the bench added to a copy
of signoff/vco.toml. Under signoff's ngspice settings (ngbehavior=hsa) ngspice 45 solves every point of a
dc sweep as a new operating point, so the sweep loses the continuation from the dead state that the bench
relies on. 14 of the 15 runs ended on non-physical points (node voltages of kV and more), for this cell
and for the earlier vco_bias (before c7a832c) alike. We therefore ran the decks that signoff wrote again with ngspice 45
alone, from signoff's .spiceinit less the line ngbehavior=hsa. This route gives the earlier bench figures
of the earlier vco_bias (before c7a832c) digit for digit, and where a run under hsa converged at 1.8 V (12 of 15) the
taps agree within 0.02 mV and the unit currents within 3 nA. The branch currents come from a probe deck
of our own run the same way, the bench's fixture with zero-volt meters in the branches of a copy of the
cell.

At tt 27 °C, 1.8 V, with the comparator's 2 + 2 MΩ divider across vmid and vhi:

| quantity | value |
|---|---|
| I_B per core branch | 0.158 µA |
| V(a) = V(b) | 0.613 V |
| ladder, vbn diode, cascode line, OTA tail | 0.634, 0.216, 0.126, 0.100 µA |
| start-up branch | 0.3 nA |
| cell supply | 1.39 µA |
| vos, vlo, vmid | 0.3483, 0.5473, 0.7960 V |
| vhi | 1.0447 V unloaded, 1.0224 V with the divider |
| vbp, vbn | VDD − 1.124 V, 0.628 V |
| unit pfet W=1 L=4 on vbp, unit nfet W=1 L=4 on vbn | 0.263 µA, 0.231 µA |

Against the earlier vco_bias (before c7a832c) (2·I_B through 447.3 µm) in the same runs, the taps are lower by 0.07
(vos), 0.14 (vlo), 0.21 (vmid) and 0.28 mV (vhi unloaded) at every corner-temperature, and the cell
draws 0.27 … 0.37 µA more.

Over the nine corner-temperatures (tt, ss and ff with their R and C, at −40, 27 and 85 °C):

| quantity | range |
|---|---|
| vos | 0.3463 … 0.3492 V |
| vmid − vlo | 0.2472 … 0.2493 V |
| vos over VDD 1.62 … 1.98 V | 0.15 … 0.42 mV |
| vmid − vlo over VDD 1.62 … 1.98 V | 0.11 … 0.30 mV |
| cell supply | 1.19 … 1.69 µA (largest at ff −40 °C, top of the supply range) |
| unit pfet, unit nfet | 0.22 … 0.32 µA, 0.20 … 0.28 µA |
| vhi lowered by the 2 + 2 MΩ divider | 19.0 … 25.3 mV |

At the crossings ss_lowrc and ff_highrc the figures stay in these ranges, except vos at 0.3462 V
(ss_lowrc 85 °C), the two line figures at 0.45 and 0.32 mV (ss_lowrc −40 °C) and the unit nfet at 0.19
µA (ff_highrc 85 °C).

### Headroom

V_SD or V_DS of each device in V, with the simulated V_DSsat in brackets, on the operating point reached
by a 0 → VDD dc sweep with the bench's divider (a probe deck like the one above, working tree of
c7a832c):

| device | role | ss −40 °C 1.62 V | ff 85 °C 1.98 V |
|---|---|---|---|
| M_PA | core source | 0.246 (0.109) | 0.220 (0.156) |
| M_PAC | core cascode | 0.626 (0.115) | 1.269 |
| M_PL | ladder source | 0.246 (0.109) | 0.220 (0.156) |
| M_PLC | ladder cascode | 0.353 (0.116) | 0.741 |
| M_PN | vbn source | 0.227 (0.099) | 0.195 (0.140) |
| M_PNC | vbn cascode | 0.711 | 1.201 |
| M_NCB | cascode-line sink | 0.141 (0.080) | 0.715 |
| M_OA | OTA input, diode side | 0.187 (0.035) | 0.863 |
| M_OB | OTA input, output side | 0.149 (0.035) | 0.776 |
| a | V_EB of Q_1 | 0.748 | 0.491 |
| vbn | V_GS of M_ND | 0.682 | 0.585 |
| OTA tail | across R_T | 0.249 | 0.161 (93 nA) |
| vhi | with the divider | 1.021 | 1.020 |

At ss −40 °C the unit pfet's V_SG is 1.22 V, the lvt pair's V_GS 0.50 V and the diodes M_PCB, M_OL1 take
1.23 and 1.18 V. The tightest margin is M_NCB's, 61 mV above V_DSsat. At ff 85 °C the unit pfet's V_SG is
1.04 V and the lvt pair's V_GS 0.33 V. M_PL has the core source's V_SD, and M_PLC has 20 and 16 mV less
than on the earlier vco_bias (before c7a832c), because the divider now pulls vhi down by half as much.

### Start-up

In the dead state every current is zero and vhi = 0. M_SUP (pfet W=0.5 L=20, gate vhi) then holds su at
VDD, M_SUD (nfet W=1 L=4, gate vhi) is off, and M_SUI and M_SUI2 pull vbp and vbpc to vss, so every
source conducts. The inverter trips at vhi = 0.55 V (ss −40 °C 1.62 V) … 0.65 V (ss −40 °C 1.98 V) and
0.51 … 0.58 V at 85 °C (dc sweep of the inverter alone). With the pnps still off the core nodes sit at
R_1/(4·R_ladder)·vhi = 1.17·vhi = 0.60 … 0.76 V, where the pnps conduct and the OTA is inside its input
range, so the OTA takes over. The live vhi (1.0 V) is at least 0.35 V above the trip, and M_SUP then
leaks 0.3 pA at ss −40 °C 1.62 V and 25 nA at ff 85 °C 1.98 V (V_SG = 0.98 V). A first start-up that
released on vbn instead of vhi had a stuck state at −40 °C between 1.3 and 1.7 V in a 0 … 1.98 V dc sweep
(core at 80 nA, pnps off, V(a) = V(b) = 0.39 V below the OTA's input range).

We proved start-up with a VDD ramp from 0 to 1.62 or 1.98 V in 10 µs, no initial condition and a
transient without uic, at tt, ss and ff and −40, 27 and 85 °C: vos is within 5 % of its final value 5.8 …
8.0 µs after the ramp starts, and the final vos equals the dc value. A 1 ms ramp gives the same. With
M_SUI and M_SUI2 removed the 10 µs ramp stays dead (vos below 6 µV) at every point, so the transient does
not start from a lucky operating point. These runs were made at commit c81f7eb, before the mosfets
carried drain and source areas and before the ladder carried 4·I_B, and were not repeated. On the working
tree of c7a832c a probe of the cell alone (the bench's divider, the same 10 µs ramps and 18 points, under
signoff's ngspice settings) starts at every point and stays dead without M_SUI and M_SUI2, and its vos
settles 0.1 … 0.6 µs later than the earlier vco_bias (before c7a832c) in the same probe. The oscillator's startup row
(benches/startup.sp) covers the cell as it is now.

### Open points

- A 2 + 2 MΩ divider across vmid and vhi (the load of benches/bias.sp, 57 nA) pulls vhi down by 19 … 25
  mV, and with q low it pulls vmid down as much. That is about half of the 35 … 46 mV of the earlier vco_bias
  (before c7a832c), because each segment has half the resistance. Less than 5 mV would need a ladder segment of
  80 kΩ (3 µA) or buffers. vos and vlo move by less than 0.01 mV, and with R_HYS1 = R_HYS2 the threshold
  window equals (vhi − vlo)/2 of the unloaded ladder within 0.1 mV at every corner (benches/bias.sp,
  vhi_load_mv and thr_window_v), because the ladder is fed by a current and the divider only re-shares
  the current of the segment it bridges. For other ratios the model's window() gives x_hi and x_lo with
  the loading. The divider of the cells of e595bd0 is smaller (R_HYS1 + R_HYS2 = 1.53 MΩ at tt) and
  pulls vhi with q high and vmid with q low down by 51 mV at tt (0.994 and 0.745 V against 1.045 and
  0.796 V unloaded),
  where the earlier vco_bias (before c7a832c) loses 84 mV (probe deck of our own with the kit's R_HYS1 and R_HYS2 of
  vco_cmp, run as the tables above).
- The divider's current reverses at every edge of q, because its lower end moves between vhi (q high) and
  vlo (q low). In a slow decision q also lingers near VDD/2, where both transmission gates conduct and
  short vhi to vlo through the ladder. With segments of 0.79 MΩ (R_L1, R_L2) the taps were still settling
  at the upper decision and q made extra edges there (supply_shift 54.1 % at ss −40 °C and 98.3 % at
  ff_highrc −40 °C, *Review table*, section "Found by the sizing run of ba1f4fa and its CI run", finding
  S1). This is why the ladder now carries 4·I_B through half the lengths (R_L1 … R_L4 = 53.25, 53.25,
  42.6 and 74.55 µm then, 53.57, 53.57, 43.07 and 74.57 µm as drawn). The tap voltages stay, and the segments and the strip's own capacitance to the
  substrate halve. In a probe of the cell alone, with the divider's lower end moved from vhi to
  vlo and back by ideal switches in 1 ns, vmid, vlo and vhi settle within 1 mV in 0.24 … 0.41 µs against
  0.53 … 0.85 µs on the earlier vco_bias (before c7a832c) (tt 27 °C, ss −40 °C and ff_highrc −40 °C, run as the tables
  above). The first kick of vlo, charge from the switched node, is larger (162 against 123 mV) and decays
  within the same times. Whether the extra edges are gone is for the supply_shift rows of the whole
  oscillator, which we did not run.
- benches/bias.sp is not a bench of signoff/vco.toml, and under signoff's ngspice settings its dc sweeps
  end on non-physical points (see Operating point). It needs sweeps that hold without continuation
  before CI can run it.
- Mismatch (tt, 30 samples, the kit's mismatch models): σ(vos) = 13.5 mV (3.9 %) and σ(vhi − vlo) = 3.9
  %, fully correlated, mostly the ladder's copy against the core's pfets and the OTA's offset. A vos
  error moves I_VI most at VCTRL = 0.5 V, where VCTRL − V_os is only 0.15 V. These figures predate the
  ladder of 4·I_B, whose copy is now four sources instead of two, and were not repeated.

## V-to-I (vco_vi)

### How it works

VCTRL touches nothing but R_VI. A pfet-input error amplifier (M_EAP on vx, M_EAN on vos, tail M_EATAIL on
vbp, nfet mirror M_EAL1 and M_EAL2) holds R_VI's far end vx at vos by driving the sink M_SINK, so VCTRL
sinks I_VI = (VCTRL − V_os)/R_VI. The amplifier's output vgn, a node inside the cell, is the gate of
M_SINK and of its two copies for the charge pump, M_TAIL (drain at the port tail) and M_REF (drain at
the port iref). C_C (MiM, vgn to vx) is the Miller capacitor of the two-stage loop: the amplifier, then
M_SINK with R_VI as its load.

M_SINK, M_TAIL and M_REF are equal, two fingers of W = mir_w = 1 µm at L = mir_l each (mir_m = 2), and
are placed as one common-centroid group in a single row, DUM_L M_SINK M_TAIL M_REF M_REF M_TAIL M_SINK
DUM_R. Their ratios set f and the duty, so a gradient across the row must drop out of both.

### Hand calculation

The sizes are those of the cells of 647a9cd (R_VI L = 282.35 µm, M_SINK two fingers of W=1 L=5.61 µm,
M_EAP and M_EAN two fingers of W=1 L=2 µm each), and the simulated figures are from the op table below.

- R_VI = 2000 Ω/sq · (L − 0.059)/0.271 µm (the 0p35 strip's effective width) + heads = 2.083 MΩ at tt for
  L = 282.35 µm, so I_VI = (1.3 − 0.348)/2.083 MΩ = 0.457 µA at VCTRL = 1.3 V and 0.073 µA at 0.5 V
  (simulated 0.4567 and 0.0727 µA).
- M_EATAIL is W=1 L=20 on vbp, a fifth of a unit: 0.050 µA at tt, so each input carries 25 nA in weak
  inversion and gm_ea = 0.44 µS.
- M_SINK (two fingers of W=1 µm, L = mir_l = 5.61 µm) has gm_sink = 7.0 µS at 1.3 V and 1.6 µS at 0.5 V,
  so the second stage's gain gm_sink·R_VI is 14.6 and 3.2.
- C_C = 22 × 22 µm of MiM = 0.98 pF. Unity gain falls at gm_ea/(2π·C_C) = 71 kHz. The right-half-plane
  zero gm_sink/(2π·C_C) lies at 1.14 MHz (1.3 V) and 0.25 MHz (0.5 V), where it costs about 4° and 16° at
  unity gain. The output pole gm_sink/(2π·C_vx), with C_vx a few tens of fF (M_EAP's gate and R_VI's own
  capacitance), lies in the MHz, far above unity gain.
- The loop is slower than the oscillator at 1.3 V (169 … 295 kHz). Each q edge steps dn, the drain of
  M_TAIL, by up to 0.5 V, against 0.1 mV on iref, the drain of M_REF, and the kick reaches vgn through
  the gate-drain capacitance (3.6 … 6.0 mV peak to peak in the table). By mid-ramp vgn is back within
  0.02 mV of its level in the other half.

### Operating point and headroom

At ss −40 °C 1.62 V the pair's sources sit 0.215 V below vdd, 86 mV above M_EATAIL's V_DSsat, the
cell's tightest margin. M_SINK runs at V_DS = V_os = 0.35 V at every corner, at least 0.21 V above its
V_DSsat. The headroom of M_TAIL and M_REF is set by the charge pump and is given with it.

<!-- op table VCO_VI -->
Generated by `python benches/op_tables.py --write doc/vco.md` from the cells of commit 647a9cd with gibsize of commit 51e365d (ngspice 45, schematic).

| | ss -40 °C 1.62 V, 0.5 V | ss -40 °C 1.62 V, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt 27 °C 1.8 V, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff 85 °C 1.98 V, 1.3 V |
|---|---|---|---|---|---|---|
| I_VI (µA) | 0.0630 | 0.3969 | 0.0727 | 0.4567 | 0.0867 | 0.5384 |
| vx − vos (mV) | 0.10 | -0.03 | 0.07 | 0.03 | 0.03 | 0.13 |
| vgn (V) | 0.614 | 0.697 | 0.549 | 0.647 | 0.495 | 0.608 |
| vgn, q low − q high (mV) | 0.02 | 0.02 | 0.01 | 0.01 | -0.00 | -0.01 |
| vgn, kick at the edges, peak to peak (mV) | 6.0 | 3.6 | 5.8 | 3.6 | 5.7 | 3.6 |
| error amplifier tail (µA) | 0.0400 | 0.0400 | 0.0495 | 0.0495 | 0.0589 | 0.0589 |
| gm of M_EAP (µS) | 0.437 | 0.438 | 0.438 | 0.438 | 0.465 | 0.465 |
| gm of M_SINK (µS) | 1.613 | 7.170 | 1.557 | 7.031 | 1.595 | 7.210 |
| M_SINK V_DS = vx (V) | 0.349 | 0.349 | 0.348 | 0.348 | 0.346 | 0.346 |
| M_SINK V_DSsat (V) | 0.047 | 0.087 | 0.060 | 0.111 | 0.072 | 0.134 |
| M_EATAIL V_SD (V) | 0.215 | 0.215 | 0.473 | 0.473 | 0.717 | 0.717 |
| M_EATAIL V_DSsat (V) | 0.129 | 0.129 | 0.163 | 0.163 | 0.194 | 0.194 |
| M_EAP V_SD (V) | 0.815 | 0.815 | 0.805 | 0.805 | 0.802 | 0.802 |
| M_EAN V_SD (V) | 0.792 | 0.708 | 0.778 | 0.680 | 0.768 | 0.655 |
| M_EAL1 V_DS (V) | 0.590 | 0.590 | 0.522 | 0.522 | 0.462 | 0.462 |

## Charge pump (vco_ota)

### How it works

M_TAIL and M_REF sit in vco_vi with M_SINK and are copies of it on vgn (two fingers of W=1 µm at
L = mir_l), so each carries I_VI. M_REF sinks the reference current from the port iref, the node of the
pfet diode M_LD1, and M_LD2 mirrors it into the node up: that is the up current. M_TAIL sinks the down
current from the port tail. Four switches steer the two currents, and neither ever stops:

| q | up current (from vdd through M_LD2) | down current (into M_TAIL) |
|---|---|---|
| high | through M_UPON (pfet, gate qb = 0) into out | from vdd through M_DNOFF (nfet, gate q = vdd) |
| low | through M_UPOFF (pfet, gate q = 0) to vss | from out through M_DNON (nfet, gate qb = vdd) |

Because M_LD1 always carries I_ref and M_LD2 always carries I_up, the mirror's gate iref never moves (it
stays within 0.1 mV between the halves) and no gate capacitance has to be recharged at an edge. The
former cell steered an nfet pair whose pfet mirror turned off in every half period and took time to turn
back on.

The up switches work as cascodes. Whichever of M_UPON and M_UPOFF conducts has its gate at 0 V, so up
sits one V_SG of a switch above ground in both halves (0.94 … 1.18 V) and moves by only 3.2 … 5.9 mV, so
M_LD2 sees the same V_SD in both halves. At the top of the ramp M_UPON has up − x_hi across it, least
where up is lowest: 18 mV at ff 85 °C, 0.5 V, and 0.09 … 0.25 V at the other points (up at mid-ramp, x
with q high). When M_UPON runs short of V_SD, up follows vcap, which M_LD2, still saturated, does not
notice. The down side is not symmetric. With q high M_DNOFF is a source follower that holds dn one V_GS
below vdd, but with q low M_DNON's drain (vcap, 0.6 … 0.9 V) is below its gate minus V_T, so it conducts
in triode and dn follows vcap within a few mV. dn therefore moves by 0.03 … 0.50 V between the halves,
and M_TAIL's current changes by 0.1 … 3.3 % with it (most at ff 85 °C, 0.5 V). Only the q-low value sets
the period, because with q high the down current goes to vdd.

### Hand calculation

- Currents: I_dn = I_VI·(W/L)_TAIL/(W/L)_SINK and I_up =
  I_VI·((W/L)_REF/(W/L)_SINK)·((W·m/L)_LD2/(W·m/L)_LD1), both 1:1. The copies do not run at M_SINK's V_DS
  (0.35 V). M_TAIL sits at vcap with q low, so channel-length modulation puts I_dn 1.9 … 4.6 % above
  I_VI. M_REF sits at iref, one V_SG of the pfet diode below vdd, and the long M_LD1 (two fingers of
  W=1.72 L=15.70 µm) needs 0.98 … 1.32 V, so iref ranges from 0.30 V (ss −40 °C, 1.3 V) to 1.00 V
  (ff 85 °C, 0.5 V). I_ref is therefore 0.4 % below I_VI at ss −40 °C, 1.3 V and up to 4.7 % above it at
  ff 85 °C, 0.5 V. M_LD2 sits at a smaller V_SD than its diode except at ff 85 °C, 0.5 V, and passes up
  to 0.5 % less than I_ref (ss −40 °C) and 0.03 % more at that point. I_up ends 0.8 % below to 4.7 %
  above I_VI, and I_dn/(I_up + I_dn) is 49.62 … 50.98 % (table), highest at ss −40 °C, 0.5 V, where the
  two errors part most.
- Up current's path: vdd, M_LD2, up, then M_UPON into vcap (q high) or M_UPOFF into vss (q low).
- Supply: M_LD1 carries I_ref all the time, M_LD2 carries I_up all the time, and M_DNOFF draws I_dn from
  vdd only while q is high (with q low the down current comes out of C_T). The cell therefore draws I_ref
  + I_up + I_dn/2 = 2.5·I on average, and the table gives 2.51 … 2.62·I_VI.
- Duty: t_high = C·W/I_up and t_low = C·W/I_dn, so duty = I_dn/(I_up + I_dn). M_SINK's own error is
  common to both currents and drops out.

What is left of the duty error is the mismatch of M_TAIL against M_REF and of M_LD2 against M_LD1: duty −
50 % = (ε_dn − ε_up)/4 with ε_dn − ε_up = ε(M_TAIL : M_REF) − ε(M_LD2 : M_LD1). M_SINK, M_TAIL and M_REF
are now one common-centroid group in vco_vi, and M_LD1 and M_LD2 an ABBA pair in vco_ota, so a linear
gradient drops out of both ratios and the random mismatch is what remains. Each pair's σ(ΔI/I) is
(gm/I_D)·A_VT/√(W·L·m), and we take A_VT ≈ 5.9 mV·µm for both kinds, with gm/I_D from the op table. Every
one of these devices carries mult equal to its finger count, so the kit's mismatch samples count every
finger, as W·L·m does here:

| pair | √(W·L·m) | σ(ΔV_T) | gm/I_D at 0.5 / 1.3 V (tt) | σ(ΔI/I) at 0.5 / 1.3 V |
|---|---|---|---|---|
| M_TAIL : M_REF (1/5.61 µm × 2) | 3.35 µm | 1.76 mV | 21.2 / 15.3 /V | 3.7 / 2.7 % |
| M_LD2 : M_LD1 (1.72/15.70 µm × 2) | 7.35 µm | 0.80 mV | 14.1 / 7.5 /V | 1.13 / 0.60 % |

So σ(duty) = √(3.7² + 1.13²)/4 = 0.97 point at 0.5 V and √(2.7² + 0.60²)/4 = 0.69 point at 1.3 V. The
nfet pair dominates, and its gm/I_D, higher at low current, makes 0.5 V the worse end. The pfet mirror has
nearly five times the nfet pair's gate area and adds little. The rows duty_mc_min and duty_mc_max
(benches/mismatch.sp, 30 samples) are the check.

### Operating point and headroom

Every current source stays saturated at the three points. The tightest is M_REF (in vco_vi) at ss
−40 °C, 1.3 V, where iref is 0.303 V against a V_DSsat of 0.087 V, because the pfet diode above it takes
1.32 V. M_LD2 follows at the same point with V_SD 0.439 V against 0.181 V. M_TAIL sits at dn ≈ vcap with
q low, at least x_lo (0.62 V) less M_DNON's drop, against a V_DSsat of at most 0.134 V. M_DNON is a
closed switch with at most 26 mV across it (ss −40 °C, 1.3 V).

<!-- op table VCO_OTA -->
Generated by `python benches/op_tables.py --write doc/vco.md` from the cells of commit 647a9cd with gibsize of commit 51e365d (ngspice 45, schematic).

| | ss -40 °C 1.62 V, 0.5 V | ss -40 °C 1.62 V, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt 27 °C 1.8 V, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff 85 °C 1.98 V, 1.3 V |
|---|---|---|---|---|---|---|
| I_ref, M_REF (µA) | 0.0637 | 0.3955 | 0.0751 | 0.4619 | 0.0907 | 0.5494 |
| I_up, q high (µA) | 0.0633 | 0.3938 | 0.0750 | 0.4611 | 0.0908 | 0.5492 |
| I_up, q low (µA) | 0.0634 | 0.3940 | 0.0750 | 0.4611 | 0.0907 | 0.5489 |
| I_dn, q high (µA) | 0.0663 | 0.4077 | 0.0771 | 0.4715 | 0.0923 | 0.5577 |
| I_dn, q low (µA) | 0.0659 | 0.4071 | 0.0754 | 0.4668 | 0.0894 | 0.5488 |
| I_up/I_VI − 1, q high (%) | 0.55 | -0.77 | 3.13 | 0.98 | 4.69 | 2.00 |
| I_dn/I_VI − 1, q low (%) | 4.59 | 2.57 | 3.71 | 2.22 | 3.11 | 1.94 |
| I_dn/(I_up + I_dn) (%) | 50.98 | 50.83 | 50.14 | 50.31 | 49.62 | 49.98 |
| charge-pump supply (µA) | 0.1608 | 0.9959 | 0.1888 | 1.1596 | 0.2272 | 1.3763 |
| same, over I_VI | 2.552 | 2.509 | 2.596 | 2.539 | 2.621 | 2.556 |
| gm/I_D of M_TAIL (1/V) | 25.3 | 17.9 | 21.2 | 15.3 | 18.3 | 13.3 |
| gm/I_D of M_LD2 (1/V) | 17.7 | 9.3 | 14.1 | 7.5 | 11.9 | 6.3 |
| iref, q high (V) | 0.4430 | 0.3029 | 0.7307 | 0.5574 | 0.9998 | 0.7959 |
| iref, q low (V) | 0.4430 | 0.3029 | 0.7307 | 0.5574 | 0.9998 | 0.7960 |
| up, q high (V) | 1.1083 | 1.1812 | 1.0162 | 1.1055 | 0.9439 | 1.0459 |
| up, q low (V) | 1.1051 | 1.1780 | 1.0116 | 1.1016 | 0.9380 | 1.0405 |
| dn, q high (V) | 0.844 | 0.784 | 1.065 | 0.996 | 1.274 | 1.196 |
| dn, q low (V) | 0.772 | 0.752 | 0.777 | 0.775 | 0.775 | 0.774 |
| M_TAIL V_DSsat (V) | 0.047 | 0.087 | 0.060 | 0.111 | 0.072 | 0.134 |
| M_REF V_DSsat (V) | 0.047 | 0.087 | 0.060 | 0.111 | 0.072 | 0.134 |
| M_LD1 V_SD (V) | 1.177 | 1.317 | 1.069 | 1.243 | 0.980 | 1.184 |
| M_LD2 V_SD, q high (V) | 0.512 | 0.439 | 0.784 | 0.695 | 1.036 | 0.934 |
| M_LD2 V_DSsat (V) | 0.083 | 0.181 | 0.104 | 0.224 | 0.123 | 0.266 |
| M_UPON V_SD, q high (V) | 0.330 | 0.402 | 0.238 | 0.326 | 0.167 | 0.268 |
| M_UPOFF V_SD, q low (V) | 1.105 | 1.178 | 1.012 | 1.102 | 0.938 | 1.041 |
| M_DNOFF V_DS, q high (V) | 0.776 | 0.836 | 0.735 | 0.804 | 0.706 | 0.784 |
| M_DNON V_DS, q low (mV) | 5.1 | 25.7 | 0.7 | 4.3 | 0.5 | 3.4 |

## Comparator (vco_cmp)

### How it works

The divider R_HYS1 (vmid to x) and R_HYS2 (x to vsw) puts x at vmid + (vsw − vmid)·R_HYS1/(R_HYS1 +
R_HYS2). vsw is vhi while q is high and vlo while q is low, each passed from the ladder by a transmission
gate of an nfet (W=1 L=0.15) and a pfet_01v8_lvt (W=0.5 L=0.35), M_SWHN and M_SWHP for vhi and M_SWLN and
M_SWLP for vlo. The pfets are lvt because a standard pfet passing vhi (about 1 V) is barely on at 1.62 V
and −40 °C.

The input stage is an nfet_01v8_lvt pair, M_INP on x and M_INN on vcap (W = cmp_pair_w, L=1), on the tail
M_CTAIL (cmp_tail_m unit sinks on vbn). Its loads are pfet diodes, M_LDP on dp and M_LDN on dn (W=1 L=1),
and a bleed sink on each (M_BLP, M_BLN, one unit on vbn) keeps both diodes conducting.

The output stage copies the two diode currents k = cmp_out_m times: M_OUTA (gate dp) into the nfet diode
M_MRA (node na), whose twin M_MRB pulls o2 down, and M_OUTB (gate dn) pulls o2 up. The inverters
M_I2P/M_I2N and M_I3P/M_I3N make q and qb. When vcap rises above x, M_INN takes the tail, dn falls,
M_OUTB pushes harder while M_MRB lets go, o2 rises and q falls. x then steps down to x_lo, which
overdrives the pair the other way (regeneration through the divider).

A hold pulls o2 low for a pulse after q rises. While the threshold switches change over they kick x, and
on a slow o2 the kick could turn q back and give a double edge on fout (*Review table*, section "Review
of the transition change", finding T2). Three devices in series run from o2 to vss: M_FB (gate q), M_FB2
(gate qdb) and M_FBS (two unit sinks on vbn, which carry the hold current). qdb is a delayed complement
of q from a starved inverter, M_DLP and M_DLN with one unit sink M_DLS on vbn below M_DLN, and the gate
of M_FB2 is its load. While q is low, qdb sits at vdd. When q rises, M_FB turns on at once and the two
sinks hold o2 down, while M_DLS discharges M_FB2's gate at one unit current. Once qdb has fallen through
M_FB2's threshold the hold is off, long before vcap reaches x_hi, so the upper decision never has to
overcome it. A hold without M_FB2 stayed on for the whole q-high half and held off the upper decision
(finding T12 of the same section).

### Hand calculation

The sizes are those of the cells of 647a9cd (cmp_pair_w 2.70 µm, cmp_tail_m 6, cmp_out_m 2, R_HYS1 L =
148.19 µm, R_HYS2 L = 79.11 µm as drawn), and the simulated figures are from the op table below.

- Thresholds: R_HYS1/(R_HYS1 + R_HYS2) = 148.13/227.18 = 0.652, so x sits 65 % of the way from vmid to
  vsw. The divider (1.68 MΩ at tt) loads the ladder, and the table gives x_hi = 0.926 … 0.932 V and x_lo
  = 0.615 … 0.621 V, a window of 0.310 … 0.312 V.
- Diodes with bleed: with the tail wholly on one side, the other diode still carries the bleed, so dp and
  dn stay one V_SG below vdd and swing only between V_SG at I_tail + I_bleed and at I_bleed: 124 … 161
  mV (table, dn − dp with q high). Without the bleed, the far side's diode would carry only the off
  input's leakage, its node would rise toward vdd, and the next decision would first have to pull it back
  down.
  The diodes are low-impedance nodes, so the input stage has no memory and passes gm·(vcap − x) straight
  to the output stage.
- o2 rests at a rail. With q high (vcap below x) the tail is on dp's side: M_OUTA carries k·(I_tail +
  I_bleed), so M_MRB could sink that much, while M_OUTB sources only k·I_bleed. By mid-ramp the hold is
  over (M_FBS carries nothing) and o2 sits 13 … 23 mV above vss with M_MRB in triode. With q low it is
  the mirror image and o2 sits 18 … 31 mV below vdd.
- Delay while o2 tracks the ramp: near the crossing both output devices are saturated, the input stage
  delivers G = k·gm_1 (gm_1 of one input device at I_tail/2) into r_o2 = 1/(gds_OUTB + gds_MRB) in
  parallel with C_o2. For a ramp of slope s, o2 follows its static curve one time constant late, t_d =
  r_o2·C_o2, provided it has left its rail before the crossing (G·r_o2·s·r_o2·C_o2 below the distance
  from the rail to the inverter's trip, about VDD/2). On a fast ramp o2 is still on its rail and has to
  integrate, t_d = √(2·C_o2·(VDD/2)/(G·s)). The shorter of the two holds. C_o2 is the inverter's gates
  (M_I2P, M_I2N) and the drains of M_OUTB, M_MRB and M_FB (junction and overlap). The inverter's
  gate-drain overlap adds its Miller share near the trip, where the inverter's gain is about 12 (11.7 in
  a stand-in estimate that an earlier version of this note carried, on older cells), and M_FB's gate-drain overlap from o2 to q counts the same way. The hold
  itself is off at both decisions: M_FB is off before q rises, and qdb is down before q falls.
- Hold length: qdb falls at one unit current (0.23 µA at tt) from vdd to below M_FB2's threshold. Its
  load is M_FB2's 4 µm² of gate at about 8.3 fF/µm² (the kit's oxide of 4.15 nm) plus the drains of M_DLP
  and M_DLN, about 35 fF, so down to 0.5 V the hold lasts about 35 fF · 1.3 V / 0.23 µA = 0.2 µs at tt.
  The review measured 116 … 251 ns from q rising through VDD/2 to qdb falling through 0.5 V, longest at
  1.98 V, against a shortest q-high time of 1751 ns (*Review table*, section "Review of the pulse hold",
  finding H1). Those runs were made on the sized cells of that review, not on the committed ones, but the
  hold's devices are fixed in the template and no sizing variable acts on them. While it lasts, the two
  sinks carry up to 0.44 … 0.67 µA (table, greatest in the period).
- Static offset: the trip (q at VDD/2) lies a few mV from x because M_OUTB and M_MRB see other V_DS than
  the devices they copy. The offset is nearly the same at both thresholds (2.7 and 3.7 mV in the same
  earlier stand-in estimate), so it shifts x_hi and x_lo together: it lengthens one delay and shortens the other,
  and only the difference between the two offsets reaches the period.
- Supply current: the tail and both bleeds always flow through the diodes. In each half one output branch
  carries k·(I_tail + I_bleed) from vdd and the other k·I_bleed, and M_MRB, on its rail, passes what
  M_OUTB gives it or M_OUTB what M_MRB takes, so over a period the cell draws I_tail + 2·I_bleed +
  k·(I_tail/2 + 2·I_bleed), 3.85 µA at tt. The table is 5.8 … 8.5 % above this. The mid-ramp currents of
  the table account for 1.2 … 4.0 %, because the output devices run at other V_DS than the devices they
  copy (M_OUTB with q low carries 0.578 µA at tt, 0.5 V against k·I_bleed = 0.436 µA). The other 4.1 …
  5.0 % is drawn away from the mid-ramp samples and is not broken down here. The inverter M_I2P/M_I2N
  adds its crowbar current, because o2 crosses its threshold slowly: 0.13 µA at tt, 1.3 V and 0.65 µA at
  ff 85 °C, 1.3 V, growing with f.

### Operating point and headroom

The input stage's tail is the tight spot. Its node ctail sits one V_GS of the conducting input below the
higher of vcap and x, so it is lowest at the lower threshold, where vcap and x both sit at x_lo ≈ 0.62 V.
A standard-Vt pair there left M_CTAIL in triode and the tail at a fraction of its current at −40 °C
(ctail 20 … 30 mV at ss and ss_lowrc, the tail down from 0.89 to 0.34 µA, *Review table*, section "Review
of the transition change", finding T1), and that is why the pair is lvt. With the lvt pair M_CTAIL's V_DS
at the lower threshold is 71 mV against a V_DSsat of 76 mV at ss −40 °C, at both VCTRL. That is the
comparator's tightest point: the tail sits 5 mV below the edge of saturation and carries 0.950 … 0.962
µA, 86 … 87 % of its mid-ramp value. At tt the margin is 31 … 32 mV and at ff 58 … 61 mV, and at both
the tail stays within 6 % of its mid-ramp value.

The input that carries the tail with q high, M_INP, has 84 mV across it at ss −40 °C, because dp sits
one diode V_SG (1.23 V) below vdd. That is about four thermal voltages at −40 °C, enough for a device
near weak inversion, though the bench does not report its V_DSsat. At the other points it has 0.30 V or
more, and M_INN with q low 0.21 V or more.

In the review's runs qdb overshoots vdd by up to 0.38 V for at most 6.4 ns after each rise of q at 1.98
V, from the coupling of q through M_DLP. The overshoot on M_FB2's gate has not been checked against the
kit's voltage ratings (*Review table*, section "Review of the pulse hold", finding H6).

<!-- op table VCO_CMP -->
Generated by `python benches/op_tables.py --write doc/vco.md` from the cells of commit 647a9cd with gibsize of commit 51e365d (ngspice 45, schematic).

| | ss -40 °C 1.62 V, 0.5 V | ss -40 °C 1.62 V, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt 27 °C 1.8 V, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff 85 °C 1.98 V, 1.3 V |
|---|---|---|---|---|---|---|
| tail, mid-ramp (µA) | 1.109 | 1.108 | 1.271 | 1.271 | 1.494 | 1.494 |
| tail, at the lower threshold (µA) | 0.962 | 0.950 | 1.215 | 1.198 | 1.485 | 1.439 |
| one bleed (µA) | 0.188 | 0.188 | 0.218 | 0.218 | 0.259 | 0.259 |
| hold sink M_FBS, q high (µA) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| hold sink M_FBS, greatest in the period (µA) | 0.460 | 0.435 | 0.559 | 0.559 | 0.636 | 0.668 |
| M_LDP, q high (µA) | 1.281 | 1.280 | 1.454 | 1.453 | 1.683 | 1.680 |
| M_LDP, q low (µA) | 0.200 | 0.198 | 0.247 | 0.244 | 0.314 | 0.308 |
| M_OUTA, q high (µA) | 2.543 | 2.541 | 2.905 | 2.902 | 3.379 | 3.374 |
| M_OUTB, q high (µA) | 0.407 | 0.407 | 0.508 | 0.508 | 0.663 | 0.665 |
| M_OUTA, q low (µA) | 0.399 | 0.395 | 0.495 | 0.489 | 0.633 | 0.623 |
| M_OUTB, q low (µA) | 0.464 | 0.459 | 0.578 | 0.571 | 0.740 | 0.728 |
| diodes and output stage, average (µA) | 3.540 | 3.544 | 4.122 | 4.134 | 4.905 | 4.924 |
| inverter M_I2P/M_I2N, average (µA) | 0.014 | 0.096 | 0.054 | 0.130 | 0.239 | 0.651 |
| x, q high (V) | 0.9315 | 0.9313 | 0.9306 | 0.9306 | 0.9261 | 0.9260 |
| x, q low (V) | 0.6212 | 0.6204 | 0.6199 | 0.6190 | 0.6163 | 0.6150 |
| dp, q high (V) | 0.386 | 0.386 | 0.663 | 0.664 | 0.926 | 0.926 |
| dn, q high (V) | 0.510 | 0.510 | 0.810 | 0.810 | 1.087 | 1.087 |
| na, q high (V) | 0.791 | 0.791 | 0.742 | 0.742 | 0.705 | 0.705 |
| na, q low (V) | 0.687 | 0.687 | 0.623 | 0.622 | 0.576 | 0.575 |
| o2, q high (V) | 0.013 | 0.013 | 0.018 | 0.017 | 0.023 | 0.023 |
| o2, q low (V) | 1.602 | 1.602 | 1.776 | 1.776 | 1.949 | 1.950 |
| M_CTAIL V_DS, mid-ramp q high (V) | 0.302 | 0.302 | 0.360 | 0.360 | 0.402 | 0.402 |
| M_CTAIL V_DS, mid-ramp q low (V) | 0.173 | 0.174 | 0.230 | 0.231 | 0.274 | 0.275 |
| M_CTAIL V_DS, at the upper threshold (V) | 0.327 | 0.328 | 0.388 | 0.388 | 0.433 | 0.434 |
| M_CTAIL V_DS, at the lower threshold (V) | 0.071 | 0.071 | 0.127 | 0.126 | 0.176 | 0.171 |
| M_CTAIL V_DSsat, mid-ramp (V) | 0.076 | 0.076 | 0.095 | 0.095 | 0.114 | 0.114 |
| M_CTAIL V_DSsat, at the lower threshold (V) | 0.076 | 0.076 | 0.095 | 0.095 | 0.115 | 0.114 |
| M_INP V_DS, q high (V) | 0.084 | 0.084 | 0.303 | 0.303 | 0.524 | 0.524 |
| M_INN V_DS, q low (V) | 0.214 | 0.213 | 0.434 | 0.433 | 0.653 | 0.651 |

### Open points

- The upper decision has no hold. When q falls, the threshold switches kick x up towards vcap, and at
  the sizing run's failing point (ff −40 °C, VCTRL 0.5 V, 1.98 V) x came within 0.4 mV of vcap at a 1 ns
  step and 5.5 mV above it at a 5 ns step, where q turned back for 3.5 ns. signoff's runs miss
  supply_shift at ss and ff_highrc −40 °C and duty_mc_max in one sample by such an edge (*Review
  table*, finding S1). A hold for a pulse after q falls, tried on a copy of the cell, made it worse, so
  the kick on x itself has to shrink.
- qdb overshoots vdd by up to 0.38 V for a few ns after each rise of q at 1.98 V (finding H6). It was
  not checked against the kit's voltage ratings.

## Top cell (vco)

C_T is c_t_m square cap_mim_m3_1 units of side c_t_w (at most 30 µm, the kit's limit). The committed cell
has 4 units of 20.04 µm. With 2.00 fF/µm² over (W + 0.15 µm)² a unit (the kit's continuous model at tt),
C_T is 3.26 pF at tt. The buffer is two inverters, the last (W = 2/1 µm) driving the 50 fF counter input
in under 1 ns.

<!-- op table TOP -->
Generated by `python benches/op_tables.py --write doc/vco.md` from the cells of commit 647a9cd with gibsize of commit 51e365d (ngspice 45, schematic).

| | ss -40 °C 1.62 V, 0.5 V | ss -40 °C 1.62 V, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt 27 °C 1.8 V, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff 85 °C 1.98 V, 1.3 V |
|---|---|---|---|---|---|---|
| f (kHz) | 28.0 | 169.1 | 36.8 | 219.9 | 50.3 | 294.5 |
| duty of q (%) | 50.84 | 50.68 | 50.00 | 50.18 | 49.46 | 49.85 |
| supply current (µA) | 4.98 | 5.83 | 5.79 | 6.82 | 7.18 | 8.55 |
| vos (V) | 0.3490 | 0.3489 | 0.3484 | 0.3484 | 0.3464 | 0.3463 |
| vlo, q low (V) | 0.5504 | 0.5498 | 0.5494 | 0.5488 | 0.5462 | 0.5451 |
| vmid, q low (V) | 0.7532 | 0.7527 | 0.7519 | 0.7511 | 0.7475 | 0.7465 |
| vhi, q high (V) | 1.0045 | 1.0044 | 1.0026 | 1.0025 | 0.9964 | 0.9962 |
| vbn (V) | 0.683 | 0.683 | 0.628 | 0.628 | 0.583 | 0.583 |
| V_SG on vbp (V) | 1.222 | 1.222 | 1.124 | 1.124 | 1.042 | 1.042 |

The frequency runs from 28.0 kHz (ss −40 °C 1.62 V, 0.5 V) to 294.5 kHz (ff 85 °C 1.98 V, 1.3 V). At tt,
C_T alone (3.26 pF) with the window and the pump currents of the tables gives f0 = 1/(C·W·(1/I_up +
1/I_dn)) = 37.1 kHz at 0.5 V and 228.3 kHz at 1.3 V. The table's f lies 0.8 % and 3.7 % below, and at
1.3 V the 0.17 µs a period left over is taken by the comparator's delays, the parasitics on vcap and the
settling of the ramps, which this check does not separate. The spread over the corners follows f ∝
1/(R_VI·C_T). ss (2300 Ω/sq, 2.23 fF/µm², dW 0.245 µm) and ff (1700 Ω/sq, 1.77 fF/µm², dW 0.055 µm) give
0.773 and 1.342 times the tt value, 169.9 and 295.1 kHz at 1.3 V against 169.1 and 294.5 kHz in the
table.

The supply current runs from 5.0 µA (ss −40 °C 1.62 V, 0.5 V) to 8.6 µA (ff 85 °C 1.98 V, 1.3 V). Most of
it is the comparator's diodes and output stage (3.5 … 4.9 µA) and the charge pump (2.5·I_VI, up to 1.4
µA), and the comparator's inverter adds up to 0.65 µA at ff 85 °C, 1.3 V. I_VI itself comes from VCTRL,
not from vdd. The op bench averages over one period. The supply row judges the tune bench's figure, which
is averaged over two periods with a 5 ns step.

### Transitions at tt 27 °C, VCTRL = 1.3 V

We compare benches/transition.sp with a hand estimate from node capacitances and currents at one point,
tt 27 °C 1.8 V in the kit reading, on the schematic. The cells are cells/*.spice as generated at commit
3b43815 (their first line) and committed in 60a7481 (`git log -1 --format=%h -- cells`), with C_T of 4
units of 20.04 µm, cmp_pair_w 2.70 µm, cmp_tail_m 6, cmp_out_m 2, r_hys1_l 148.21 µm and r_hys2_l
79.11 µm. The estimate replaces one made on stand-in cells of commit 6be66de, which had neither the pulse
hold nor the stacked pull-down.

The operating points come from benches/transition_op.sp, run as
`signoff sim vco_op.toml transition_op --corner tt --at temp=27 --schematic -j 1`, where vco_op.toml is a
copy of signoff/vco.toml that lists the bench. The deck opens the loop of a comparator by feeding both of
its switch levels from one ladder tap (vhi for the upper decision, vlo for the lower one), so x rests at
its threshold whatever q does. A second copy sees the same taps through unity buffers, so the ladder
carries one divider, and has q and qb held at their levels before the decision. vcap ramps at 1 mV/µs in
a transient, because a dc sweep under the kit's init solves the bias core afresh at each point and lands
on non-physical points. The trip is vcap where q of the free copy first crosses VDD/2. The device figures
are read from the held copy where q of the free copy leaves its rail (10 % of its swing), before the
threshold switches kick x. Two more held copies, set to a dc vcap at each trip, give o2's time constant
in an ac run. The pump currents come from two vco_ota copies with q fixed and the output held at the
middle of the window.

The model is that of the comparator's hand calculation. Near the crossing the input stage drives
G = k·gm_1 into r_o2 = 1/(gds_OUTB + gds_MRB) and C_o2. o2 follows its static curve one τ = r_o2·C_o2
late when G·r_o2·s·τ is below the distance from its rail to the inverter's threshold, and integrates
otherwise. We end each delay where o2 reaches that threshold and take q to sit at its rail until then, so
the inverter's gate-drain overlap counts once. The trip lies above x at both thresholds, so
t_df = τ + offset/s and t_dr = τ − offset/s.

Two parts of the present cell change C_o2 and the threshold at the upper decision.

- Half-Schmitt. While q is high M_I2NF holds sn at 1.33 V, and the pull-down M_I2N conducts only once
  M_I2NT has pulled sn down (0.16 V when q leaves its rail). q leaves its rail at o2 = 0.947 V on a rising
  o2 and at 1.021 V on a falling o2, where M_I2P alone decides. We take these as the inverter's
  thresholds and assume that sn follows its static value. Near the threshold sn falls by 2.38 V per volt
  of o2, so the 0.41 fF from o2 to sn (gate-drain of M_I2NT and gate-source of M_I2N) adds a Miller share
  of 0.98 fF.
- Pulse hold. While q is high M_FB conducts, and its channel, its source and the drain of M_FB2 (off,
  because qdb is low) all hang on o2. That is 5.33 fF, more than half of C_o2 at the upper decision.
  With q low M_FB is off and only its drain counts.

C on vcap is C_T = 4 · 2.00 fF/µm² · (20.04 + 0.15 µm)² = 3.260 pF (the kit's cap_mim_m3_1 at tt) plus
14.0 fF of the gate of M_INN and the drains of M_UPON and M_DNON, 3.274 pF in all.

| quantity | upper threshold (t_df) | lower threshold (t_dr) |
|---|---|---|
| x at rest | 0.9263 V | 0.6176 V |
| static offset (trip − x) | +1.84 mV | +2.88 mV |
| inverter's threshold on o2, and o2's rail | 0.947 V, from 0.015 V | 1.021 V, from 1.779 V |
| I_D and gm_1 of M_INN | 0.655 µA, 14.59 µS | 0.620 µA, 13.61 µS |
| M_INP I_D, tail | 0.617 µA, 1.271 µA | 0.587 µA, 1.207 µA |
| G = k·gm_1 | 29.17 µS | 27.23 µS |
| gds of M_OUTB, M_MRB | 40.6, 181.2 nS | 42.8, 172.7 nS |
| r_o2 | 4.51 MΩ | 4.64 MΩ |
| G·r_o2 (slope of the held copy over the last mV, ac gain at the trip) | 131 (160, 125) | 126 (143, 121) |
| gates on o2 (M_I2P, M_I2N, M_I2NT) | 1.20 + 0.47 + 0.55 fF | 1.10 + 0.61 + 0.61 fF |
| drains on o2 (M_OUTB, M_MRB), junction and overlap | 1.03 + 0.71 fF | 1.05 + 0.70 fF |
| M_FB on o2 | 5.33 fF (conducting, with fb2) | 0.36 fF (drain) |
| Miller share of sn (0.41 fF · 2.38) | 0.98 fF | none (sn at 0 V) |
| C_o2 | 10.28 fF | 4.44 fF |
| τ = r_o2·C_o2 (ac at the trip) | 46.3 ns (49.4 ns) | 20.6 ns (24.1 ns) |
| slope s = I/C | 140.8 mV/µs (I_up 0.461 µA) | 142.4 mV/µs (I_dn 0.466 µA) |
| G·r_o2·s·τ against ΔV, the rail's distance to the threshold | tracking, at its edge (0.86 V against 0.93 V) | tracking (0.37 V against 0.76 V) |
| integrating form √(2·C_o2·ΔV/(G·s)) | 68 ns | 42 ns |
| offset/s | 13.1 ns | 20.2 ns |
| delay | t_df = 46.3 + 13.1 = 59.4 ns | t_dr = 20.6 − 20.2 = 0.3 ns |

With the window at rest, W = 0.3087 V, 1/f0 = C·W·(1/I_up + 1/I_dn) = 4.360 µs and f0 = 229.3 kHz. Then
f = 1/(1/f0 + 2 · 59.8 ns) = 223.2 kHz, a loss 1 − f/f0 of 2.67 %.

The bench ran as `signoff sim signoff/vco.toml transition --corner tt --at temp=27 --schematic -j 1` in a
folder with links to cells/, benches/ and signoff/ of the checkout at 60a7481 (ngspice 45).

| figure | hand | transition.sp | hand/bench |
|---|---|---|---|
| t_df (ns) | 59.4 | 62.9 | 0.94 |
| t_dr (ns) | 0.3 | 12.1 | 0.02 |
| t_dr + t_df (ns) | 59.8 | 75.0 | 0.80 |
| f0 (kHz) | 229.3 | 228.7 | 1.003 |
| f (kHz) | 223.2 | 220.9 | 1.010 |
| loss 1 − f/f0 (%) | 2.67 | 3.41 | 0.78 |

t_df, the sum t_dr + t_df that sets f, and the loss agree within a factor of 2, t_df within 6 %. t_dr
does not. The estimate takes it as the difference of τ (20.6 ns) and the offset's share (20.2 ns), so
it comes out near zero, and the bench gives 12.1 ns. The bench's delays account for its own loss, because
1/(1/f0 + 2·(t_dr + t_df)) = 221.1 kHz lies within 0.1 % of its f.

To see where the rest goes we wrote the bench's waveforms (the deck that signoff wrote for the bench, run
again with ngspice 45 alone and a `wrdata` line after the `tran`). At the upper decision o2 reaches the
inverter's threshold 57.2 ns after the crossing (hand 59.4 ns), with vcap 8.11 mV above x at rest (hand
8.36 mV). At the lower decision it reaches it with vcap 0.22 mV below x at rest (hand 0.05 mV below, or
0.55 mV with the ac τ). The tracking picture therefore holds within about 2 ns at both thresholds. The
bench adds two steps that the estimate leaves out.

- The inverter's own edge from its threshold to VDD/2 takes 5.7 ns at the upper decision and 6.1 ns at
  the lower one.
- At the lower decision x rises by 0.45 mV before vcap reaches it, from the threshold switches' gates as
  q leaves 0 V. The bench measures from the crossing of the moving x, so t_dr starts about 3 ns early.
  At the upper decision x moves by 0.15 mV before the crossing.

Counting M_FB by its drain alone, as at the lower decision, would give τ = 23.9 ns, t_df = 37.0 ns and a
sum of 37.3 ns, half the bench's, so the hold's channel is what keeps the sum well within a factor of 2.
In the deck's slow ramp on the cells of 5441fd3 each free copy made extra edges for about 2 µs after its
first one, because the switches kick x by a few mV while vcap still sits at x. At the oscillator's slope vcap has passed the
threshold by then, so this only shows the size of the kick.

## Load on VCTRL

VCTRL drives R_VI into vx, which the error amplifier holds at V_os ≈ 0.35 V. The amplifier that drives
VCTRL therefore sees R_VI of cells/vco_vi.spice to a source at about 0.35 V, plus the resistor's
capacitance to the substrate, and supplies (VCTRL − V_os)/R_VI. With L = 282.35 µm (cells of 647a9cd),
R_VI is 2.08 MΩ at tt (2000 Ω/sq, the formula of the V-to-I hand calculation). It is lowest at the ff
corner (1700 Ω/sq), 1.77 MΩ, where the amplifier supplies 0.54 µA at VCTRL = 1.3 V (VCO_VI op table,
ff 85 °C).

## Layouts

vco_bias, vco_vi, vco_ota and vco_cmp are drawn from Python as Magic Tcl (`make views`). The floor plans
are in designs/vco/layout.py; gibsize/layout holds the parts that any block needs (device units, rows,
common-centroid orders, dummies, guard rings, bent resistors, MiM and pnp arrays, channel routing and
ports). A plan is a stack of rows. Each row of mosfets or resistors sits in its own guard ring (p+ for
nfets and resistors, n+ in an n-well for pfets), and a row may hold nfets beside resistors, which share
the p+ ring. The pnp array and the MiM capacitors take no ring. Mosfet units stand 0.35 µm apart.

Every terminal rises (drain, source, resistor pad, pnp column) or falls (gate, resistor pad, MiM plate)
in a metal2 column to a metal1 trunk in the channel above or below its row. A trunk runs only from the
first to the last pin of its net in that channel, and trunks are put on tracks by the left-edge rule,
so nets whose spans do not overlap share a track. The track next to the ring carries the ring's net
and is tied to the ring at its left corner, so every row has its supply rail; the pads of one-pin nets
come next. A net with trunks in two channels is joined by a metal2 jumper between them, at the x
within its span that stretches the trunks least and that no other net's column uses. Jumpers stay off
the MiM and pnp arrays, and no net runs to the cell's edge.

Units may be turned. A mosfet turned 90° has its channel along y, its left strip on top, its right strip
below and its gate's via on the left, whose column may fall or rise, so a long-channel device stands
upright and a row of them is short. Turned units of a common-centroid row keep every drain on the
lower strip rather than mirroring the right half. A resistor turned 90° or 270° has its segments along x and both pads at one end, and a
MiM turned 180° has its plates leaving north.

| cell | rows, bottom to top | box | area |
|---|---|---|---|
| vco_bias | 5 × 5 pnp array with Q_1 at the centre, C_C beside it turned 180°; R_1A and R_1B between dummies; R_0, R_T and R_PCB (segments of 11.67, 12.41 and 11.58 µm) between dummies, the ladder between dummies; nfets with the lvt pair M_OA/M_OB ABBA between dummies; turned, drains up: the sources M_PL M_PA M_PL M_PL M_PB M_PL between dummies (one centroid), M_PN between dummies, M_PCB; cascodes and start-up; M_OL1 and M_OL2 between dummies | 75.0 × 129.0 µm | 9 670.9 µm² |
| vco_vi | R_VI turned 270° (12 segments of 23.31 µm) beside the amplifier's mirror M_EAL1/M_EAL2; turned: M_SINK, M_TAIL and M_REF common-centroid between dummies (DUM_L M_SINK M_TAIL M_REF M_REF M_TAIL M_SINK DUM_R); M_EATAIL, then turned, the pair M_EAP/M_EAN ABBA between dummies; C_C | 38.4 × 59.7 µm | 2 292.1 µm² |
| vco_ota | the down switches M_DNON and M_DNOFF; turned: the up mirror ABBA between dummies, the up switches | 26.3 × 27.8 µm | 729.0 µm² |
| vco_cmp | R_HYS1 turned 270° (8 segments of 18.26 µm); R_HYS2 turned 90°, both with x up; M_BLP, the tail's first half, the lvt pair, the second half, M_BLN, the L = 4 µm units turned with drains up; the pfets M_LDP M_OUTA M_LDN M_OUTB M_I2P (turned, gate up) M_DLP M_I3P M_SWLP M_SWHP; the nfets M_FBS M_DLS (turned, drains up) M_DLN M_FB2 M_MRA M_I2NF (turned, drain up) M_MRB M_FB (turned, drains down) M_I2NT M_I2N M_I3N (turned, drains down) M_SWHN M_SWLN | 28.8 × 40.7 µm | 1 172.1 µm² |

The areas are signoff's CELL.area_um2 from `signoff run signoff/vco.toml --only drc,lvs,pex` on the cells
drawn at 514b2ab, where DRC (Magic and KLayout) and LVS pass on all four cells. The four add up to
13 864.1 µm², within the plan's 20 000 µm² for the whole oscillator less C_T and the buffer. The pair
of 1 046 µm resistors sets vco_bias's width (42 segments each), and the pnp array, C_C and those
resistors fill half its height. The sizer's estimate of the area (device area × 1.33) is still too
small (signoff/pending, gibsize:miss:area_estimate).

The table compares the cells of fdce5e4, where every net ran to a channel at the cell's right edge, with
those of 514b2ab. Wiring is signoff's CELL.wiring_fF from the same command, and each comparator node's
wiring is the sum of the capacitors on that node in `signoff extract signoff/vco.toml vco_cmp`.

| cell | area, before (µm²) | area, after (µm²) | wiring, before (fF) | wiring, after (fF) |
|---|---|---|---|---|
| vco_bias | 13 916.7 | 9 670.9 | 819.6 | 556.2 |
| vco_vi | 5 122.4 | 2 292.1 | 178.1 | 142.0 |
| vco_ota | 1 853.2 | 729.0 | 169.5 | 104.2 |
| vco_cmp | 5 951.6 | 1 172.1 | 292.0 | 109.5 |
| all four | 26 843.9 | 13 864.1 | 1 459.2 | 914.4 |

| comparator node | before (fF) | after (fF) |
|---|---|---|
| dp | 48.17 | 6.95 |
| q | 44.28 | 13.81 |
| dn | 41.61 | 7.11 |
| o2 | 37.96 | 6.46 |
| na | 35.85 | 6.91 |
| vsw | 29.65 | 13.30 |
| qdb | 27.49 | 6.06 |
| qb | 26.15 | 5.89 |
| x | 25.45 | 5.79 |
| vhi | 15.88 | 4.75 |
| vlo | 13.20 | 5.22 |
| ctail | 11.50 | 7.79 |
| fb | 4.96 | 3.73 |
| sn | 3.90 | 2.75 |
| dls | 3.41 | 1.44 |
| fb2 | 3.24 | 3.19 |
| vcap | 1.41 | 1.37 |
| vmid | 0.85 | 0.66 |

Every comparator node carries less wiring than before. o2 still holds 6.5 fF against the about 3 fF
that the transition loss allows, although all seven of its terminals now meet in the channel between
the pfets and the nfets; the comparator's own change is the next repair. q (13.8 fF) and vsw (13.3 fF)
keep the most, because q has ten terminals on both rows and vsw runs from R_HYS2 near the bottom to
the switches in the two top rows. vcap (1.37 against 1.41 fF) and fb2 (3.19 against 3.24 fF) gained
least.

Each res_xhigh_po is one device bent by the generator (`snake 1`). Magic extracts it with
l = N·s + 0.13·(N − 1) + 1.20 µm for N segments of s, and the segment is kept on a 0.01 µm grid,
because with s an odd number of 0.005 µm steps the extraction read up to 0.12 µm more a bend. The
renderer writes that l into the cells, so the schematic and the extraction carry the same length
(the ladder 5 : 5 : 4 : 7 segments of 10.37 µm, R_1A and R_1B 42 of 24.76 µm). Segments are 10 … 25 µm
long. Because each device carries its own ends and bends, the ladder's ratio is that of its extracted
lengths (53.57 : 53.57 : 43.07 : 74.57), not exactly 5 : 5 : 4 : 7. The generator draws no
interleaved pair of bent devices, so matched resistors stand side by side between dummies of two
segments. The renderer also puts every mosfet's and MiM's W and L on the 0.01 µm grid that the
generators draw (a W of 1.72447 µm comes out as 1.72), so lvs compares equal sizes. Every mosfet is
written as it is drawn, m fingers of the netlist's W, and every mosfet, pnp and MiM of m > 1 carries
mult = m, so that the kit draws the mismatch of every finger or unit. A common-centroid row needs an
even m. The layout writer splits no device and refuses a drawn finger that differs from the netlist,
because the kit's models give a narrow finger less current per µm.

The pnp array is the generator's own 5 × 5 array of the kit's cell at its 6.44 µm pitch, where the
collector rings are shared. A via1 on each emitter's metal1 joins it to a metal2 column of its net, so
the centre column carries e2 and a side by side, and a metal1 bus over each row's base and collector
rings ties them to vss. The MiM's plates leave on the south side of the unit (the top plate on metal4,
then via3 to a metal3 island 1.4 µm off the capm), because a metal4 wire leaving east merges with the
bottom plate's own metal4 strip and shorts the plates without a DRC error. A MiM turned 180° keeps that
drawing, turned with it, so its plates leave north.

M_TAIL and M_REF, the copies of I_VI that set the down and the up current, sit in vco_vi with M_SINK,
so the three share one centroid between dummies. vco_ota takes the two currents through its ports
`tail` and `iref`, and its nfet row holds only the down switches.

### Fingers as drawn

Until 01d2477 the schematic and the layout disagreed on fingers. The layout split M_SINK and M_TAIL
(vco_vi, W = 2 m = 1 in the schematic) into two fingers of W = 1 each, and drew M_REF (vco_ota) as one
W = 2 finger. LVS merges parallel fingers, so it passed, but the kit's models give a narrow finger less
current per µm (1.17 × at V_GS = 0.55 V, kit notes). The down current thus fell about 1.17 × below the up
current, and duty = I_dn/(I_up + I_dn) fell to 46 % on the drawn cells. M_EAP/M_EAN and M_OA/M_OB were
split the same way.

Now every mosfet is written with the finger width and count that the layout draws. M_SINK, M_TAIL and
M_REF are two fingers of W = 1 each in one common-centroid row of vco_vi, M_EAP/M_EAN two fingers of W = 1
and M_OA/M_OB two fingers of W = 2. The layout writer refuses to split a device and compares every drawn
finger with the netlist. Every device of m > 1 units carries mult = m.

We ran the tune and supply benches on the drawn cells, extracted by `gibsize.extract.bench_cells` (the
spec's route allowance, with tail and iref at 10 fF each after the change) and put in place of the
schematics in a copy of the project, with `signoff sim signoff/vco.toml tune --schematic` and the same
for supply, at all 15 corner-temperatures. "Before" is the cells of 0fe062a, "after" the drawn cells of
647a9cd, which d4433ca keeps unchanged. The schematic columns are the same command on the plain cells
(0fe062a and d4433ca).

| corner | °C | duty_min before, schematic / extracted (%) | duty_min after, schematic / extracted (%) | duty_max after, extracted (%) | f(0.5 V) after, extracted (kHz) | f(1.3 V) after, extracted (kHz) | linearity after, extracted (%) | supply shift, extracted, before / after (%) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 50.32 / 46.43 | 50.34 / 49.85 | 49.91 | 35.33 | 201.4 | 0.84 | 0.70 / 0.73 |
| tt | 27 | 50.00 / 45.69 | 50.01 / 49.48 | 49.75 | 35.42 | 201.1 | 0.89 | 0.44 / 0.49 |
| tt | 85 | 49.81 / 45.14 | 49.80 / 49.27 | 49.65 | 35.97 | 201.7 | 0.96 | 0.32 / 0.30 |
| ss | -40 | 50.36 / 44.74 | 50.37 / 49.95 | 49.99 | 27.28 | 156.3 | 0.84 | 0.85 / 0.89 |
| ss | 27 | 50.02 / 43.87 | 50.03 / 49.57 | 49.81 | 27.38 | 156.3 | 0.86 | 0.51 / 0.61 |
| ss | 85 | 49.82 / 43.40 | 49.81 / 49.34 | 49.69 | 27.83 | 156.9 | 0.92 | 0.33 / 0.34 |
| ff | -40 | 50.29 / 47.93 | 50.30 / 49.73 | 49.82 | 47.16 | 267.3 | 0.85 | 0.66 / 0.58 |
| ff | 27 | 49.99 / 47.43 | 49.99 / 49.39 | 49.69 | 47.23 | 266.4 | 0.94 | 0.36 / 0.36 |
| ff | 85 | 49.81 / 46.82 | 49.80 / 49.20 | 49.60 | 47.94 | 267.0 | 1.02 | 0.32 / 0.33 |
| ss_lowrc | -40 | 50.34 / 44.63 | 50.36 / 49.82 | 49.89 | 46.95 | 264.2 | 0.94 | 1.14 / 0.99 |
| ss_lowrc | 27 | 50.03 / 43.78 | 50.04 / 49.46 | 49.74 | 47.07 | 263.7 | 1.03 | 0.42 / 0.46 |
| ss_lowrc | 85 | 49.84 / 43.34 | 49.84 / 49.24 | 49.63 | 47.82 | 264.6 | 1.09 | 0.45 / 0.45 |
| ff_highrc | -40 | 50.30 / 48.11 | 50.31 / 49.86 | 49.93 | 27.43 | 157.7 | 0.79 | 0.76 / 0.76 |
| ff_highrc | 27 | 49.98 / 47.54 | 49.98 / 49.50 | 49.77 | 27.49 | 157.6 | 0.81 | 0.50 / 0.52 |
| ff_highrc | 85 | 49.78 / 46.92 | 49.77 / 49.29 | 49.67 | 27.91 | 158.1 | 0.87 | 0.30 / 0.33 |

After the change the extracted duty lies within 0.61 point of the schematic's at every corner-temperature
(duty_max within 0.52 point), against 3.3 … 6.5 points before, and no point misses the 45 % limit (6 of 15
did). The extracted cells still lose frequency to the drawn comparator's wiring. f at 1.3 V is 156.3 kHz
at the lowest (ss −40 °C) against 170.3 kHz on the schematic, and linearity is 0.79 … 1.09 % against
0.40 … 0.53 %. Before the change the extracted f at 1.3 V read higher (163.7 kHz at the lowest), because
the split fingers made the up current 1.17 × too large. The comparator's wiring is the next repair's.

The mismatch bench (`signoff sim signoff/vco.toml mismatch --schematic`, 30 samples at tt) ran on three
sets of schematic cells. The first two are the cells of 0fe062a, once as committed and once with mult = m
added by hand to every device of m > 1 units, and the third is the cells of d4433ca.

| cells | duty, least (sample) | duty, greatest (sample) | f at 0.9 V, mean | σ/mean of f |
|---|---|---|---|---|
| 0fe062a, m alone | 47.33 % (19) | 52.31 % (6) | 128.74 kHz | 0.0469 |
| 0fe062a with mult = m | 47.53 % (19) | 52.08 % (6) | 128.73 kHz | 0.0430 |
| d4433ca | 47.02 % (27) | 51.43 % (2) | 129.03 kHz | 0.0461 |

mult narrows the spread of f, as expected when every multi-unit device stops drawing one unit's mismatch.
The third set draws its samples for other devices (M_REF moved, new fingers), so its samples are not the
same draws as the first two, and its σ/mean of 0.0461 lies within the sampling error of a σ from 30
samples (about 13 %) of the second. Every sample meets the duty rows in all three sets. mc_sigma stays
unmet (gibsize:stretch:mc_sigma).

### Compact cells

The drawn cells of 514b2ab (section "Layouts") were extracted by `gibsize.extract.bench_cells` with the
spec's route allowance, put in place of the schematics in a copy of the project, and run with
`signoff sim signoff/vco.toml tune --schematic -j 8`, and the same for transition and supply, at all 15
corner-temperatures. The schematic figures are those of the CI run of 96a4a25 (`CI=true HOME= bash
.ci/run` on a clean clone, SIGNOFF OPEN, exit 0, 1485 s), whose cells carry the same sizes. Each cell
of the table gives the schematic, then the extracted cells.

| corner | °C | f(0.5 V) (kHz) | f(1.3 V) (kHz) | linearity (%) | duty_min (%) | duty_max (%) | supply current (µA) | supply shift (%) | transition loss (%) | t_dr / t_df, extracted (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 36.71 / 36.20 | 219.8 / 213.5 | 0.43 / 0.58 | 50.34 / 50.04 | 50.36 / 50.11 | 6.82 / 6.86 | 0.80 / 0.73 | 3.37 / 5.80 | 38.5 / 84.5 |
| tt | 27 | 36.81 / 36.30 | 219.8 / 213.6 | 0.44 / 0.57 | 50.01 / 49.69 | 50.19 / 49.93 | 6.85 / 6.90 | 0.63 / 0.56 | 3.39 / 5.75 | 32.6 / 92.5 |
| tt | 85 | 37.42 / 36.89 | 221.0 / 214.7 | 0.46 / 0.60 | 49.80 / 49.48 | 50.07 / 49.83 | 6.91 / 6.95 | 0.43 / 0.36 | 3.44 / 5.81 | 28.0 / 101.3 |
| ss | -40 | 28.29 / 27.93 | 170.3 / 165.7 | 0.41 / 0.56 | 50.37 / 50.12 | 50.39 / 50.17 | 5.91 / 5.95 | 0.90 / 0.84 | 3.18 / 5.45 | 49.0 / 103.8 |
| ss | 27 | 28.38 / 28.03 | 170.3 / 165.7 | 0.42 / 0.55 | 50.03 / 49.75 | 50.20 / 49.97 | 5.91 / 5.94 | 0.71 / 0.64 | 3.21 / 5.44 | 39.9 / 114.4 |
| ss | 85 | 28.85 / 28.50 | 171.2 / 166.6 | 0.43 / 0.57 | 49.81 / 49.53 | 50.08 / 49.85 | 5.92 / 5.95 | 0.48 / 0.42 | 3.28 / 5.48 | 33.0 / 124.7 |
| ff | -40 | 49.15 / 48.40 | 292.5 / 283.7 | 0.46 / 0.60 | 50.30 / 49.96 | 50.34 / 50.04 | 8.10 / 8.13 | 0.67 / 0.60 | 3.58 / 6.23 | 29.8 / 67.3 |
| ff | 27 | 49.27 / 48.50 | 292.5 / 283.7 | 0.48 / 0.60 | 49.99 / 49.63 | 50.18 / 49.90 | 8.16 / 8.25 | 0.55 / 0.46 | 3.57 / 6.16 | 25.9 / 74.0 |
| ff | 85 | 50.07 / 49.27 | 294.1 / 285.1 | 0.50 / 0.64 | 49.80 / 49.43 | 50.07 / 49.80 | 8.34 / 8.40 | 0.39 / 0.28 | 3.61 / 6.23 | 23.1 / 80.9 |
| ss_lowrc | -40 | 49.11 / 48.31 | 292.3 / 282.8 | 0.47 / 0.63 | 50.36 / 50.04 | 50.37 / 50.10 | 8.06 / 8.11 | 0.81 / 0.76 | 3.95 / 6.79 | 41.0 / 70.2 |
| ss_lowrc | 27 | 49.18 / 48.39 | 291.7 / 282.4 | 0.50 / 0.64 | 50.04 / 49.68 | 50.20 / 49.92 | 8.09 / 8.13 | 0.59 / 0.49 | 4.04 / 6.78 | 34.5 / 77.0 |
| ss_lowrc | 85 | 49.98 / 49.18 | 292.9 / 283.5 | 0.53 / 0.68 | 49.84 / 49.47 | 50.09 / 49.82 | 8.10 / 8.16 | 0.34 / 0.30 | 4.21 / 6.89 | 29.6 / 83.1 |
| ff_highrc | -40 | 28.37 / 28.03 | 170.7 / 166.3 | 0.40 / 0.54 | 50.31 / 50.04 | 50.36 / 50.12 | 5.92 / 5.96 | 0.87 / 0.82 | 2.80 / 4.89 | 34.3 / 99.4 |
| ff_highrc | 27 | 28.47 / 28.12 | 170.8 / 166.5 | 0.41 / 0.54 | 49.98 / 49.69 | 50.18 / 49.95 | 5.99 / 6.03 | 0.68 / 0.62 | 2.77 / 4.90 | 29.6 / 110.7 |
| ff_highrc | 85 | 28.94 / 28.58 | 171.9 / 167.4 | 0.43 / 0.55 | 49.77 / 49.49 | 50.06 / 49.84 | 6.13 / 6.21 | 0.52 / 0.45 | 2.74 / 4.90 | 25.9 / 122.2 |

On the compact cells every binding and crossing row holds. f at 1.3 V is 165.7 kHz at the lowest (ss
−40 °C) against 156.3 kHz on the drawn cells of 647a9cd (section "Fingers as drawn"), linearity is at
most 0.68 % against 1.09 %, and duty stays within 0.37 point of the schematic. The transition loss falls
from 10.7 … 16.0 % on the cells of 0fe062a to 4.89 … 6.89 %, but 12 of the 15 corner-temperatures
still lose more than the own row's 5 % (the worst is ss_lowrc 85 °C), with t_dr 23 … 49 ns and t_df 67 …
125 ns against 8.7 … 19.5 and 44.5 … 86.5 ns on the schematic. o2 still carries 6.5 fF against the
about 3 fF that the loss allows, so the rest is the comparator's own change, which is the next repair.
own_transition_loss is judged on the schematic in CI until the top cell is drawn.

## Where each row stands

`signoff run signoff/vco.toml` in `CI=true HOME= bash .ci/run` on a clean clone of commit fdce5e4 (SIGNOFF
OPEN, exit 0, 1767 s, benches 165.2 core-minutes). Its cells carry the sizes of the sizing run of
3b43815, re-rendered with every device written as drawn (section "Fingers as drawn"). signoff judges the
kit reading on the schematic at tt, ss and ff and at the crossings ss_lowrc and ff_highrc, each at −40,
27 and 85 °C. Every binding row and every crossing row is met on the schematic. They all stay open
because the whole oscillator has no layout. The last column gives the same row in the CI run of dc11dcd,
before the fingers were written as drawn. Frequencies, duty and supply current moved by less than
0.4 %, linearity and supply shift by at most 0.06 points, because M_SINK and its copies changed together. The mismatch rows moved by more, because new devices and mult
change the mismatch draws, so samples 27 and 2 are other devices than samples 19 and 6 before.

| row | limit | worst on the schematic, fdce5e4 | where | dc11dcd |
|---|---|---|---|---|
| supply_current | ≤ 10 µA | 8.34 µA | ff 85 °C | 8.33 µA |
| f_at_vctrl_min | ≤ 60 kHz | 50.07 kHz | ff 85 °C | 49.91 kHz |
| f_at_vctrl_max | ≥ 140 kHz | 170.3 kHz | ss 27 °C | 170.1 kHz |
| linearity | ≤ 2 % | 0.53 % | ss_lowrc 85 °C | 0.52 % |
| duty_min | ≥ 45 % | 49.77 % | ff_highrc 85 °C | 49.78 % |
| duty_max | ≤ 55 % | 50.39 % | ss −40 °C | 50.37 % |
| supply_shift | ≤ 3 % | 0.90 % | ss −40 °C | 0.84 % |
| duty_mc_min (30 samples, tt) | ≥ 45 % | 47.02 % | sample 27 | 47.33 % |
| duty_mc_max (30 samples, tt) | ≤ 55 % | 51.43 % | sample 2 | 52.31 % |
| startup | ≤ 200 µs | 103.8 µs | ss −40 °C | 103.9 µs |
| area | ≤ 40 000 µm² | not measured: no layout of the whole oscillator | — | — |
| mc_sigma (stretch) | ≤ 0.03 | 0.0461: not met | tt, 30 samples | 0.0469 |
| temp_drift (stretch) | ≤ 100 ppm/°C | not measured: no drift bench | — | — |
| period_jitter (stretch) | ≤ 1000 ppm | not measured: no jitter bench | — | — |
| own_supply_current | ≤ 10 µA | 8.10 µA | ss_lowrc 85 °C | 8.11 µA |
| own_f_at_vctrl_min | ≤ 60 kHz | 49.98 kHz | ss_lowrc 85 °C | 49.82 kHz |
| own_f_at_vctrl_max | ≥ 140 kHz | 170.7 kHz | ff_highrc −40 °C | 170.6 kHz |
| own_linearity | ≤ 2 % | 0.53 % | ss_lowrc 85 °C | 0.52 % |
| own_duty_min | ≥ 45 % | 49.77 % | ff_highrc 85 °C | 49.78 % |
| own_duty_max | ≤ 55 % | 50.37 % | ss_lowrc −40 °C | 50.36 % |
| own_supply_shift | ≤ 3 % | 0.87 % | ff_highrc −40 °C | 0.81 % |
| own_startup | ≤ 200 µs | 100.5 µs | ff_highrc −40 °C | 100.9 µs |
| own_transition_loss | ≤ 5 % | 4.21 % | ss_lowrc 85 °C | 4.21 % |

At VCTRL = 1.3 V the transition bench of the CI run of fdce5e4 gives t_dr 8.7 … 19.5 ns and t_df 44.5 …
86.5 ns over the 15 corner-temperatures, as at dc11dcd. t_dr is longest at ss −40 °C, and t_df at ss and ff_highrc 85 °C. The time lost is
2.74 … 4.21 % of the period, and the pump settles within 1.4 ns of each edge (ota_settle_ns). At tt 27 °C
the figures are 12.0 ns, 63.0 ns and 3.39 %.

The silicon reading (the resistors' card slope restored, which signoff does not simulate) was run on
the cells of dc11dcd outside CI, and was not repeated on the cells of d4433ca, whose kit-reading rows moved
as the table above shows. A script called gibsize.optimize's transistor_records on
cells/ with the tune, supply, startup and transition benches at the 15 corner-temperatures in both
readings (120 runs, 6 at a time, 3 141 s on a loaded machine; the script is not kept in the
repository). Every binding and crossing row is met in both readings, and no run failed. The tightest
rows in the silicon reading are listed below, with the sizing run of reports/size-vco.md on the cells
as it wrote them.

| row | silicon reading, dc11dcd | where | sizing run of 3b43815 |
|---|---|---|---|
| f_at_vctrl_max | 144.6 kHz (+3.3 %) | ss −40 °C | 145.6 kHz (+4.0 %) |
| supply_current | 9.61 µA (+3.9 %) | ff 85 °C | 9.59 µA (+4.1 %) |
| f_at_vctrl_min | 56.70 kHz (+5.5 %) | ff 85 °C | 57.11 kHz (+4.8 %) |
| own_f_at_vctrl_max | 145.0 kHz (+3.6 %) | ff_highrc −40 °C | 145.9 kHz |
| startup | 119.6 µs | ss −40 °C | 119.1 µs |
| own_transition_loss | 4.26 % | ss_lowrc 85 °C | 4.28 % |
