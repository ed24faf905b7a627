* vco -- voltage-controlled relaxation oscillator (top cell)
*
* Purpose: turns VCTRL (0.5 .. 1.3 V, from the biopotential amplifier) into a square wave fout that a
* counter samples.  Blocks: vco_bias (pnp core: vos, vlo, vmid, vhi, vbp, vbn), vco_vi (I_T =
* (VCTRL - V_os)/R_VI), vco_ota (current switch +/- I_T into C_T), vco_cmp (Schmitt with thresholds
* V_mid +/- V_o*R1/(R1+R2)), C_T (cap_mim_m3_1) and the output buffer M_BUF*.
*
* Period equation (architecture, section 2): each half period is C_T * window / I_T with window =
* 2*V_o*R1/(R1+R2), so f0 = I_T/(2*C_T*window) = (VCTRL - V_os)*(R1+R2)/(4*R1*C_T*V_o*R_VI); the
* comparator delays add 2*(t_dr + t_df) to each period.
*
* Operating point (tt 27 C, 1.8 V): V_o = 0.25 V, R1 = R2 -> window 0.25 V; C_T = 4 x (23 x 23 um) MiM
* = 4.2 pF; I_T = 0.52 uA at VCTRL = 1.3 V -> f0 = 245 kHz, 0.08 uA at 0.5 V -> f0 = 38 kHz.
*
* Hand calculation of C_T: the range 60 .. 140 kHz must hold over the R*C corners (1.15*1.115 /
* (0.85*0.885) = 1.705): with V_os = 0.35 V the ratio f(1.3)/f(0.5) = 0.95/0.15 = 6.3 leaves a factor
* 6.3/2.33 = 2.7 for corners; centred geometrically, f(1.3 V) at tt = 140 kHz * sqrt(1.705) * ... ~ 230 kHz,
* C_T = I_T/(2 * window * f) = 0.52 uA/(2 * 0.25 V * 245 kHz) = 4.2 pF.
* Output buffer: two inverters, the last (W = 2/1 um) drives the 50 fF counter load in < 1 ns.
.subckt vco vdd vss vctrl fout
Xbias vdd vss vbp vbn vos vlo vmid vhi vco_bias
Xvi vdd vss vctrl vos vbp vgn vco_vi
Xota vdd vss vgn vsw vmid vcap vco_ota
Xcmp vdd vss vcap vmid vhi vlo vbn vsw q vco_cmp
* timing capacitor
XC_T vcap vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23 m=4
* output buffer
XM_BUF1P qb2 q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_BUF1N qb2 q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XM_BUF2P fout qb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1
XM_BUF2N fout qb2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
.ends vco
