* vco_cmp -- comparator with res_xhigh_po hysteresis divider; its output vsw switches between vhi and vlo
*
* Purpose: the inverting Schmitt trigger of the relaxation loop.  The divider R_HYS1 (vmid to x) and
* R_HYS2 (x to vsw) puts the threshold x at V_mid +/- V_o*R1/(R1+R2) with vsw = V_mid +/- V_o taken from the
* bias ladder (vhi, vlo) through transmission gates, never from VDD; the comparator M_INP/M_INN compares
* x (+) with the capacitor voltage vcap (-): q is high while vcap < x (the OTA then charges).
* Stages: the 5T first stage (output o1, high when x > vcap); a common-source pfet M_CSP, the twin of the
* mirror M_LDN (same W, L), on a unit nfet sink M_CSN from vbn (output o2, low when o1 is high); then two
* inverters o2 -> q -> qb.  M_CSP trips where the first stage balances, one V_SG below VDD, so the
* second stage's threshold tracks VDD instead of sitting near VDD/2 as an inverter's does.
*
* Operating point (tt 27 C, 1.8 V): tail 0.5 uA from two unit sinks on vbn (a unit sinks 0.233 uA in the
* probe below, so 0.23 uA a side); x = 0.925 V (q high) or 0.675 V (q low); divider current
* V_o/(R1+R2) = 0.25 V / 2 MOhm = 125 nA.
* At balance (vcap = x = 0.8 V) dp = o1 = 0.758 V, V_SG(M_LDP) = 1.042 V; M_CSN sinks 0.233 uA.
*
* Hand calculation:
*   thresholds: R1 = R2 -> x = V_mid +/- V_o/2 = 0.80 +/- 0.125 V; window 0.25 V.
*   R_HYS at 1 MOhm each: res_xhigh_po 0p35, 2000 ohm/sq * (L - 0.06)/0.294 um -> L = 147 um.
*   second stage trip point: o2 crosses VDD/2 where M_CSP carries I_CSN:
*     V(o1)trip = VDD - V_SG(M_CSP at I_CSN).  At balance each side of the pair carries I_tail/2, so
*     V(o1) = V(dp) = VDD - V_SG(M_LDN at I_tail/2).  M_CSP = M_LDN (W=1 L=2) and I_CSN = I_tail/2 (one
*     unit sink against two: cmp_tail_m = 2) -> the trip point is the balance point, VDD - 1.04 V, and
*     moves with VDD 1:1; its input-referred offset is what is left (V_SD of M_CSP ~ VDD/2 against
*     V_SD of M_LDP = V_SG).
*     Simulated (probe: first and second stage flat, x = 0.8 V, dc sweep of vcap): V(o1)trip = VDD - 1.053,
*     V(dp) = VDD - 1.042 V at tt 27 C; VDD - 1.159 / 1.150 V at ss -40 C; VDD - 0.961 / 0.951 V at ff 85 C;
*     each within 3.2 mV over VDD = 1.62 .. 1.98 V; input-referred trip 0.09 mV above x at all nine points.
*   supply: + I_CSN (one unit, 0.23 uA at tt 27 C; 0.21 .. 0.27 uA ss -40 C .. ff 85 C) while o1 is low
*     (vcap > x, M_CSP on); ~0 while o1 is high (M_CSP off, o2 held low by M_CSN).
*   speed: the input ramps at I_T/C = 0.5 uA / 4.3 pF = 0.12 V/us; once q flips, x steps by 0.25 V, which
*   overdrives the pair fully (regeneration through the divider).  o1 travels from its high level (near
*   VDD) down to the trip point, a distance V_SG ~ 1.04 V independent of VDD, at the upper threshold; from
*   its low level (the tail node, one V_GS below vcap) up to VDD - V_SG at the lower one, a distance that
*   still grows with VDD.  o2 (two drains and the inverter's gates, ~5 fF by hand) falls at
*   0.23 uA / 5 fF = 46 mV/ns, ~20 ns to VDD/2; M_CSP pulls it up with o1's full overdrive.
*   The price is delay: M_CSP's gate (W=1 L=2) adds to o1 and the trip sits at balance, where the pair
*   has no overdrive yet.  Simulated (probe: vco at tt 27 C, VCTRL = 0.5 V, vcap crossing x to q crossing
*   VDD/2): upper threshold 197 / 220 ns, lower 300 / 390 ns at VDD = 1.62 / 1.98 V; the inverter
*   stage it replaces gave 12 / 40 ns and 276 / 80 ns.  benches/tune.sp at tt 27 C: f(1.3 V) 190.6 kHz
*   (203.8 kHz with the inverter), f(0.5 V) 34.9 kHz (35.2), idd_max 2.17 uA (2.25), linearity 1.51 %
*   (0.94 %).
* Headroom:
*   ss -40 C 1.62 V: input common mode 0.675 .. 0.925 V >= V_GS(0.56) + 0.08 V for the tail;
*     V(o1)trip = 0.46 V, above the tail node's level; M_CSN (V_GS = vbn) sees V_DS = VDD/2 at the trip;
*     the pfet of TG_H passes vhi = 1.05 V with V_SG = 1.05 V (weak); its nfet with V_GS = 0.57 V: the
*     pair's on-resistance stays << R1 + R2 (checked by simulation, not yet sized).
*   ff 85 C 1.98 V: all saturated; V(o1)trip = 1.02 V; inverters are plain CMOS.
.subckt vco_cmp vdd vss vcap vmid vhi vlo vbn vsw q
* hysteresis divider
XR_HYS1 vmid x vss sky130_fd_pr__res_xhigh_po_0p35 L=147
XR_HYS2 x vsw vss sky130_fd_pr__res_xhigh_po_0p35 L=147
* first stage: nfet pair, pfet mirror, output o1 high when x > vcap
XM_CTAIL ctail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=2
XM_INP dp x ctail vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XM_INN o1 vcap ctail vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=1
XM_LDP dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=1
XM_LDN o1 dp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=1
* second stage: common-source pfet (the mirror's twin) on a unit sink, o1 -> o2
XM_CSP o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=1
XM_CSN o2 vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* inverters: o2 -> q -> qb
XM_I2P q o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_I2N q o2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XM_I3P qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_I3N qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
* transmission gates: vsw = vhi when q is high, vlo when q is low
XM_SWHN vsw q vhi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XM_SWHP vsw qb vhi vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_SWLN vsw qb vlo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XM_SWLP vsw q vlo vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
.ends vco_cmp
