* transition_op -- comparator and charge pump with the loop opened at VCTRL = 1.3 V: currents, conductances and capacitances at each decision
* noopiter: the first Newton pass from all-zero can drive the kit's res_xhigh_po body expression out of
* range ('Error: ..., 2 out of range for ^'), which voids a run although ngspice then recovers.
.option noopiter
Vdd vdd 0 {vdd}
Vctrl vctrl 0 dc 1.3

* UPPER DECISION
* Both switch levels are the ladder's vhi, so x rests at x_hi whatever q does and the loop through the
* divider is open. The held copy sees the same taps through buffers, so the ladder carries one divider.
Xbias_hi vdd 0 vbp_hi vbn_hi vos_hi vlo_hi vmid_hi vhi_hi vco_bias
Xcmp_hi vdd 0 vcap_hi vmid_hi vhi_hi vhi_hi vbn_hi q_hi qb_hi vco_cmp
Emid_hi vmid_hib 0 vmid_hi 0 1
Ehi_hi vhi_hib 0 vhi_hi 0 1
Xheld_hi vdd 0 vcap_hi vmid_hib vhi_hib vhi_hib vbn_hi qheld_hi qbheld_hi vco_cmp
Vqheld_hi qheld_hi 0 {vdd}
Vqbheld_hi qbheld_hi 0 0
* A dc sweep re-solves the bias core at every point under the kit's init, so vcap is ramped in a
* transient instead, at 1 mV/us, where o2 lags its static curve by less than 0.1 mV of vcap.
Vcap_hi vcap_hi 0 pwl(0 0.70 5u 0.70 355u 1.05)

* LOWER DECISION
Xbias_lo vdd 0 vbp_lo vbn_lo vos_lo vlo_lo vmid_lo vhi_lo vco_bias
Xcmp_lo vdd 0 vcap_lo vmid_lo vlo_lo vlo_lo vbn_lo q_lo qb_lo vco_cmp
Emid_lo vmid_lob 0 vmid_lo 0 1
Elo_lo vlo_lob 0 vlo_lo 0 1
Xheld_lo vdd 0 vcap_lo vmid_lob vlo_lob vlo_lob vbn_lo qheld_lo qbheld_lo vco_cmp
Vqheld_lo qheld_lo 0 0
Vqbheld_lo qbheld_lo 0 {vdd}
Vcap_lo vcap_lo 0 pwl(0 0.85 5u 0.85 355u 0.50)

* SMALL-SIGNAL COPIES
* Two more held copies, each set after the ramps to a dc vcap at its trip, give o2's time constant in ac.
Xac_hi vdd 0 vac_hi vmid_hib vhi_hib vhi_hib vbn_hi qheld_hi qbheld_hi vco_cmp
Vac_hi vac_hi 0 dc 0.88 ac 1
Xac_lo vdd 0 vac_lo vmid_lob vlo_lob vlo_lob vbn_lo qheld_lo qbheld_lo vco_cmp
Vac_lo vac_lo 0 dc 0.65 ac 1

* CHARGE PUMP
* One copy steers each way, its output held at the middle of the window; each has its own V-to-I,
* which holds its tail and the up mirror's reference.
Xvi_up vdd 0 vctrl vos_hi vbp_hi tail_up iref_up vco_vi
Xpump_up vdd 0 iref_up tail_up vdd 0 out_up vco_ota
Vout_up out_up 0 dc 0.76
Xvi_dn vdd 0 vctrl vos_hi vbp_hi tail_dn iref_dn vco_vi
Xpump_dn vdd 0 iref_dn tail_dn 0 vdd out_dn vco_ota
Vout_dn out_dn 0 dc 0.76

.control
set num_threads=1

* MIDDLE OF THE WINDOW
op
let mid = (v(xcmp_hi.x) + v(xcmp_lo.x))/2
alter vout_up dc = mid
alter vout_dn dc = mid

* DEVICE PROBES
save all
save @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xheld_hi.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xheld_hi.xm_ctail.msky130_fd_pr__nfet_01v8[id]
save @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[id] @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[gds]
save @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[id] @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[gds]
save @m.xheld_lo.xm_inn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xheld_lo.xm_inn.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xheld_lo.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xheld_lo.xm_ctail.msky130_fd_pr__nfet_01v8[id]
save @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[id] @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[gds]
save @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[id] @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[gds]
* on o2: gates of the inverter, drains of M_OUTB, M_MRB and M_FB, and M_FB's channel with q high
save @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgg] @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgso]
save @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgdo] @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgg] @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgso]
save @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgdo] @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgg] @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgso]
save @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgdo] @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[capbd] @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[cgdo]
save @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[capbd] @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[capbd] @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[cgg] @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[cgso]
save @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[capbs] @m.xheld_hi.xm_fb2.msky130_fd_pr__nfet_01v8[capbd]
save @m.xheld_hi.xm_fb2.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgd] @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgs]
save @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgg] @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgso]
save @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgdo] @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgg] @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgso]
save @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgdo] @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgg] @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgso]
save @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgdo] @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[capbd] @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[cgdo]
save @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[capbd] @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xheld_lo.xm_fb.msky130_fd_pr__nfet_01v8[capbd] @m.xheld_lo.xm_fb.msky130_fd_pr__nfet_01v8[cgdo]
* on vcap besides C_T: gate of M_INN, drains of M_UPON and M_DNON
save @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgso]
save @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgbo]
save @m.xpump_up.xm_upon.msky130_fd_pr__pfet_01v8[capbd] @m.xpump_up.xm_upon.msky130_fd_pr__pfet_01v8[cgdo]
save @m.xpump_up.xm_dnon.msky130_fd_pr__nfet_01v8[capbd] @m.xpump_up.xm_dnon.msky130_fd_pr__nfet_01v8[cgdo]

* RAMPS
* Once q moves, the threshold switches kick the ladder and x by a few mV, and with vcap held at x the
* free copy can chatter. Every figure is therefore taken at rest (5 us) or as q leaves its rail (10 % of
* its swing), before the kick.
tran 20n 355u 0 20n
meas tran vdd_v find v(vdd) at=5u
let vth = vdd_v/2
let q_hi_start = 0.9*vdd_v
let q_lo_start = 0.1*vdd_v
meas tran t_hi when v(q_hi)=$&vth fall=1
meas tran t_lo when v(q_lo)=$&vth rise=1
meas tran t_hi_start when v(q_hi)=$&q_hi_start fall=1
meas tran t_lo_start when v(q_lo)=$&q_lo_start rise=1
let t_hi_before = t_hi_start - 1u
let t_lo_before = t_lo_start - 1u

* THRESHOLDS AND TRIPS
meas tran x_hi find v(xcmp_hi.x) at=5u
meas tran x_lo find v(xcmp_lo.x) at=5u
meas tran trip_hi find v(vcap_hi) at=$&t_hi
meas tran trip_lo find v(vcap_lo) at=$&t_lo
meas tran o2_start_hi find v(xcmp_hi.o2) at=$&t_hi_start
meas tran o2_start_lo find v(xcmp_lo.o2) at=$&t_lo_start
meas tran o2_held_hi find v(xheld_hi.o2) at=$&t_hi_start
meas tran o2_held_lo find v(xheld_lo.o2) at=$&t_lo_start
meas tran o2_before_hi find v(xheld_hi.o2) at=$&t_hi_before
meas tran o2_before_lo find v(xheld_lo.o2) at=$&t_lo_before
meas tran rail_hi find v(xheld_hi.o2) at=5u
meas tran rail_lo find v(xheld_lo.o2) at=5u
meas tran sn_rest_hi find v(xcmp_hi.sn) at=5u
meas tran sn_start_hi find v(xcmp_hi.sn) at=$&t_hi_start
meas tran sn_held_hi find v(xheld_hi.sn) at=$&t_hi_start
meas tran sn_before_hi find v(xheld_hi.sn) at=$&t_hi_before

* CURRENTS AND CONDUCTANCES, HELD COPIES AS Q LEAVES ITS RAIL
meas tran inn_hi find @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_hi_start
meas tran gm_inn_hi find @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&t_hi_start
meas tran inp_hi find @m.xheld_hi.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_hi_start
meas tran tail_hi find @m.xheld_hi.xm_ctail.msky130_fd_pr__nfet_01v8[id] at=$&t_hi_start
meas tran outb_hi find @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[id] at=$&t_hi_start
meas tran gds_outb_hi find @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[gds] at=$&t_hi_start
meas tran mrb_hi find @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[id] at=$&t_hi_start
meas tran gds_mrb_hi find @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[gds] at=$&t_hi_start
meas tran inn_lo find @m.xheld_lo.xm_inn.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_lo_start
meas tran gm_inn_lo find @m.xheld_lo.xm_inn.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&t_lo_start
meas tran inp_lo find @m.xheld_lo.xm_inp.msky130_fd_pr__nfet_01v8_lvt[id] at=$&t_lo_start
meas tran tail_lo find @m.xheld_lo.xm_ctail.msky130_fd_pr__nfet_01v8[id] at=$&t_lo_start
meas tran outb_lo find @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[id] at=$&t_lo_start
meas tran gds_outb_lo find @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[gds] at=$&t_lo_start
meas tran mrb_lo find @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[id] at=$&t_lo_start
meas tran gds_mrb_lo find @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[gds] at=$&t_lo_start

* CAPACITANCES ON O2
let c = @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgg] + @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgso]
let c = c + @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgdo] + @m.xheld_hi.xm_i2p.msky130_fd_pr__pfet_01v8[cgbo]
meas tran c_i2p_hi find c at=$&t_hi_start
let c = @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgg] + @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgso]
let c = c + @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgdo] + @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgbo]
meas tran c_i2n_hi find c at=$&t_hi_start
let c = @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgg] + @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgso]
let c = c + @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgdo] + @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgbo]
meas tran c_i2nt_hi find c at=$&t_hi_start
let c = @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[capbd] + @m.xheld_hi.xm_outb.msky130_fd_pr__pfet_01v8[cgdo]
meas tran c_outb_hi find c at=$&t_hi_start
let c = @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[capbd] + @m.xheld_hi.xm_mrb.msky130_fd_pr__nfet_01v8[cgdo]
meas tran c_mrb_hi find c at=$&t_hi_start
* With q high M_FB conducts, so its channel and the node fb2 above M_FB2 (off) hang on o2 too.
let c = @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[capbd] + @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[cgdo]
let c = c + @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[cgg] + @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[cgso]
let c = c + @m.xheld_hi.xm_fb.msky130_fd_pr__nfet_01v8[capbs] + @m.xheld_hi.xm_fb2.msky130_fd_pr__nfet_01v8[capbd]
let c = c + @m.xheld_hi.xm_fb2.msky130_fd_pr__nfet_01v8[cgdo]
meas tran c_fb_hi find c at=$&t_hi_start
let c = @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgdo] - @m.xheld_hi.xm_i2nt.msky130_fd_pr__nfet_01v8[cgd]
let c = c + @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgso] - @m.xheld_hi.xm_i2n.msky130_fd_pr__nfet_01v8[cgs]
meas tran c_o2sn_hi find c at=$&t_hi_start
let c = @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgg] + @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgso]
let c = c + @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgdo] + @m.xheld_lo.xm_i2p.msky130_fd_pr__pfet_01v8[cgbo]
meas tran c_i2p_lo find c at=$&t_lo_start
let c = @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgg] + @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgso]
let c = c + @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgdo] + @m.xheld_lo.xm_i2n.msky130_fd_pr__nfet_01v8[cgbo]
meas tran c_i2n_lo find c at=$&t_lo_start
let c = @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgg] + @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgso]
let c = c + @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgdo] + @m.xheld_lo.xm_i2nt.msky130_fd_pr__nfet_01v8[cgbo]
meas tran c_i2nt_lo find c at=$&t_lo_start
let c = @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[capbd] + @m.xheld_lo.xm_outb.msky130_fd_pr__pfet_01v8[cgdo]
meas tran c_outb_lo find c at=$&t_lo_start
let c = @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[capbd] + @m.xheld_lo.xm_mrb.msky130_fd_pr__nfet_01v8[cgdo]
meas tran c_mrb_lo find c at=$&t_lo_start
let c = @m.xheld_lo.xm_fb.msky130_fd_pr__nfet_01v8[capbd] + @m.xheld_lo.xm_fb.msky130_fd_pr__nfet_01v8[cgdo]
meas tran c_fb_lo find c at=$&t_lo_start

* PUMP AND VCAP
meas tran i_up find i(vout_up) at=5u
meas tran i_dn find i(vout_dn) at=5u
let c = @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgso]
let c = c + @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xheld_hi.xm_inn.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let c = c + @m.xpump_up.xm_upon.msky130_fd_pr__pfet_01v8[capbd] + @m.xpump_up.xm_upon.msky130_fd_pr__pfet_01v8[cgdo]
let c = c + @m.xpump_up.xm_dnon.msky130_fd_pr__nfet_01v8[capbd] + @m.xpump_up.xm_dnon.msky130_fd_pr__nfet_01v8[cgdo]
meas tran c_vcap_devices find c at=$&t_hi_start

* FIGURES
let x_hi_v = x_hi
let x_lo_v = x_lo
let window_v = x_hi - x_lo
let offset_hi_mv = 1e3*(trip_hi - x_hi)
let offset_lo_mv = 1e3*(trip_lo - x_lo)
let o2_start_hi_v = o2_start_hi
let o2_start_lo_v = o2_start_lo
let o2_held_hi_v = o2_held_hi
let o2_held_lo_v = o2_held_lo
let o2_rail_hi_v = rail_hi
let o2_rail_lo_v = rail_lo
let sn_rest_hi_v = sn_rest_hi
let sn_start_hi_v = sn_start_hi
let gain_hi = (o2_held_hi - o2_before_hi)/(1e-3)
let gain_lo = (o2_before_lo - o2_held_lo)/(1e-3)
let sn_gain_hi = (sn_held_hi - sn_before_hi)/(o2_held_hi - o2_before_hi)
let inn_hi_ua = 1e6*inn_hi
let inp_hi_ua = 1e6*inp_hi
let tail_hi_ua = 1e6*tail_hi
let gm_inn_hi_us = 1e6*gm_inn_hi
let outb_hi_ua = 1e6*outb_hi
let mrb_hi_ua = 1e6*mrb_hi
let gds_outb_hi_ns = 1e9*gds_outb_hi
let gds_mrb_hi_ns = 1e9*gds_mrb_hi
let inn_lo_ua = 1e6*inn_lo
let inp_lo_ua = 1e6*inp_lo
let tail_lo_ua = 1e6*tail_lo
let gm_inn_lo_us = 1e6*gm_inn_lo
let outb_lo_ua = 1e6*outb_lo
let mrb_lo_ua = 1e6*mrb_lo
let gds_outb_lo_ns = 1e9*gds_outb_lo
let gds_mrb_lo_ns = 1e9*gds_mrb_lo
let c_i2p_hi_ff = 1e15*c_i2p_hi
let c_i2n_hi_ff = 1e15*c_i2n_hi
let c_i2nt_hi_ff = 1e15*c_i2nt_hi
let c_outb_hi_ff = 1e15*c_outb_hi
let c_mrb_hi_ff = 1e15*c_mrb_hi
let c_fb_hi_ff = 1e15*c_fb_hi
let c_o2sn_hi_ff = 1e15*c_o2sn_hi
let c_o2_hi_ff = c_i2p_hi_ff + c_i2n_hi_ff + c_i2nt_hi_ff + c_outb_hi_ff + c_mrb_hi_ff + c_fb_hi_ff
let c_i2p_lo_ff = 1e15*c_i2p_lo
let c_i2n_lo_ff = 1e15*c_i2n_lo
let c_i2nt_lo_ff = 1e15*c_i2nt_lo
let c_outb_lo_ff = 1e15*c_outb_lo
let c_mrb_lo_ff = 1e15*c_mrb_lo
let c_fb_lo_ff = 1e15*c_fb_lo
let c_o2_lo_ff = c_i2p_lo_ff + c_i2n_lo_ff + c_i2nt_lo_ff + c_outb_lo_ff + c_mrb_lo_ff + c_fb_lo_ff
let i_up_ua = 1e6*abs(i_up)
let i_dn_ua = 1e6*abs(i_dn)
let c_vcap_devices_ff = 1e15*c_vcap_devices
echo "x_hi_v = $&x_hi_v"
echo "x_lo_v = $&x_lo_v"
echo "window_v = $&window_v"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "o2_start_hi_v = $&o2_start_hi_v"
echo "o2_start_lo_v = $&o2_start_lo_v"
echo "o2_held_hi_v = $&o2_held_hi_v"
echo "o2_held_lo_v = $&o2_held_lo_v"
echo "o2_rail_hi_v = $&o2_rail_hi_v"
echo "o2_rail_lo_v = $&o2_rail_lo_v"
echo "sn_rest_hi_v = $&sn_rest_hi_v"
echo "sn_start_hi_v = $&sn_start_hi_v"
echo "gain_hi = $&gain_hi"
echo "gain_lo = $&gain_lo"
echo "sn_gain_hi = $&sn_gain_hi"
echo "inn_hi_ua = $&inn_hi_ua"
echo "inp_hi_ua = $&inp_hi_ua"
echo "tail_hi_ua = $&tail_hi_ua"
echo "gm_inn_hi_us = $&gm_inn_hi_us"
echo "outb_hi_ua = $&outb_hi_ua"
echo "mrb_hi_ua = $&mrb_hi_ua"
echo "gds_outb_hi_ns = $&gds_outb_hi_ns"
echo "gds_mrb_hi_ns = $&gds_mrb_hi_ns"
echo "inn_lo_ua = $&inn_lo_ua"
echo "inp_lo_ua = $&inp_lo_ua"
echo "tail_lo_ua = $&tail_lo_ua"
echo "gm_inn_lo_us = $&gm_inn_lo_us"
echo "outb_lo_ua = $&outb_lo_ua"
echo "mrb_lo_ua = $&mrb_lo_ua"
echo "gds_outb_lo_ns = $&gds_outb_lo_ns"
echo "gds_mrb_lo_ns = $&gds_mrb_lo_ns"
echo "c_i2p_hi_ff = $&c_i2p_hi_ff"
echo "c_i2n_hi_ff = $&c_i2n_hi_ff"
echo "c_i2nt_hi_ff = $&c_i2nt_hi_ff"
echo "c_outb_hi_ff = $&c_outb_hi_ff"
echo "c_mrb_hi_ff = $&c_mrb_hi_ff"
echo "c_fb_hi_ff = $&c_fb_hi_ff"
echo "c_o2_hi_ff = $&c_o2_hi_ff"
echo "c_o2sn_hi_ff = $&c_o2sn_hi_ff"
echo "c_i2p_lo_ff = $&c_i2p_lo_ff"
echo "c_i2n_lo_ff = $&c_i2n_lo_ff"
echo "c_i2nt_lo_ff = $&c_i2nt_lo_ff"
echo "c_outb_lo_ff = $&c_outb_lo_ff"
echo "c_mrb_lo_ff = $&c_mrb_lo_ff"
echo "c_fb_lo_ff = $&c_fb_lo_ff"
echo "c_o2_lo_ff = $&c_o2_lo_ff"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "c_vcap_devices_ff = $&c_vcap_devices_ff"

* SMALL SIGNAL AT THE TRIPS
alter vac_hi dc = trip_hi
alter vac_lo dc = trip_lo
op
let o2_ac_hi_v = v(xac_hi.o2)
let o2_ac_lo_v = v(xac_lo.o2)
echo "o2_ac_hi_v = $&o2_ac_hi_v"
echo "o2_ac_lo_v = $&o2_ac_lo_v"
ac dec 50 10k 1g
let mag_hi = mag(v(xac_hi.o2))
let mag_lo = mag(v(xac_lo.o2))
let gain_ac_hi = mag_hi[0]
let gain_ac_lo = mag_lo[0]
let corner_hi = gain_ac_hi/sqrt(2)
let corner_lo = gain_ac_lo/sqrt(2)
meas ac f_hi when mag_hi=$&corner_hi fall=1
meas ac f_lo when mag_lo=$&corner_lo fall=1
let tau_ac_hi_ns = 1e9/(2*pi*f_hi)
let tau_ac_lo_ns = 1e9/(2*pi*f_lo)
echo "gain_ac_hi = $&gain_ac_hi"
echo "gain_ac_lo = $&gain_ac_lo"
echo "tau_ac_hi_ns = $&tau_ac_hi_ns"
echo "tau_ac_lo_ns = $&tau_ac_lo_ns"
.endc
.end
