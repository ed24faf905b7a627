* vco_ota -- switched-current OTA that charges and discharges the timing capacitor
*
* Purpose: an nfet pair fully steered by inp = V_mid +/- V_o against inn = V_mid, so that the output
* sources or sinks the whole tail current I_T: the OTA is a current switch whose current is set by the
* V-to-I stage (M_TAIL copies vgn from M_SINK of vco_vi).  Up current = I_T through the pfet mirror
* M_LD1/M_LD2; down current = I_T through M_INN; duty = I_dn/(I_up + I_dn).
*
* Operating point (tt 27 C, 1.8 V, VCTRL = 1.3 V): I_T = 0.5 uA; inp at 1.05 V (high) or 0.55 V (low),
* inn = vmid = 0.80 V; tail node 0.50 V (inp high) or 0.27 V (inp low); out (the capacitor) 0.675 .. 0.925 V.
*
* Hand calculation:
*   full steering: the pair is in weak inversion (gm/I ~ 25 /V at 0.5 uA in W/L = 4/1); a step of
*   V_o = 0.25 V leaves exp(-0.25/(n*U_T)) = exp(-0.25/0.034) = 6e-4 of I_T in the off side (27 C).
*   mirror matching (finding R7): sigma(dV_T) = 5.9 mV*um/sqrt(W*L); M_LD at 2 x (2/8) = 32 um2 gives
*   1.04 mV, sigma(dI/I) = gm/I * 1.04 mV ~ 2.5 % (moderate inversion), sigma(duty) ~ 0.6 point.
*   tail L = 8 um so that the 0.23 V step of the tail node between the two states moves I_T < 0.5 %.
* Headroom:
*   ss -40 C 1.62 V: inn side on: V_GS(M_INN) ~ 0.56 V -> tail node 0.24 V >= 4 U_T = 80 mV for M_TAIL;
*     M_LD1 diode V_SG ~ 1.05 V leaves 0.57 V at its drain; M_INP (gate 1.05 V) then runs in triode with
*     V_DS ~ 0.1 V, which still passes I_T (the tail sets it). Out up to 0.925 V leaves V_SD(M_LD2) = 0.7 V.
*   ff 85 C 1.98 V: V_GS ~ 0.40 V, tail node 0.40 .. 0.65 V, all devices saturated.
.subckt vco_ota vdd vss vgn inp inn out
* tail: unit of the vgn mirror (M_SINK of vco_vi is 2 of these)
XM_TAIL tail vgn vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 m=1
* input pair, two fingers each for the ABBA common-centroid layout
XM_INP d1 inp tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
XM_INN out inn tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
* pfet mirror load: M_LD1 diode on M_INP's side, M_LD2 to the output
XM_LD1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=2
XM_LD2 out d1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=2
.ends vco_ota
