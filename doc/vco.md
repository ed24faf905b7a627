# The oscillator `vco`

The oscillator turns the biopotential amplifier's output VCTRL (0.5 … 1.3 V) into a square wave fout
for a counter. It is a relaxation oscillator on SKY130: a charge pump charges the timing capacitor C_T
with one copy of a current set by VCTRL and discharges it with another, and a comparator with
hysteresis turns the pump around each time the capacitor voltage vcap reaches one of two thresholds.
Every voltage and current that sets the frequency comes from a pnp bias core and from ratios of
res_xhigh_po lengths, never from VDD.

The signal path, cell by cell:

- vco_bias makes the reference current, the ladder taps vos, vlo, vmid and vhi, and the gate lines vbp
  and vbn of the unit current sources.
- vco_vi sinks I_VI = (VCTRL − V_os)/R_VI from VCTRL through the resistor R_VI. The gate of its sink,
  vgn, is the output.
- vco_ota copies I_VI twice from vgn: a down current (M_TAIL) and, through M_REF and a pfet mirror, an
  up current. While q is high the up current charges vcap, while q is low the down current discharges it.
- vco_cmp compares vcap with the threshold x. The divider R_HYS1, R_HYS2 places x between vmid and vsw,
  and vsw is vhi while q is high and vlo while q is low, so x sits at x_hi while vcap rises and at x_lo
  while it falls. q is high while vcap is below x.
- vco holds the four cells, C_T on vcap and a two-inverter buffer from q to fout.

A ramp across the window W = x_hi − x_lo at a slope I/C takes C·W/I, so

    f0   = 1 / (C·W·(1/I_up + 1/I_dn))
    f    = 1 / (1/f0 + 2·(t_dr + t_df))
    duty = I_dn / (I_up + I_dn)            (the fraction of the period with q high)

where C is C_T plus the parasitics on vcap, I_up and I_dn are the pump's copies of I_VI, and t_df (t_dr)
is the comparator's delay from vcap rising (falling) through x to q falling (rising) through VDD/2.
Each delay lets vcap overrun its threshold by the slope times the delay, and the next ramp has to come
back over the overrun, so every delay counts twice in a period. A static offset of the comparator moves
both thresholds alike and drops out of the period, so only the sum t_dr + t_df sets f. The derivation
and its checks with ideal elements are in the project's note *Period equation of the relaxation
oscillator*; designs/vco/model.py evaluates the same equations from the sizes.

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
| vctrl | in | VCTRL, 0.5 … 1.3 V; sinks I_VI into R_VI |
| vos | in | reference for vx, from vco_bias |
| vbp | in | gate of the error amplifier's tail |
| vgn | out | gate of M_SINK, carrying I_VI; copied by vco_ota |

vco_ota

| port | direction | what |
|---|---|---|
| vdd, vss | supply | |
| vgn | in | gate line of the V-to-I sink |
| q, qb | in | q high: the up current into out; q low: the down current out of out |
| out | in/out | the timing capacitor (vcap) |

vco_cmp

| port | direction | what |
|---|---|---|
| vdd, vss | supply | |
| vcap | in | the timing capacitor, inverting input |
| vmid, vhi, vlo | in | ladder taps: the divider's centre and the two switch levels |
| vbn | in | gate line of the tail, bleed and unit sinks |
| q, qb | out | q high while vcap is below x; qb its complement |

vco

| port | direction | what |
|---|---|---|
| vdd, vss | supply | 1.62 … 1.98 V |
| vctrl | in | 0.5 … 1.3 V from the biopotential amplifier |
| fout | out | square wave, buffered for a 50 fF counter input |

## Operating points

The tables in the cell sections below come from benches/op.sp, run by ngspice 45 on the schematic at
ss −40 °C 1.62 V, tt 27 °C 1.8 V and ff 85 °C 1.98 V (corner headers from gibsize.corners, R and C of
the process corner), at VCTRL = 0.5 and 1.3 V. The deck ramps the supply from 0 V in 10 µs with no
initial condition, waits 120 µs (0.5 V) or 100 µs (1.3 V), and samples every node in the middle of the
next q-high and q-low half periods, where vcap is halfway up or down its ramp. Branch currents are the
kit devices' own drain currents (`@m.xdut.….msky130_fd_pr__nfet_01v8[id]`), so under signoff the bench
needs `--schematic`.

<!-- (stand-in sizes: to be re-run on the committed cells) -->
These runs used stand-in cells: the template of commit 6be66de rendered with the sizes of commit 99d0e9c
(r_vi_l 392.7, mir_l 13.0, ota_ld 3.76/11.49 µm × 4, cmp_pair_w 1.17, cmp_tail_m 3, cmp_out_m 2,
r_hys1_l 205.3, r_hys2_l 114.7, c_t_w 13.97 µm × 4), with benches/op.sp of the working tree.
Every figure of vco_vi, vco_ota, vco_cmp and the top that follows is for those sizes. The bias core's
figures hold for any sizes, because no sizing variable acts on it.

## Bias core (vco_bias)

### How it works

A current-mode bandgap (Banba) sets one current I_B. An OTA forces the two core nodes a and b to the same
voltage, so each core branch carries a CTAT part V_EB1/R_1 through R_1A or R_1B and a PTAT part
V_T·ln(24)/R_0 through the pnp pair (Q_1 one unit, Q_2 24 units under R_0). Cascoded pfet sources on vbp
feed the two core branches, the ladder (2·I_B) and the vbn diode M_ND (1.37·I_B).

The ladder R_L1 … R_L4 is one 0p35 res_xhigh_po strip to vss. Each tap is (R_tap/R_1)·V_BG with
V_BG = V_EB1 + (R_1/R_0)·V_T·ln 24, a length ratio of one strip times a bandgap voltage, so it is flat in
temperature and supply and does not move with the R corner (±15 %), which moves I_B instead.

The OTA is an nfet_01v8_lvt pair with a resistor tail R_T and a pfet mirror; its output is vbp, and a
1.8 pF MiM capacitor from vbp to vdd is the dominant pole and keeps vbp one V_SG below vdd through a
supply step. The cascode line vbpc = VDD − V_SG(M_PCB) − I·R_PCB is fed by a sink on vbn. A start-up
inverter on vhi pulls vbp and vbpc low while vhi is low.

### Hand calculation

We take a 0p35 res_xhigh_po at 7.37 kΩ per µm of L (2000 Ω/sq, read from the ladder's operating point).

- pnp: V_EB of one pnp_05v5 at 0.1 µA is 0.757, 0.619 and 0.494 V at −40, 27 and 85 °C (kit model, tt),
  and dV_EB/dT = −2.0 mV/K at a PTAT current.
- Zero temperature coefficient of I_B: (dV_EB/dT)/R_1 + I_PTAT/T = 0. With I_PTAT = 78.5 nA,
  R_1 = 2.0 mV/K · 300 K / 78.5 nA = 7.6 MΩ (L = 1046.6 µm gives 7.71 MΩ), and
  R_0 = V_T·ln 24 / I_PTAT = 25.85 mV · 3.178 / 78.5 nA = 1.05 MΩ (L = 142.7 µm).
- I_B = 0.613 V / 7.71 MΩ + 78.5 nA = 79.5 + 78.5 = 158 nA (simulated 158 nA), and
  V_BG = I_B·R_1 = 0.613 + 7.33 · 82.2 mV = 1.216 V.
- N = 24 (a 5 × 5 array with Q_1 in the centre) gives V_T·ln 24 = 82 mV, so the OTA's offset (σ 2.0 mV
  over 30 mismatch samples) moves I_PTAT by 2.4 % instead of 3.7 % with N = 8.
- Ladder: 2·I_B through 447.3 µm of the strip gives vhi = 2 · (447.3/1046.6) · 1.216 V = 1.039 V
  (simulated 1.045 V). The taps follow the lengths: vos = 149.1/447.3 · vhi = 0.348 V,
  vlo = 234.3/447.3 · vhi = 0.547 V, vmid = 340.8/447.3 · vhi = 0.796 V.
- Sources: pfet W=2 L=8 (16 µm²). With 5.9 mV·µm / 4 µm = 1.5 mV of V_T mismatch and gm/I ≈ 15 /V,
  copies differ by about 2 %. A unit W=1 L=4 on the same gate carries 1.6 … 1.8 times as much (narrow and
  shorter), so I_B = 0.16 µA gives a unit current of about 0.25 µA; the vbn diode is fed by W=3.5 L=8,
  1.37·I_B.
- Cascode line: 0.126 µA through R_PCB (1.91 MΩ) keeps the main sources at V_SD = 0.20 … 0.25 V.
- OTA: R_T = 2.04 MΩ (L = 277 µm) gives a tail of (V(a) − V_GS,lvt)/R_T = 0.2 V / 2.04 MΩ = 0.10 µA,
  independent of the core current. A tail on vbn was tried first and let an over-current state starve
  the OTA (vbn high, tail large, od and vbp collapsing onto the tail node; seen at tt −40 °C in a
  0 … 1.98 V dc sweep). The pair runs at 50 nA a side, W=4 L=4; the loads are W=4 L=16. A 0.5 nA step
  into vbp overshoots by 3 … 18 % (ss, tt, ff at −40 and 85 °C); a 0.36 V supply step in 50 ns lifts vos
  by 40 … 54 mV, back within 0.3 mV after 3 µs and 0.02 mV after 8 µs.
- Supply: 2·I_B (core) + 2·I_B (ladder) + 1.37·I_B (vbn) + 0.126 µA (cascode line) + 0.10 µA (OTA) =
  5.37 · 0.158 + 0.226 = 1.07 µA at tt 27 °C (simulated 1.08 µA).
- Area (device areas): 25 pnp × 44.89 = 1122 µm², res_xhigh_po 0.35 × 3219 µm = 1127 µm², mosfet
  W·L·m 308 µm², MiM 900 µm²: 3457 µm².

### Operating point

At tt 27 °C, 1.8 V, with the comparator's 2 + 2 MΩ divider across vmid and vhi (benches/bias.sp):

| quantity | value |
|---|---|
| I_B per core branch | 0.158 µA |
| V(a) = V(b) | 0.613 V |
| ladder, vbn diode, cascode line, OTA tail | 0.317, 0.216, 0.126, 0.100 µA |
| start-up branch | 0.4 nA |
| cell supply | 1.08 µA |
| vos, vlo, vmid | 0.3484, 0.5474, 0.7962 V |
| vhi | 1.0449 V unloaded, 1.0041 V with the divider |
| vbp, vbn | VDD − 1.124 V, 0.628 V |
| unit pfet W=1 L=4 on vbp, unit nfet W=1 L=4 on vbn | 0.263 µA, 0.231 µA |

Over the nine corner-temperatures (tt, ss, ff with their R and C, at −40, 27 and 85 °C; benches/bias.sp
with headers from the kit's continuous/ parameter and model files, ngspice 45):

| quantity | range |
|---|---|
| vos | 0.3463 … 0.3492 V |
| vmid − vlo | 0.2473 … 0.2494 V |
| vos over VDD 1.62 … 1.98 V | 0.15 … 0.42 mV |
| vmid − vlo over VDD 1.62 … 1.98 V | 0.11 … 0.30 mV |
| cell supply | 0.92 … 1.32 µA (largest at ff −40 °C 1.98 V) |
| unit pfet, unit nfet | 0.22 … 0.32 µA, 0.20 … 0.28 µA |

These figures were made on the bias core of commit c81f7eb, whose devices, W, L and m are those of
today's cell; the drain and source areas added to every mosfet since change no dc figure.

### Headroom

V_SD or V_DS of each device in V, with the simulated V_DSsat in brackets, on the operating point
reached by a 0 → VDD dc sweep (commit c81f7eb):

| device | role | ss −40 °C 1.62 V | ff 85 °C 1.98 V |
|---|---|---|---|
| M_PA | core source | 0.246 (0.109) | 0.220 (0.156) |
| M_PAC | core cascode | 0.626 (0.115) | 1.269 |
| M_PL | ladder source | 0.246 (0.109) | 0.219 (0.156) |
| M_PLC | ladder cascode | 0.373 (0.116) | 0.757 |
| M_PN | vbn source | 0.227 (0.099) | 0.195 (0.140) |
| M_PNC | vbn cascode | 0.711 | 1.201 |
| M_NCB | cascode-line sink | 0.141 (0.080) | 0.715 |
| M_OA | OTA input, diode side | 0.187 (0.035) | 0.863 |
| M_OB | OTA input, output side | 0.149 (0.035) | 0.776 |
| a | V_EB of Q_1 | 0.748 | 0.491 |
| vbn | V_GS of M_ND | 0.682 | 0.585 |
| OTA tail | across R_T | 0.249 | 0.161 (79 nA) |
| vhi | with the divider | 1.001 | 1.004 |

At ss −40 °C the unit pfet's V_SG is 1.21 V, the lvt pair's V_GS 0.50 V and the diodes M_PCB, M_OL1 take
1.23 and 1.18 V; the tightest margin is M_NCB's, 61 mV above V_DSsat. At ff 85 °C the unit pfet's V_SG is
1.04 V and the lvt pair's V_GS 0.33 V.

### Start-up

In the dead state every current is zero and vhi = 0. M_SUP (pfet W=0.5 L=20, gate vhi) then holds su at
VDD, M_SUD (nfet W=1 L=4, gate vhi) is off, and M_SUI and M_SUI2 pull vbp and vbpc to vss, so every
source conducts. The inverter trips at vhi = 0.55 V (ss −40 °C 1.62 V) … 0.65 V (ss −40 °C 1.98 V) and
0.51 … 0.58 V at 85 °C (dc sweep of the inverter alone). With the pnps still off the core nodes sit at
R_1/(2·R_ladder)·vhi = 1.17·vhi = 0.60 … 0.76 V, where the pnps conduct and the OTA is inside its input
range, so the OTA takes over. The live vhi (1.0 V) is at least 0.35 V above the trip, and M_SUP then
leaks 0.3 pA at ss −40 °C 1.62 V and 25 nA at ff 85 °C 1.98 V (V_SG = 0.98 V). A first start-up that
released on vbn instead of vhi had a stuck state at −40 °C between 1.3 and 1.7 V in a 0 … 1.98 V dc
sweep (core at 80 nA, pnps off, V(a) = V(b) = 0.39 V below the OTA's input range).

We proved start-up with a VDD ramp from 0 to 1.62 or 1.98 V in 10 µs, no initial condition and a
transient without uic, at tt, ss and ff and −40, 27 and 85 °C: vos is within 5 % of its final value
5.8 … 8.0 µs after the ramp starts, and the final vos equals the dc value. A 1 ms ramp gives the same.
With M_SUI and M_SUI2 removed the 10 µs ramp stays dead (vos below 6 µV) at every point, so the transient
does not start from a lucky operating point. These runs were made at commit c81f7eb, before the
mosfets carried drain and source areas; the oscillator's startup row (benches/startup.sp) covers the
cell as it is now.

### Open points

- The comparator's divider pulls vhi down by 35 … 46 mV (2 + 2 MΩ across vmid and vhi, 62 nA), and with
  q low it pulls vmid down as much. Less than 5 mV would need a ladder segment of 80 kΩ (3 µA) or
  buffers. vos and vlo move by less than 0.01 mV, and with R_HYS1 = R_HYS2 the threshold window equals
  (vhi − vlo)/2 of the unloaded ladder within 0.1 mV at every corner (benches/bias.sp, vhi_load_mv and
  thr_window_v), because the ladder is fed by a current and the divider only re-shares the current of
  the segment it bridges. For other ratios the model's window() gives x_hi and x_lo with the loading.
- Mismatch (tt, 30 samples, the kit's mismatch models): σ(vos) = 13.5 mV (3.9 %) and σ(vhi − vlo) = 3.9 %,
  fully correlated, mostly the ladder's copy against the core's pfets and the OTA's offset. A vos error
  moves I_VI most at VCTRL = 0.5 V, where VCTRL − V_os is only 0.15 V.

## V-to-I (vco_vi)

### How it works

VCTRL touches nothing but R_VI. A pfet-input error amplifier (M_EAP on vx, M_EAN on vos, tail M_EATAIL
on vbp, nfet mirror M_EAL1 and M_EAL2) holds R_VI's far end vx at vos by driving the sink M_SINK, so
VCTRL sinks I_VI = (VCTRL − V_os)/R_VI. The amplifier's output vgn is M_SINK's gate, which the charge
pump copies. C_C (MiM, vgn to vx) is the Miller capacitor of the two-stage loop: the amplifier, then
M_SINK with R_VI as its load.

### Hand calculation

<!-- (stand-in sizes: to be re-run on the committed cells) -->
- R_VI = 2000 Ω/sq · (L − 0.059)/0.271 µm (the 0p35 strip's effective width) + heads = 2.90 MΩ at tt for
  L = 392.7 µm, so I_VI = (1.3 − 0.348)/2.90 MΩ = 0.328 µA at VCTRL = 1.3 V and 0.052 µA at 0.5 V
  (simulated 0.329 and 0.052 µA).
- M_EATAIL is W=1 L=20 on vbp, a fifth of a unit: 0.050 µA at tt, so each input carries 25 nA in weak
  inversion and gm_ea = 0.44 µS.
- M_SINK (W=2, L = mir_l) has gm_sink = 4.4 µS at 1.3 V and 1.1 µS at 0.5 V; the second stage's gain is
  gm_sink·R_VI = 13 and 3.1.
- C_C = 22 × 22 µm of MiM = 0.98 pF. Unity gain at gm_ea/(2π·C_C) = 71 kHz; the right-half-plane zero
  gm_sink/(2π·C_C) lies at 0.71 MHz (1.3 V) and 0.18 MHz (0.5 V), where it costs about 22° at unity
  gain. The output pole gm_sink/(2π·C_vx), with C_vx a few tens of fF (M_EAP's gate and R_VI's own
  capacitance), lies in the MHz, far above unity gain.
- The loop is slower than the oscillator at 1.3 V. Each q edge steps the drains of M_TAIL and M_REF,
  and the kick reaches vgn through their gate-drain capacitance (3 … 7.5 mV peak to peak in the table);
  by mid-ramp vgn is back within 0.7 mV of its level in the other half.

### Operating point and headroom

At ss −40 °C 1.62 V the pair's sources sit 0.18 V below vdd, 50 mV above M_EATAIL's V_DSsat; that is
the cell's tightest margin. M_SINK runs at V_DS = V_os = 0.35 V at every corner.

<!-- (stand-in sizes: to be re-run on the committed cells) -->
<!-- op table VCO_VI -->
| | ss −40 °C 1.62 V, 0.5 V | ss, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff, 1.3 V |
|---|---|---|---|---|---|---|
| I_VI (µA) | 0.0452 | 0.2857 | 0.0522 | 0.3293 | 0.0622 | 0.3885 |
| vx − vos (mV) | -0.26 | -0.16 | -0.49 | 1.01 | -0.65 | 1.74 |
| vgn (V) | 0.619 | 0.709 | 0.559 | 0.667 | 0.512 | 0.638 |
| vgn, q low − q high (mV) | 0.16 | -0.11 | 0.19 | -0.37 | 0.18 | -0.62 |
| vgn, kick at the edges, peak to peak (mV) | 7.5 | 3.2 | 6.5 | 3.0 | 5.9 | 2.9 |
| error amplifier tail (µA) | 0.0399 | 0.0399 | 0.0495 | 0.0495 | 0.0599 | 0.0599 |
| gm of M_EAP (µS) | 0.438 | 0.438 | 0.441 | 0.435 | 0.476 | 0.468 |
| gm of M_SINK (µS) | 1.120 | 4.605 | 1.075 | 4.376 | 1.097 | 4.386 |
| M_SINK V_DS = vx (V) | 0.349 | 0.348 | 0.348 | 0.348 | 0.346 | 0.347 |
| M_SINK V_DSsat (V) | 0.050 | 0.099 | 0.066 | 0.130 | 0.082 | 0.163 |
| M_EATAIL V_SD (V) | 0.181 | 0.182 | 0.438 | 0.439 | 0.679 | 0.679 |
| M_EATAIL V_DSsat (V) | 0.128 | 0.128 | 0.163 | 0.163 | 0.197 | 0.197 |
| M_EAP V_SD (V) | 0.849 | 0.849 | 0.840 | 0.840 | 0.837 | 0.838 |
| M_EAN V_SD (V) | 0.819 | 0.729 | 0.803 | 0.694 | 0.789 | 0.663 |
| M_EAL1 V_DS (V) | 0.590 | 0.589 | 0.522 | 0.521 | 0.464 | 0.463 |

## Charge pump (vco_ota)

### How it works

M_TAIL and M_REF are copies (W=2, L = mir_l) of M_SINK on vgn, so each carries I_VI. M_REF feeds the pfet
diode M_LD1, and M_LD2 mirrors it into the node up: that is the up current. M_TAIL sinks the down
current from the node dn. Four switches steer the two currents, and neither ever stops:

| q | up current (from vdd through M_LD2) | down current (into M_TAIL) |
|---|---|---|
| high | through M_UPON (pfet, gate qb = 0) into out | from vdd through M_DNOFF (nfet, gate q = vdd) |
| low | through M_UPOFF (pfet, gate q = 0) to vss | from out through M_DNON (nfet, gate qb = vdd) |

Because M_LD1 always carries I_ref and M_LD2 always carries I_up, the mirror's gate d1 never moves (it
stays within 1.2 mV between the halves) and no gate capacitance has to be recharged at an edge. The
former cell steered an nfet pair whose pfet mirror turned off in every half period and took time to
turn back on.

The up switches work as cascodes. Whichever of M_UPON and M_UPOFF conducts has its gate at 0 V, so up
sits one V_SG of a switch above ground in both halves (0.9 … 1.2 V) and moves by only 3 … 6 mV, so M_LD2
sees the same V_SD in both halves. Near the top of the ramp M_UPON can run out of V_SD (15 mV at ff
85 °C, 0.5 V, where up is lowest) and up then follows vcap, which M_LD2, still saturated, does not notice. The down side is not symmetric: with q high M_DNOFF is a source
follower that holds dn one V_GS below vdd, but with q low M_DNON's drain (vcap, 0.6 … 0.9 V) is below
its gate minus V_T, so it conducts in triode and dn follows vcap within a few mV. dn therefore moves by
0.05 … 0.52 V between the halves, and M_TAIL's long L keeps its current within 2 % of itself. Only the
q-low value sets the period, because with q high the down current goes to vdd.

### Hand calculation

- Currents: I_dn = I_VI·(W/L)_TAIL/(W/L)_SINK and I_up = I_VI·((W/L)_REF/(W/L)_SINK)·((W·m/L)_LD2/(W·m/L)_LD1),
  both 1:1. The copies run at larger V_DS than M_SINK (0.35 V): M_TAIL at vcap with q low, M_REF at d1.
  Channel-length modulation puts both 0.4 … 4 % above I_VI, by nearly the same amount, so the duty
  stays at 49.6 … 50.7 % (table).
- Up current's path: vdd, M_LD2, up, then M_UPON into vcap (q high) or M_UPOFF into vss (q low).
- Supply: M_LD1 carries I_ref all the time, M_LD2 carries I_up all the time, and M_DNOFF draws I_dn from
  vdd only while q is high (with q low the down current comes out of C_T). The cell therefore draws
  I_ref + I_up + I_dn/2 = 2.5·I on average; the table gives 2.51 … 2.60·I_VI.
- Duty: t_high = C·W/I_up and t_low = C·W/I_dn, so duty = I_dn/(I_up + I_dn). M_SINK's own error is common
  to both currents and drops out.

What is left of the duty error is the mismatch of M_TAIL against M_REF and of M_LD2 against M_LD1:
duty − 50 % = (ε_dn − ε_up)/4 with ε_dn − ε_up = ε(M_TAIL : M_REF) − ε(M_LD2 : M_LD1). Each pair's σ(ΔI/I)
is (gm/I_D)·A_VT/√(W·L·m), and we take A_VT ≈ 5.9 mV·µm for both kinds, with gm/I_D from the op table:

<!-- (stand-in sizes: to be re-run on the committed cells) -->
| pair | √(W·L·m) | σ(ΔV_T) | gm/I_D at 0.5 / 1.3 V (tt) | σ(ΔI/I) at 0.5 / 1.3 V |
|---|---|---|---|---|
| M_TAIL : M_REF (2/13.0 µm) | 5.10 µm | 1.16 mV | 20.5 / 13.3 /V | 2.4 / 1.5 % |
| M_LD2 : M_LD1 (3.76/11.49 µm × 4) | 13.1 µm | 0.45 mV | 17.1 / 15.0 /V | 0.77 / 0.68 % |

So σ(duty) = √(2.4² + 0.77²)/4 = 0.63 point at 0.5 V and 0.42 point at 1.3 V. The nfet pair dominates,
and its gm/I_D, higher at low current, makes 0.5 V the worse end. The rows duty_mc_min and duty_mc_max
(benches/mismatch.sp, 30 samples) are the check.

### Operating point and headroom

Every current source stays saturated at both corners: M_TAIL at V_DS = vcap ≥ 0.61 V with q low (the
lower threshold), M_REF at d1 ≥ 0.44 V (ss −40 °C, 1.3 V), M_LD2 at V_SD ≥ 0.45 V, each against a
V_DSsat of at most 0.17 V. M_DNON is a closed switch with at most 16 mV across it.

<!-- (stand-in sizes: to be re-run on the committed cells) -->
<!-- op table VCO_OTA -->
| | ss −40 °C 1.62 V, 0.5 V | ss, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff, 1.3 V |
|---|---|---|---|---|---|---|
| I_ref, M_REF (µA) | 0.0458 | 0.2869 | 0.0537 | 0.3336 | 0.0645 | 0.3955 |
| I_up, q high (µA) | 0.0456 | 0.2870 | 0.0537 | 0.3344 | 0.0648 | 0.3967 |
| I_up, q low (µA) | 0.0458 | 0.2841 | 0.0538 | 0.3300 | 0.0646 | 0.3912 |
| I_dn, q high (µA) | 0.0470 | 0.2911 | 0.0544 | 0.3365 | 0.0650 | 0.3976 |
| I_dn, q low (µA) | 0.0468 | 0.2901 | 0.0537 | 0.3324 | 0.0637 | 0.3906 |
| I_up/I_VI − 1, q high (%) | 0.85 | 0.44 | 2.90 | 1.54 | 4.16 | 2.12 |
| I_dn/I_VI − 1, q low (%) | 3.60 | 1.52 | 2.92 | 0.92 | 2.39 | 0.55 |
| I_dn/(I_up + I_dn) (%) | 50.67 | 50.27 | 50.00 | 49.85 | 49.57 | 49.61 |
| charge-pump supply (µA) | 0.1154 | 0.7178 | 0.1347 | 0.8314 | 0.1613 | 0.9839 |
| same, over I_VI | 2.552 | 2.512 | 2.582 | 2.525 | 2.593 | 2.533 |
| gm/I_D of M_TAIL (1/V) | 24.5 | 16.0 | 20.5 | 13.3 | 17.5 | 11.3 |
| gm/I_D of M_LD2 (1/V) | 21.7 | 18.8 | 17.1 | 15.0 | 15.0 | 12.8 |
| d1, q high (V) | 0.5242 | 0.4357 | 0.8324 | 0.7212 | 1.1181 | 0.9901 |
| d1, q low (V) | 0.5240 | 0.4362 | 0.8323 | 0.7221 | 1.1183 | 0.9912 |
| up, q high (V) | 1.0959 | 1.1675 | 1.0003 | 1.0893 | 0.9252 | 1.0259 |
| up, q low (V) | 1.0924 | 1.1634 | 0.9957 | 1.0839 | 0.9192 | 1.0197 |
| dn, q high (V) | 0.854 | 0.796 | 1.077 | 1.010 | 1.289 | 1.212 |
| dn, q low (V) | 0.761 | 0.748 | 0.768 | 0.764 | 0.766 | 0.763 |
| M_TAIL V_DSsat (V) | 0.050 | 0.099 | 0.066 | 0.130 | 0.082 | 0.163 |
| M_REF V_DS = d1 (V) | 0.524 | 0.436 | 0.832 | 0.721 | 1.118 | 0.990 |
| M_LD1 V_SD (V) | 1.096 | 1.184 | 0.968 | 1.079 | 0.862 | 0.990 |
| M_LD2 V_SD, q high (V) | 0.524 | 0.452 | 0.800 | 0.711 | 1.055 | 0.954 |
| M_LD2 V_DSsat (V) | 0.043 | 0.075 | 0.054 | 0.092 | 0.064 | 0.108 |
| M_UPON V_SD, q high (V) | 0.330 | 0.403 | 0.231 | 0.321 | 0.159 | 0.261 |
| M_UPON V_SD at the upper threshold, up − x_hi (V) | 0.185 | 0.259 | 0.085 | 0.177 | 0.015 | 0.119 |
| M_UPOFF V_SD, q low (V) | 1.092 | 1.163 | 0.996 | 1.084 | 0.919 | 1.020 |
| M_DNOFF V_DS, q high (V) | 0.766 | 0.824 | 0.723 | 0.790 | 0.691 | 0.768 |
| M_DNON V_DS, q low (mV) | 2.8 | 15.0 | 0.5 | 3.4 | 0.4 | 1.9 |

## Comparator (vco_cmp)

### How it works

The divider R_HYS1 (vmid to x) and R_HYS2 (x to vsw) puts x at vmid + (vsw − vmid)·R_HYS1/(R_HYS1 + R_HYS2),
with vsw = vhi (q high) or vlo (q low) passed by transmission gates from the ladder. The input stage is
an nfet pair, M_INP on x and M_INN on vcap, on the tail M_CTAIL (cmp_tail_m unit sinks on vbn). Its loads
are pfet diodes, M_LDP on dp and M_LDN on dn (W=1 L=1), and a bleed sink on each (M_BLP, M_BLN, one unit
on vbn) keeps both diodes conducting.

The output stage copies the two diode currents k = cmp_out_m times: M_OUTA (gate dp) into the nfet diode
M_MRA (node na), whose twin M_MRB pulls o2 down, and M_OUTB (gate dn) pulls o2 up. The inverters
M_I2P/M_I2N and M_I3P/M_I3N make q and qb. When vcap rises above x, M_INN takes the tail, dn falls, M_OUTB
pushes harder while M_MRB lets go, o2 rises and q falls; x then steps down to x_lo, which overdrives the
pair the other way (regeneration through the divider).

### Hand calculation

- Diodes with bleed: with the tail wholly on one side, the other diode still carries the bleed, so dp and
  dn stay one V_SG below vdd and swing only between V_SG at I_tail + I_bleed and at I_bleed: 77 … 102 mV
  (table, dn − dp with q high). Without the bleed, the far side's diode would carry only the off input's leakage, its node
  would rise toward vdd, and the next decision would first have to pull it back down. The diodes are
  low-impedance nodes (1/gm ≈ 145 kΩ with about 15 fF), so the input stage has no memory and passes
  gm·(vcap − x) straight to the output stage.
- o2 rests at a rail. With q high (vcap below x) the tail is on dp's side: M_OUTA carries
  k·(I_tail + I_bleed), so M_MRB could sink that much, while M_OUTB sources only k·I_bleed; o2 sits 20 …
  33 mV above vss with M_MRB in triode. With q low it is the mirror image and o2 sits 29 … 43 mV below
  vdd.
- Delay while o2 tracks the ramp: near the crossing both output devices are saturated, the input stage
  delivers G = k·gm_1 (gm_1 of one input device at I_tail/2) into r_o2 = 1/(gds_OUTB + gds_MRB) in
  parallel with C_o2. For a ramp of slope s, o2 follows its static curve one time constant late,
  t_d = r_o2·C_o2, provided it has left its rail before the crossing (G·r_o2·s·r_o2·C_o2 below the
  distance from the rail to the inverter's trip, about VDD/2). On a fast ramp o2 is still on its rail and
  has to integrate, t_d = √(2·C_o2·(VDD/2)/(G·s)); the shorter of the two holds. C_o2 is the inverter's
  gates (M_I2P, M_I2N) and the drains of M_OUTB and M_MRB (junction and overlap); the inverter's
  gate-drain overlap adds its Miller share near the trip, where the inverter's gain reaches about 12.
- Static offset: the trip (q at VDD/2) lies a few mV from x because M_OUTB and M_MRB see other V_DS than
  the devices they copy. The offset is nearly the same at both thresholds (2.7 and 3.7 mV in the
  estimate below), so it shifts x_hi and x_lo together: it lengthens one delay and shortens the other,
  and only the difference between the two offsets reaches the period.
- Supply current: the tail and both bleeds always flow through the diodes. In each half one output
  branch carries k·(I_tail + I_bleed) from vdd and the other k·I_bleed, and M_MRB, on its rail, passes
  what M_OUTB gives it or M_OUTB what M_MRB takes, so over a period the cell draws
  I_tail + 2·I_bleed + k·(I_tail/2 + 2·I_bleed). The table shows this within 0.2 % (ss), 4 % (tt) and
  7 % (ff). The inverter M_I2P/M_I2N adds its crowbar current, because o2 crosses its threshold slowly
  (10 … 14 mV/ns at tt): 0.29 µA at tt, 1.3 V and 0.85 µA at ff 85 °C, 1.3 V, growing with f.

### Operating point and headroom

The input stage's tail is the tight spot. Its node ctail sits one V_GS of the conducting input below
the higher of vcap and x, so it is lowest at the lower threshold, where vcap and x both sit at
x_lo ≈ 0.61 V. There M_CTAIL falls out of saturation at every corner of the stand-in run: V_DS 12 mV at
ss −40 °C (V_DSsat 76 mV), where the tail drops from 0.54 to 0.13 µA, 41 … 44 mV at tt and 75 … 81 mV at
ff. The lower threshold is then decided by a quarter of the tail at ss −40 °C, which slows t_dr there.
A lower threshold nearer vmid or a wider input pair (a smaller V_GS) restores the margin.

<!-- (stand-in sizes: to be re-run on the committed cells) -->
<!-- op table VCO_CMP -->
| | ss −40 °C 1.62 V, 0.5 V | ss, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff, 1.3 V |
|---|---|---|---|---|---|---|
| tail, mid-ramp (µA) | 0.544 | 0.544 | 0.628 | 0.628 | 0.740 | 0.740 |
| tail, at the lower threshold (µA) | 0.136 | 0.131 | 0.385 | 0.371 | 0.584 | 0.572 |
| one bleed (µA) | 0.188 | 0.188 | 0.218 | 0.218 | 0.258 | 0.259 |
| M_LDP, q high: tail side (µA) | 0.717 | 0.716 | 0.820 | 0.818 | 0.952 | 0.951 |
| M_LDP, q low: bleed side (µA) | 0.198 | 0.195 | 0.238 | 0.235 | 0.293 | 0.290 |
| M_OUTA, q high (µA) | 1.424 | 1.423 | 1.641 | 1.637 | 1.915 | 1.913 |
| M_OUTB, q high (µA) | 0.408 | 0.408 | 0.492 | 0.494 | 0.615 | 0.617 |
| M_OUTA, q low (µA) | 0.395 | 0.390 | 0.477 | 0.472 | 0.591 | 0.586 |
| M_OUTB, q low (µA) | 0.457 | 0.451 | 0.557 | 0.551 | 0.693 | 0.687 |
| diodes and output stage, average (µA) | 2.216 | 2.213 | 2.670 | 2.679 | 3.216 | 3.232 |
| tail + 2 bleed + k(tail/2 + 2 bleed), k = 2 (µA) | 2.217 | 2.217 | 2.566 | 2.566 | 3.030 | 3.031 |
| inverter M_I2P/M_I2N, average (µA) | 0.005 | 0.015 | 0.104 | 0.286 | 0.536 | 0.847 |
| x, q high (V) | 0.9105 | 0.9085 | 0.9153 | 0.9120 | 0.9105 | 0.9066 |
| x, q low (V) | 0.6154 | 0.6154 | 0.6142 | 0.6146 | 0.6107 | 0.6117 |
| dp, q high: tail side (V) | 0.432 | 0.432 | 0.720 | 0.720 | 0.992 | 0.992 |
| dn, q high: bleed side (V) | 0.509 | 0.509 | 0.812 | 0.812 | 1.094 | 1.094 |
| na, q high (V) | 0.752 | 0.752 | 0.697 | 0.697 | 0.654 | 0.654 |
| na, q low (V) | 0.685 | 0.685 | 0.621 | 0.620 | 0.572 | 0.571 |
| o2, q high (V) | 0.020 | 0.020 | 0.026 | 0.026 | 0.032 | 0.033 |
| vdd − o2, q low (V) | 0.029 | 0.029 | 0.035 | 0.035 | 0.043 | 0.043 |
| M_CTAIL V_DS, mid-ramp q high (V) | 0.178 | 0.177 | 0.239 | 0.236 | 0.278 | 0.275 |
| M_CTAIL V_DS, mid-ramp q low (V) | 0.065 | 0.065 | 0.120 | 0.120 | 0.160 | 0.160 |
| M_CTAIL V_DS, at the upper threshold (V) | 0.203 | 0.204 | 0.267 | 0.267 | 0.308 | 0.309 |
| M_CTAIL V_DS, at the lower threshold (V) | 0.012 | 0.011 | 0.043 | 0.041 | 0.076 | 0.075 |
| M_CTAIL V_DSsat (V) | 0.076 | 0.076 | 0.095 | 0.095 | 0.114 | 0.114 |
| M_INP V_DS, q high (V) | 0.253 | 0.255 | 0.482 | 0.484 | 0.714 | 0.717 |
| M_INN V_DS, q low (V) | 0.375 | 0.376 | 0.603 | 0.604 | 0.833 | 0.834 |
| M_LDP V_SD, q high (V) | 1.188 | 1.188 | 1.080 | 1.080 | 0.988 | 0.988 |

## Top cell (vco)

C_T is c_t_m square cap_mim_m3_1 units of c_t_w (at most 30 µm, the kit's limit); 4 × 13.97 µm gives
1.595 pF at tt. The buffer is two inverters, the last (W = 2/1 µm) driving the 50 fF counter input in
under 1 ns.

<!-- (stand-in sizes: to be re-run on the committed cells) -->
<!-- op table TOP -->
| | ss −40 °C 1.62 V, 0.5 V | ss, 1.3 V | tt 27 °C 1.8 V, 0.5 V | tt, 1.3 V | ff 85 °C 1.98 V, 0.5 V | ff, 1.3 V |
|---|---|---|---|---|---|---|
| f (kHz) | 43.3 | 259.5 | 55.6 | 330.6 | 75.9 | 441.9 |
| duty of q (%) | 50.20 | 49.91 | 49.59 | 49.66 | 49.03 | 49.40 |
| supply current (µA) | 3.34 | 3.97 | 4.04 | 4.81 | 5.39 | 6.55 |
| vos (V) | 0.3490 | 0.3483 | 0.3484 | 0.3471 | 0.3464 | 0.3448 |
| vlo, q low (V) | 0.5482 | 0.5484 | 0.5473 | 0.5475 | 0.5442 | 0.5453 |
| vmid, q low (V) | 0.7352 | 0.7354 | 0.7340 | 0.7347 | 0.7297 | 0.7312 |
| vhi, q high (V) | 0.9880 | 0.9863 | 0.9832 | 0.9798 | 0.9772 | 0.9731 |
| vbn (V) | 0.682 | 0.682 | 0.628 | 0.628 | 0.585 | 0.585 |
| V_SG on vbp (V) | 1.222 | 1.222 | 1.124 | 1.124 | 1.042 | 1.042 |

The supply current is above the sum of the cells' static currents by the comparator's inverter crowbar
and the switching of q, qb, fout and the pump's internal nodes; at ff 85 °C, 1.3 V this is about 1 µA.
The per-period average moves by ±2 % from period to period at that corner, so the tune bench's figure
(averaged over two periods with a 5 ns step) is the one the supply row judges.

### Transitions at tt 27 °C, VCTRL = 1.3 V

<!-- (stand-in sizes: to be re-run on the committed cells) -->
One hand estimate of the transition figures, from the node capacitances and currents of ngspice
operating points: the loop opened (the transmission gates replaced by vsw tied to vhi or vlo), vcap at
the dc trip where q crosses VDD/2, stand-in sizes, tt 27 °C 1.8 V.

| quantity | upper threshold (t_df) | lower threshold (t_dr) |
|---|---|---|
| input device M_INN: I_D, gm_1 | 0.32 µA, 6.5 µS | 0.20 µA, 4.2 µS (tail 0.38 µA) |
| G = k·gm_1, k = 2 | 13.0 µS | 8.3 µS |
| gds of M_OUTB, M_MRB | 23 nS, 131 nS | 18 nS, 107 nS |
| r_o2 | 6.49 MΩ | 8.01 MΩ |
| C_o2: gates of M_I2P, M_I2N | 0.96 + 0.38 fF | same |
| C_o2: drains of M_OUTB, M_MRB (junction + overlap) | 0.87 + 0.15, 0.48 + 0.25 fF | same |
| C_o2 | 3.08 fF | 3.08 fF |
| τ = r_o2·C_o2 | 20.0 ns | 24.7 ns |
| static offset (trip − x) | +2.67 mV | +3.68 mV |
| slope s = I/C, C = 1.595 pF + 8 fF | 0.209 V/µs (I_up 0.334 µA) | 0.207 V/µs (I_dn 0.332 µA) |
| G·r_o2·s·τ, against 0.86 … 0.89 V from the rail to the trip | 0.35 V: tracking | 0.34 V: tracking |
| integrating form √(2·C_o2·0.88 V/(G·s)) | 45 ns | 56 ns |

So t_df = τ + 2.67 mV/s = 20.0 + 12.8 = 32.8 ns and t_dr = τ − 3.68 mV/s = 24.7 − 17.8 = 6.9 ns (the
trip lies above x, so the falling ramp reaches it before x). With x_hi − x_lo = 0.2972 V (op table),
1/f0 = C·W·(1/I_up + 1/I_dn) = 2.857 µs, f0 = 350.0 kHz, and f = 1/(1/f0 + 2 · 39.7 ns) = 340.6 kHz,
a loss 1 − f/f0 of 2.7 %. Counting the inverter's gate-drain overlap (0.20 fF) at its peak gain of 11.7
raises C_o2 to 5.4 fF and τ to 34.9 and 43.1 ns, and gives t_df = 47.7 ns, t_dr = 25.3 ns and a loss of
4.9 %. The two estimates bracket the bench.

benches/transition.sp on the same cells at the same point (ngspice 45, working tree of 6be66de):

| figure | hand, C_o2 = 3.08 fF | hand, with the inverter's Miller share | transition.sp |
|---|---|---|---|
| t_df (ns) | 32.8 | 47.7 | 40.2 |
| t_dr (ns) | 6.9 | 25.3 | 18.4 |
| t_dr + t_df (ns) | 39.7 | 73.0 | 58.6 |
| f0 (kHz) | 350.0 | 350.0 | 349.5 |
| loss 1 − f/f0 (%) | 2.7 | 4.9 | 5.47 |

The sum t_dr + t_df, the figure that sets f, is within a factor of 1.5 either way. t_dr on its own is
the difference of two terms of the same size, τ and the offset's share, and the first estimate misses
it by a factor of 2.7. The bench's loss is larger than its own delays account for (2·58.6 ns of a
2.86 µs period is 4.1 %; its f is 1.6 % below 1/(1/f0 + 2·(t_dr + t_df))). The ramps are not straight
next to the edges: vcap steps at the edge where q rises, and the falling ramp runs up to 1.5 % slow
for its first fifth (the kick on vgn). The mid-ramp slopes that define f0 see neither. In the bench's waveform o2 leaves its
rail more than 100 ns before the crossing and the inverter switches 0.5 … 0.7 ns after o2 crosses its
trip, as the tracking picture assumes.

## Load on VCTRL

VCTRL drives R_VI into vx, which the error amplifier holds at V_os ≈ 0.35 V: the amplifier that drives
VCTRL sees a resistor R_VI to a 0.35 V source, plus the resistor's capacitance to the substrate, and
sinks (VCTRL − V_os)/R_VI. R_VI is in cells/vco_vi.spice; its lowest value is at the ff corner
(R_sheet − 15 %).

## Layouts

vco_ota and vco_cmp are drawn from Python as Magic Tcl (`make views`). The bias core, the V-to-I, C_T,
the buffer and the top are not laid out yet, so their rows are judged on the schematic (signoff's
ROW/schematic items) and stay open in signoff/pending.

## Where each row stands

(lead: re-made from the CI run of the landing commit)
