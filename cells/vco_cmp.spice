* vco_cmp -- comparator with res_xhigh_po hysteresis divider; its output vsw switches between vhi and vlo
*
* Purpose: the inverting Schmitt trigger of the relaxation loop.  The divider R_HYS1 (vmid to x) and
* R_HYS2 (x to vsw) puts the threshold x at V_mid +/- V_o*R1/(R1+R2) with vsw = V_mid +/- V_o taken from the
* bias ladder (vhi, vlo) through transmission gates, never from VDD; the comparator M_INP/M_INN compares
* x (+) with the capacitor voltage vcap (-): q is high while vcap < x (the OTA then charges).
*
* Operating point (tt 27 C, 1.8 V): tail 0.5 uA from two unit sinks on vbn; x = 0.925 V (q high) or
* 0.675 V (q low); divider current V_o/(R1+R2) = 0.25 V / 2 MOhm = 125 nA.
*
* Hand calculation:
*   thresholds: R1 = R2 -> x = V_mid +/- V_o/2 = 0.80 +/- 0.125 V; window 0.25 V.
*   R_HYS at 1 MOhm each: res_xhigh_po 0p35, 2000 ohm/sq * (L - 0.06)/0.294 um -> L = 147 um.
*   speed: the input ramps at I_T/C = 0.5 uA / 4.3 pF = 0.12 V/us; once q flips, x steps by 0.25 V, which
*   overdrives the pair fully (regeneration through the divider): the stage-1 node o1 (~15 fF) slews at
*   0.5 uA / 15 fF = 33 mV/ns, ~ 25 ns to the inverter threshold.
* Headroom:
*   ss -40 C 1.62 V: input common mode 0.675 .. 0.925 V >= V_GS(0.56) + 0.08 V for the tail;
*     the pfet of TG_H passes vhi = 1.05 V with V_SG = 1.05 V (weak); its nfet with V_GS = 0.57 V: the
*     pair's on-resistance stays << R1 + R2 (checked by simulation, not yet sized).
*   ff 85 C 1.98 V: all saturated; inverters are plain CMOS.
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
* inverters: o1 -> qb -> q
XM_I1P qb o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_I1N qb o1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XM_I2P q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_I2N q qb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
* transmission gates: vsw = vhi when q is high, vlo when q is low
XM_SWHN vsw q vhi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XM_SWHP vsw qb vhi vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_SWLN vsw qb vlo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XM_SWLP vsw q vlo vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
.ends vco_cmp
