* vco_bias and vco_vi as the hand-sized cells/*.spice were at commit 7ed8a7f (unchanged at 5a283c1), before
* gibsize size wrote any, except the ladder of vco_bias, which carries twice that current (M_PL, M_PLC m=4)
* through half those lengths; vco_ota, vco_cmp and vco as designs/vco/vco.spice.j2 renders them with its defaults
* (the current-steering charge pump and the diode-load comparator).  Since the OTA's tail moved into vco_vi,
* M_TAIL sits there, and M_REF beside it; every resistor carries the l of the bent device that the layout
* draws, and the ladder is 5 : 5 : 4 : 7 segments of one unit.  Every mosfet is written as it is drawn (the
* finger width and count, with mult equal to m).  The template rendered with its defaults must give these
* devices (tests/test_render.py).

* vco_bias -- pnp_05v5 bias core of the oscillator: a Banba reference current, the res_xhigh_po ladder
*             (vos, vlo, vmid, vhi) and the gate voltages vbp, vbn of the unit current sources
*
* Purpose: every voltage and current that sets the oscillator's frequency comes from here, never from VDD.
*   An OTA forces V(a) = V(b), so each core branch carries I_B = V_EB1/R_1 + V_T*ln(24)/R_0: a CTAT part
*   through R_1A / R_1B and a PTAT part through the pnps (Banba).  A cascoded copy of 4*I_B runs down the
*   ladder R_L1..R_L4 to vss, so each tap is (R_tap/R_1) * (V_EB1 + (R_1/R_0)*V_T*ln 24): a length ratio of
*   one 0p35 res_xhigh_po strip times a bandgap voltage, flat in temperature and in supply.
*   vbp is the gate line of the cascoded pfet sources; vbn is a nfet diode (W=1 L=4) fed by a 1.37 x copy.
*
* Topology: pnp_05v5 pair 1x / 24x with R_0 and two R_1 to vss, forced equal by a nfet_01v8_lvt OTA
*   (resistor tail, pfet mirror; output = vbp) that drives cascoded pfet sources for the core, the ladder
*   and the vbn diode; start-up = an inverter on vhi that pulls vbp and the cascode line low while vhi is low.
*
* Operating point (tt 27 C, 1.8 V, the comparator's 2 + 2 MOhm divider across vhi-vmid):
*   I_B = 0.158 uA per core branch, V(a) = V(b) = 0.613 V, ladder 0.317 uA, vbn diode 0.216 uA,
*   cascode line 0.126 uA, OTA tail 0.100 uA, start-up 0.4 nA; cell supply 1.08 uA.
*   vos 0.3484 V, vlo 0.5474 V, vmid 0.7962 V, vhi 1.0449 V unloaded (1.0041 V with the divider on it);
*   vbp = VDD - 1.124 V, vbn = 0.628 V; a unit pfet W=1 L=4 on vbp carries 0.263 uA, a unit nfet W=1 L=4
*   on vbn 0.231 uA.
*   All corners: benches/bias.sp run at tt (nom R, C), ss (high R, C), ff (low R, C) x -40/27/85 C with
*   headers built from the kit's continuous/ parameter and model files (ngspice 45, the bias work's report):
*   vos 0.3463 .. 0.3492 V, vmid-vlo 0.2473 .. 0.2494 V, vos line over 1.62 .. 1.98 V 0.15 .. 0.42 mV,
*   vmid-vlo line 0.11 .. 0.30 mV, supply 0.92 .. 1.32 uA (largest at ff -40 C 1.98 V),
*   unit pfet 0.22 .. 0.32 uA, unit nfet 0.20 .. 0.28 uA.
*
* Hand calculation (a 0p35 res_xhigh_po reads 7.37 kOhm per um of L at 2000 Ohm/sq, from the ladder's op):
*   pnp: V_EB of one pnp_05v5 at 0.1 uA is 0.757 / 0.619 / 0.494 V at -40 / 27 / 85 C (kit model, tt),
*     dV_EB/dT = -2.0 mV/K at a PTAT current.
*   zero TC of I_B: (dV_EB/dT)/R_1 + I_PTAT/T = 0 -> 2.0 mV/K / R_1 = I_PTAT / 300 K.
*     I_PTAT = 78.5 nA -> R_1 = 2.0e-3 * 300 / 78.5e-9 = 7.6 MOhm (L = 1046.6 um: 7.71 MOhm);
*     R_0 = V_T*ln 24 / I_PTAT = 25.85 mV * 3.178 / 78.5 nA = 1.05 MOhm (L = 142.7 um).
*     I_B = 0.613 V / 7.71 MOhm + 78.5 nA = 79.5 + 78.5 = 158 nA (simulated 158 nA).
*     V_BG = I_B * R_1 = V_EB1 + (R_1/R_0)*V_T*ln 24 = 0.613 + 7.33 * 82.2 mV = 1.216 V.
*   N = 24 (a 5 x 5 array, Q_1 in the centre): V_T*ln 24 = 82 mV, so the OTA's offset (sigma 2.0 mV in a
*     30-sample mismatch run) moves I_PTAT by 2.4 % instead of 3.7 % with N = 8.
*   ladder: 2*I_B through sum(L) = 447.3 um of the same strip:
*     vhi = 2 * (447.3 / 1046.6) * 1.216 V = 1.039 V (simulated 1.045 V); taps at the ratio of lengths:
*     vos = 149.1/447.3 * vhi = 0.348 V, vlo = 234.3/447.3 * vhi = 0.547 V, vmid = 340.8/447.3 * vhi = 0.796 V.
*     The taps hold length ratios and V_BG only: the R corner (+-15 %) and a resistor slope in temperature
*     (the card's tc1, which ngspice drops) move I_B, not the taps.
*   sources: pfet W=2 L=8 (16 um2; Pelgrom 5.9 mV*um / 4 um = 1.5 mV, times gm/I ~ 15 /V -> ~ 2 % between
*     copies, hand estimate); a unit W=1 L=4 on the same gate carries 1.6 .. 1.8 x as much (narrow,
*     shorter device), hence I_B = 0.16 uA for a unit current of about 0.25 uA; the vbn diode is fed by
*     W=3.5 L=8, which gives 1.37 x I_B.
*   line: the OTA is symmetric in VDD (od on the diode side and vbp on the output side both sit one V_SG
*     below VDD); every copy is cascoded with vbpc = VDD - V_SG(M_PCB) - I_NCB*R_PCB
*     = VDD - V_SG - 0.126 uA * 1.91 MOhm, so the mains' V_SD stays at 0.20 .. 0.25 V.
*   OTA: resistor tail R_T = 2.04 MOhm (L = 277 um): I_tail = (V(a) - V_GS,lvt)/R_T = 0.2 V / 2.04 MOhm
*     = 0.10 uA, independent of the core current (a tail on vbn let an over-current state starve the OTA:
*     vbn high -> tail large -> od and vbp collapse onto the tail node; seen at tt -40 C in a 0 .. 1.98 V dc
*     sweep before this change).  Pair nfet_01v8_lvt W=4 L=4 at 50 nA; loads W=4 L=16.
*     Dominant pole on vbp: C_C = 1.8 pF MiM (30 x 30 um) to vdd, so that vbp follows a VDD step.
*     A 0.5 nA step into vbp overshoots 3 .. 18 % (ss/ff/tt, -40 and 85 C); a 0.36 V VDD step in 50 ns
*     lifts vos by 40 .. 54 mV, within 0.3 mV of the end value after 3 us and 0.02 mV after 8 us.
*   supply: 2 I_B (core) + 2 I_B (ladder) + 1.37 I_B (vbn diode) + 0.126 (cascode line) + 0.10 (OTA) uA
*     + start-up leak = 5.37 * 0.158 + 0.226 = 1.07 uA at tt 27 C (simulated 1.08 uA); ff (low R):
*     1.32 uA at -40 C 1.98 V, the largest of the nine corner-temperatures (budget 2 uA).
*   start-up: dead state (all currents zero) has vhi = 0: M_SUP (pfet W=0.5 L=20, gate vhi) holds su at VDD,
*     M_SUD (nfet W=1 L=4, gate vhi) is off, M_SUI / M_SUI2 pull vbp and vbpc to vss, every source
*     conducts.  The inverter M_SUP / M_SUD trips at vhi = 0.55 V (ss -40 C 1.62 V) .. 0.65 V (ss -40 C
*     1.98 V), 0.51 .. 0.58 V at 85 C (dc sweep of the inverter alone): with the pnps off the core nodes sit
*     at R_1/(2 R_lad) * vhi = 1.17 * vhi = 0.60 .. 0.76 V, where the pnps conduct and the OTA is inside
*     its input range, so the OTA takes over; live vhi = 1.0 V is >= 0.35 V above the trip.  Live leak: M_SUP 0.3 pA at ss -40 C 1.62 V,
*     25 nA at ff 85 C 1.98 V (V_SG = 0.98 V).  (A first start-up released on vbn instead of vhi; a
*     0 .. 1.98 V dc sweep then found a stuck state at -40 C, 1.3 .. 1.7 V: core at 80 nA, pnps off,
*     V(a) = V(b) = 0.39 V below the OTA's input range.)
*   Proven: VDD ramp 0 -> 1.62 or 1.98 V in 10 us, no initial condition, tran without uic, at tt/ss/ff x
*     -40/27/85 C: vos within 5 % of its final value 5.8 .. 8.0 us after the start of the ramp, final vos
*     equal to the dc value; the same with a 1 ms ramp; with M_SUI and M_SUI2 removed the 10 us ramp stays
*     dead (vos < 6 uV) at every point, so the transient does not start from a lucky operating point.
*   area (device areas): 25 pnp x 44.89 = 1122 um2; res_xhigh_po 0.35 um x 3219 um = 1127 um2;
*     MOS W*L*m = 308 um2; MiM 900 um2; sum 3457 um2 (budget 6000 um2).
*
* Headroom (V_DS or V_SD of each device, simulated vdsat in brackets; op reached by a 0 -> VDD dc sweep):
*   ss -40 C 1.62 V (unit pfet V_SG 1.21 V, V_EB 0.748 V, lvt pair V_GS 0.50 V):
*     core     vdd - M_PA 0.246 (0.109) - M_PAC 0.626 (0.115) - a 0.748 V
*     ladder   vdd - M_PL 0.246 (0.109) - M_PLC 0.373 (0.116) - vhi 1.001 V (loaded)
*     vbn      vdd - M_PN 0.227 (0.099) - M_PNC 0.711 - M_ND diode 0.682 V
*     cascode  vdd - M_PCB diode 1.231 - R_PCB 0.248 - M_NCB 0.141 (0.080)          tightest: 61 mV
*     OTA      vdd - M_OL1 diode 1.184 - od 0.436 - M_OA 0.187 (0.035) - tail 0.249 - R_T
*              vdd - M_OL2 1.222 - vbp 0.398 - M_OB 0.149 (0.035) - tail
*     start-up M_SUP V_SG 0.62 V (off), su = 0, M_SUI / M_SUI2 V_GS = 0;
*              dead: M_SUP V_SG = 1.62 V against |V_Tp| ~ 1.0 V, M_SUI V_GS = 1.62 V against 0.69 V.
*   ff 85 C 1.98 V (unit pfet V_SG 1.04 V, V_EB 0.491 V, lvt pair V_GS 0.33 V):
*     core     vdd - M_PA 0.220 (0.156) - M_PAC 1.269 - a 0.491 V
*     ladder   vdd - M_PL 0.219 (0.156) - M_PLC 0.757 - vhi 1.004 V
*     vbn      vdd - M_PN 0.195 (0.140) - M_PNC 1.201 - vbn 0.585 V
*     cascode  M_NCB 0.715
*     OTA      M_OA 0.863, M_OB 0.776, tail 0.161 V (R_T: 79 nA)
*     start-up M_SUP 25 nA, su 1 mV, M_SUI off.
*
* Not met / open:
*   - the comparator's divider across vhi-vmid (62 nA) pulls vhi down 35 .. 46 mV (q low: vmid and vhi
*     down as much); < 5 mV would need a ladder segment of 80 kOhm (3 uA) or buffers.  vos and vlo move
*     < 0.01 mV and the comparator's threshold window equals (vhi - vlo)/2 of the unloaded ladder within
*     0.1 mV at every corner (benches/bias.sp: vhi_load_mv, thr_window_v), because the ladder is fed by a
*     current: the divider only re-shares the bridged segment's current.
*   - mismatch (tt, 30 samples, kit mismatch models): sigma(vos) = 13.5 mV (3.9 %), vhi-vlo 3.9 %, fully
*     correlated; mostly the ladder copy against the core pfets and the OTA offset.
.subckt vco_bias vdd vss vbp vbn vos vlo vmid vhi
* --- pnp core: Q_1 (1x) at a, Q_2 (24x) under R_0 at b, R_1A / R_1B carry the CTAT part
XQ_1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQ_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24
XR_0 b e2 vss sky130_fd_pr__res_xhigh_po_0p35 L=142.67
XR_1A a vss vss sky130_fd_pr__res_xhigh_po_0p35 L=1046.45
XR_1B b vss vss sky130_fd_pr__res_xhigh_po_0p35 L=1046.45
* --- cascoded pfet sources (gate vbp, cascode gate vbpc): core a, core b, ladder (2x), vbn diode (1.37x)
XM_PA pa vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=1
XM_PAC a vbpc pa vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM_PB pb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=1
XM_PBC b vbpc pb vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM_PL pl vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=4 mult=4
XM_PLC vhi vbpc pl vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=4 mult=4
XM_PN pn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=8 m=1
XM_PNC vbn vbpc pn vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM_ND vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* --- OTA (resistor tail R_T): inp = b on the diode side, inn = a on the output side; output vbp (b high -> vbp up -> less I_B)
XR_T tail vss vss sky130_fd_pr__res_xhigh_po_0p35 L=276.95
XM_OA od b tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=2 mult=2
XM_OB vbp a tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=2 mult=2
XM_OL1 od od vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 m=1
XM_OL2 vbp od vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 m=1
XC_C vbp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
* --- cascode line: vbpc = VDD - V_SG(M_PCB) - I*R_PCB, current from a half-unit sink on vbn
XM_PCB pcb pcb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=1
XR_PCB pcb vbpc vss sky130_fd_pr__res_xhigh_po_0p35 L=258.69
XM_NCB vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=1
* --- ladder, one 0p35 strip: vhi - vmid - vlo - vos - vss
XR_L1 vhi vmid vss sky130_fd_pr__res_xhigh_po_0p35 L=53.57
XR_L2 vmid vlo vss sky130_fd_pr__res_xhigh_po_0p35 L=53.57
XR_L3 vlo vos vss sky130_fd_pr__res_xhigh_po_0p35 L=43.07
XR_L4 vos vss vss sky130_fd_pr__res_xhigh_po_0p35 L=74.57
* --- start-up: inverter on vhi (M_SUP weak, M_SUD); su high while vhi is low; M_SUI / M_SUI2 pull vbp and vbpc down
XM_SUP su vhi vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 m=1
XM_SUD su vhi vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM_SUI vbp su vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
XM_SUI2 vbpc su vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
.ends vco_bias

* vco_vi -- resistor-first voltage-to-current stage
*
* Purpose: VCTRL touches only R_VI (res_xhigh_po).  A pfet-input error amplifier holds R_VI's far end vx
* at vos from the bias core by driving the nfet sink M_SINK, so VCTRL sinks I_VI = (VCTRL - V_os)/R_VI.
* M_TAIL and M_REF (same W/L as M_SINK) copy I_VI 1:1 into the OTA's tail and its up mirror.
* C_C (MiM, vgn to vx) is the Miller capacitor of the two-stage loop (error amplifier, then M_SINK with
* R_VI as its load).
*
* Operating point (tt 27 C, 1.8 V, V_os = 0.35 V): VCTRL = 1.3 V -> I_VI = 0.95 V / 1.69 MOhm = 0.56 uA;
* VCTRL = 0.5 V -> 0.089 uA.  Error amplifier tail 0.25 uA (unit pfet on vbp).
*
* Hand calculation:
*   R_VI: f(1.3 V) = 230 kHz at tt needs I_T = 0.56 uA (core oscillator run: 408 kHz/uA with C_T =
*   4.2 pF and a 0.25 V window); R_VI = 0.95 V / 0.56 uA = 1.69 MOhm = 2000 ohm/sq * (L - 0.06)/0.294 ->
*   L = 248 um (0p35).  This is the load that VCTRL puts on the amplifier that drives it.
*   loop: stage 1 gm_ea = 0.125 uA/(n U_T) = 3.7 uS; stage 2 gm_sink = 0.56 uA/34 mV = 16 uS into
*   R_VI = 1.69 MOhm (gain 28).  Miller C_C = 1 pF: unity gain at gm_ea/(2 pi C_C) = 0.6 MHz; the second
*   pole gm_sink/(2 pi C_vx) with C_vx ~ 30 fF is at 85 MHz; the right-half-plane zero at
*   gm_sink/(2 pi C_C) = 2.5 MHz.
* Headroom:
*   ss -40 C 1.62 V: pair inputs at 0.35 V; V_SG ~ 1.05 V puts the pair's sources at 1.40 V, leaving
*     0.22 V for the tail M_EATAIL (needs ~0.15 V in weak inversion).  M_SINK runs with V_DS = V_os = 0.35 V.
*   ff 85 C 1.98 V: V_SG ~ 0.8 V, sources at 1.15 V, 0.83 V across the tail.
.subckt vco_vi vdd vss vctrl vos vbp tail iref
* the voltage-to-current resistor
XR_VI vctrl vx vss sky130_fd_pr__res_xhigh_po_0p35 L=247.97
* the sink that V_os holds at vx; its gate is copied into the OTA tail
XM_SINK vx vgn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=2 mult=2
* the OTA's tail and the up mirror's reference, 1:1 copies of M_SINK beside it
XM_TAIL tail vgn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=2 mult=2
XM_REF iref vgn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=2 mult=2
* error amplifier: pfet pair, nfet mirror load, output vgn
XM_EATAIL ea vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 m=1
XM_EAP d1 vx ea vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=2 mult=2
XM_EAN vgn vos ea vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=2 mult=2
XM_EAL1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM_EAL2 vgn d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* Miller capacitor across the second stage
XC_C vgn vx sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
.ends vco_vi

* vco_ota -- current-steering charge pump on the timing capacitor
.subckt vco_ota vdd vss iref tail q qb out
* UP MIRROR
XM_LD1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2
XM_LD2 up iref vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2
* STEERING
* Both currents always flow. q high sends the up current into out and the down current to vdd; q low
* sends the up current to vss and takes the down current from out.
XM_UPON out qb up vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_UPOFF vss q up vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_DNON out qb tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_DNOFF vdd q tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco_ota

* vco_cmp -- comparator with res_xhigh_po hysteresis; q is high while vcap is below x
.subckt vco_cmp vdd vss vcap vmid vhi vlo vbn q qb
* HYSTERESIS DIVIDER
XR_HYS1 vmid x vss sky130_fd_pr__res_xhigh_po_0p35 L=146.99
XR_HYS2 x vsw vss sky130_fd_pr__res_xhigh_po_0p35 L=146.99
* INPUT STAGE
* The pair is lvt: at the lower threshold (x near 0.6 V) a standard pair would leave the tail in
* triode at -40 C. The bleed sinks keep both diodes conducting, so dp and dn never rest near vdd.
XM_CTAIL ctail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4
XM_INP dp x ctail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_INN dn vcap ctail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_LDP dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_LDN dn dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_BLP dp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_BLN dn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* OUTPUT STAGE
XM_OUTA na dp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2
XM_OUTB o2 dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2
XM_MRA na na vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_MRB o2 na vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* REGENERATION
* Two unit sinks hold o2 low for a pulse after q rises, so a kick on x as the threshold switches move
* cannot turn q back. The pulse ends when qdb, pulled down by one unit sink through the gate of M_FB2,
* passes its threshold, so the hold is gone before the next decision.
XM_FB o2 q fb2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_FB2 fb2 qdb fb vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_FBS fb vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2
XM_DLP qdb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_DLN qdb q dls vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_DLS dls vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INVERTERS
* At a slow upper decision o2 can rest at the inverter's threshold, and with q halfway both threshold
* switches conduct and short vhi to vlo, which lifts x back over vcap. M_I2NF holds sn up while q is
* high, so once q starts to fall the pull-down strengthens and q drops in one edge.
XM_I2P q o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_I2N q o2 sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM_I2NT sn o2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM_I2NF sn q vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM_I3P qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_I3N qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* THRESHOLD SWITCHES
* lvt pfets: at 1.62 V and -40 C a standard pfet passing vhi (near 1 V) is barely on.
XM_SWHN vsw q vhi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_SWHP vsw qb vhi vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_SWLN vsw qb vlo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_SWLP vsw q vlo vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vco_cmp

* vco -- voltage-controlled relaxation oscillator
.subckt vco vdd vss vctrl fout
Xbias vdd vss vbp vbn vos vlo vmid vhi vco_bias
Xvi vdd vss vctrl vos vbp tail iref vco_vi
Xota vdd vss iref tail q qb vcap vco_ota
Xcmp vdd vss vcap vmid vhi vlo vbn q qb vco_cmp
* TIMING CAPACITOR
XC_T vcap vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=4 mult=4
* OUTPUT BUFFER
XM_BUF1P qb2 q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM_BUF1N qb2 q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM_BUF2P fout qb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM_BUF2N fout qb2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vco
