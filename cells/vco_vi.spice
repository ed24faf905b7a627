* vco_vi -- resistor-first voltage-to-current stage
*
* Purpose: VCTRL touches only R_VI (res_xhigh_po).  A pfet-input error amplifier holds R_VI's far end vx
* at vos from the bias core by driving the nfet sink M_SINK, so VCTRL sinks I_VI = (VCTRL - V_os)/R_VI.
* M_SINK's gate vgn is the output: M_TAIL of vco_ota (same W/L) copies I_VI 1:1 into the OTA's tail.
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
.subckt vco_vi vdd vss vctrl vos vbp vgn
* the voltage-to-current resistor
XR_VI vctrl vx vss sky130_fd_pr__res_xhigh_po_0p35 L=248
* the sink that V_os holds at vx; its gate is copied into the OTA tail
XM_SINK vx vgn vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 m=1
* error amplifier: pfet pair, nfet mirror load, output vgn
XM_EATAIL ea vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 m=1
XM_EAP d1 vx ea vdd sky130_fd_pr__pfet_01v8 W=2 L=2 m=1
XM_EAN vgn vos ea vdd sky130_fd_pr__pfet_01v8 W=2 L=2 m=1
XM_EAL1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM_EAL2 vgn d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* Miller capacitor across the second stage
XC_C vgn vx sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
.ends vco_vi
