* op -- operating point of vco at VCTRL = 0.5 and 1.3 V: node voltages, currents and headroom of each stack
* noopiter: the first Newton pass from all-zero can drive the kit's res_xhigh_po body expression out of
* range ('Error: ..., 2 out of range for ^'), which voids a run although ngspice then recovers.
.option noopiter
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 pwl(0 0 10u {vdd})
Vctrl vctrl 0 dc 0.5
Cload fout 0 50f
.control
set num_threads=1

* DEVICE PROBES
* The kit's mosfets are subcircuits, so each probe names the model instance inside the cell's device.
save all
save @m.xdut.xvi.xm_sink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvi.xm_sink.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xvi.xm_eatail.msky130_fd_pr__pfet_01v8[id] @m.xdut.xvi.xm_eatail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvi.xm_sink.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xvi.xm_eap.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xvi.xm_tail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvi.xm_tail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xvi.xm_ref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xvi.xm_ref.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xota.xm_ld1.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xota.xm_ld2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xm_ld2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xvi.xm_tail.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xota.xm_ld2.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xota.xm_dnoff.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcmp.xm_ctail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcmp.xm_ctail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcmp.xm_blp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcmp.xm_bln.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcmp.xm_ldp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp.xm_ldn.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcmp.xm_outa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp.xm_outb.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcmp.xm_i2p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcmp.xm_fbs.msky130_fd_pr__nfet_01v8[id]

foreach vc 0.5 1.3
  * RUN
  * Start-up takes up to 60 us and a period at 0.5 V up to 30 us, so the first rising edge of q after
  * 120 us (0.5 V) or 100 us (1.3 V) opens the two half periods that are sampled.
  set tag = vc1p3
  set tsettle = 100u
  set tstop = 130u
  if $vc = 0.5
    set tag = vc0p5
    set tsettle = 120u
    set tstop = 200u
  end
  destroy all
  alter vctrl dc = $vc
  tran 5n $tstop 0 5n
  meas tran vdd_v find v(vdd) at=$tsettle
  let vth = vdd_v/2
  meas tran tq0 when v(xdut.q)=$&vth rise=1 td=$tsettle
  meas tran tq1 when v(xdut.q)=$&vth fall=1 td=$&tq0
  meas tran tq2 when v(xdut.q)=$&vth rise=1 td=$&tq1
  let th = (tq0 + tq1)/2
  let tl = (tq1 + tq2)/2
  * crossings of x, searched from 0.2 us after each q edge, past the step of x at that edge
  let tsearch = tq0 + 0.2e-6
  meas tran txh when v(xdut.vcap)=v(xdut.xcmp.x) rise=1 td=$&tsearch
  let tsearch = tq1 + 0.2e-6
  meas tran txl when v(xdut.vcap)=v(xdut.xcmp.x) fall=1 td=$&tsearch

  * CURRENTS
  let i_sink = @m.xdut.xvi.xm_sink.msky130_fd_pr__nfet_01v8[id]
  let i_eatail = @m.xdut.xvi.xm_eatail.msky130_fd_pr__pfet_01v8[id]
  let i_tail = @m.xdut.xvi.xm_tail.msky130_fd_pr__nfet_01v8[id]
  let i_ref = @m.xdut.xvi.xm_ref.msky130_fd_pr__nfet_01v8[id]
  let i_up = @m.xdut.xota.xm_ld2.msky130_fd_pr__pfet_01v8[id]
  let i_pump = @m.xdut.xota.xm_ld1.msky130_fd_pr__pfet_01v8[id] + i_up + @m.xdut.xota.xm_dnoff.msky130_fd_pr__nfet_01v8[id]
  let i_ctail = @m.xdut.xcmp.xm_ctail.msky130_fd_pr__nfet_01v8[id]
  let i_bleed = @m.xdut.xcmp.xm_bln.msky130_fd_pr__nfet_01v8[id]
  let i_ldp = @m.xdut.xcmp.xm_ldp.msky130_fd_pr__pfet_01v8[id]
  let i_ldn = @m.xdut.xcmp.xm_ldn.msky130_fd_pr__pfet_01v8[id]
  let i_outa = @m.xdut.xcmp.xm_outa.msky130_fd_pr__pfet_01v8[id]
  let i_outb = @m.xdut.xcmp.xm_outb.msky130_fd_pr__pfet_01v8[id]
  let i_cmp = i_ldp + i_ldn + i_outa + i_outb
  meas tran iavg avg i(vdd) from=$&tq0 to=$&tq2
  meas tran pump_avg avg i_pump from=$&tq0 to=$&tq2
  meas tran cmp_avg avg i_cmp from=$&tq0 to=$&tq2
  let i_i2 = @m.xdut.xcmp.xm_i2p.msky130_fd_pr__pfet_01v8[id]
  meas tran i2_avg avg i_i2 from=$&tq0 to=$&tq2
  meas tran sink_h find i_sink at=$&th
  meas tran eatail_h find i_eatail at=$&th
  meas tran tail_h find i_tail at=$&th
  meas tran tail_l find i_tail at=$&tl
  meas tran ref_h find i_ref at=$&th
  meas tran up_h find i_up at=$&th
  meas tran up_l find i_up at=$&tl
  meas tran ctail_h find i_ctail at=$&th
  meas tran ctail_xl find i_ctail at=$&txl
  meas tran bleed_h find i_bleed at=$&th
  meas tran ldp_h find i_ldp at=$&th
  meas tran ldp_l find i_ldp at=$&tl
  meas tran ldn_h find i_ldn at=$&th
  meas tran ldn_l find i_ldn at=$&tl
  meas tran outa_h find i_outa at=$&th
  meas tran outa_l find i_outa at=$&tl
  meas tran outb_h find i_outb at=$&th
  meas tran outb_l find i_outb at=$&tl
  let i_hold = @m.xdut.xcmp.xm_fbs.msky130_fd_pr__nfet_01v8[id]
  meas tran hold_h find i_hold at=$&th
  meas tran hold_max max i_hold from=$&tq0 to=$&tq1

  * NODES
  meas tran vos_h find v(xdut.vos) at=$&th
  meas tran vhi_h find v(xdut.vhi) at=$&th
  meas tran vmid_l find v(xdut.vmid) at=$&tl
  meas tran vlo_l find v(xdut.vlo) at=$&tl
  meas tran vbn_h find v(xdut.vbn) at=$&th
  meas tran vbp_h find v(xdut.vbp) at=$&th
  meas tran vx_h find v(xdut.xvi.vx) at=$&th
  meas tran vgn_h find v(xdut.xvi.vgn) at=$&th
  meas tran vgn_l find v(xdut.xvi.vgn) at=$&tl
  meas tran vgn_pp pp v(xdut.xvi.vgn) from=$&tq0 to=$&tq2
  meas tran ea_h find v(xdut.xvi.ea) at=$&th
  meas tran ead1_h find v(xdut.xvi.d1) at=$&th
  meas tran up_vh find v(xdut.xota.up) at=$&th
  meas tran up_vl find v(xdut.xota.up) at=$&tl
  meas tran dn_vh find v(xdut.tail) at=$&th
  meas tran dn_vl find v(xdut.tail) at=$&tl
  meas tran iref_vh find v(xdut.iref) at=$&th
  meas tran iref_vl find v(xdut.iref) at=$&tl
  meas tran vcap_h find v(xdut.vcap) at=$&th
  meas tran vcap_l find v(xdut.vcap) at=$&tl
  meas tran x_h find v(xdut.xcmp.x) at=$&th
  meas tran x_l find v(xdut.xcmp.x) at=$&tl
  meas tran ct_vh find v(xdut.xcmp.ctail) at=$&th
  meas tran ct_vl find v(xdut.xcmp.ctail) at=$&tl
  meas tran ct_vxh find v(xdut.xcmp.ctail) at=$&txh
  meas tran ct_vxl find v(xdut.xcmp.ctail) at=$&txl
  meas tran dp_vh find v(xdut.xcmp.dp) at=$&th
  meas tran dp_vl find v(xdut.xcmp.dp) at=$&tl
  meas tran cdn_vh find v(xdut.xcmp.dn) at=$&th
  meas tran cdn_vl find v(xdut.xcmp.dn) at=$&tl
  meas tran na_vh find v(xdut.xcmp.na) at=$&th
  meas tran na_vl find v(xdut.xcmp.na) at=$&tl
  meas tran o2_vh find v(xdut.xcmp.o2) at=$&th
  meas tran o2_vl find v(xdut.xcmp.o2) at=$&tl

  * SATURATION VOLTAGES
  let sat = @m.xdut.xvi.xm_sink.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran sink_sat find sat at=$&th
  let sat = @m.xdut.xvi.xm_eatail.msky130_fd_pr__pfet_01v8[vdsat]
  meas tran eatail_sat find sat at=$&th
  let sat = @m.xdut.xvi.xm_tail.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran tail_sat find sat at=$&th
  let sat = @m.xdut.xvi.xm_ref.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran ref_sat find sat at=$&th
  let sat = @m.xdut.xota.xm_ld2.msky130_fd_pr__pfet_01v8[vdsat]
  meas tran ld2_sat find sat at=$&th
  let sat = @m.xdut.xcmp.xm_ctail.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran ctail_sat find sat at=$&th
  meas tran ctail_sat_xl find sat at=$&txl

  * TRANSCONDUCTANCES
  let gm = @m.xdut.xvi.xm_sink.msky130_fd_pr__nfet_01v8[gm]
  meas tran sink_gm find gm at=$&th
  let gm = @m.xdut.xvi.xm_eap.msky130_fd_pr__pfet_01v8[gm]
  meas tran eap_gm find gm at=$&th
  let gm = @m.xdut.xvi.xm_tail.msky130_fd_pr__nfet_01v8[gm]
  meas tran tail_gm find gm at=$&tl
  let gm = @m.xdut.xota.xm_ld2.msky130_fd_pr__pfet_01v8[gm]
  meas tran ld2_gm find gm at=$&th

  * FIGURES
  * `{}` ends the name of the variable tag inside a word (brace expansion of the control language).
  let f_khz = 1e-3/(tq2 - tq0)
  let duty_pct = 100*(tq1 - tq0)/(tq2 - tq0)
  let idd_ua = -1e6*iavg
  echo $tag{}_f_khz = $&f_khz
  echo $tag{}_duty_pct = $&duty_pct
  echo $tag{}_idd_ua = $&idd_ua
  let x = 1e6*pump_avg
  echo $tag{}_ota_idd_ua = $&x
  let x = 1e6*cmp_avg
  echo $tag{}_cmp_idd_ua = $&x
  let x = 1e6*i2_avg
  echo $tag{}_cmp_i2_idd_ua = $&x
  let x = 1e6*eatail_h
  echo $tag{}_vi_idd_ua = $&x

  * bias core (vhi with the divider on it, q high; vmid and vlo, q low)
  echo $tag{}_bias_vos_v = $&vos_h
  echo $tag{}_bias_vlo_v = $&vlo_l
  echo $tag{}_bias_vmid_v = $&vmid_l
  echo $tag{}_bias_vhi_v = $&vhi_h
  echo $tag{}_bias_vbn_v = $&vbn_h
  let x = vdd_v - vbp_h
  echo $tag{}_bias_vsg_vbp_v = $&x

  * V-to-I
  let x = 1e6*sink_h
  echo $tag{}_vi_i_vi_ua = $&x
  echo $tag{}_vi_vx_v = $&vx_h
  let x = 1e3*(vx_h - vos_h)
  echo $tag{}_vi_vx_offset_mv = $&x
  echo $tag{}_vi_vgn_v = $&vgn_h
  * vgn is kicked at each edge of q and rests between them
  let x = 1e3*vgn_pp
  echo $tag{}_vi_vgn_kick_mv = $&x
  let x = 1e3*(vgn_l - vgn_h)
  echo $tag{}_vi_vgn_step_mv = $&x
  let x = 1e6*sink_gm
  echo $tag{}_vi_sink_gm_us = $&x
  let x = 1e6*eap_gm
  echo $tag{}_vi_eap_gm_us = $&x
  echo $tag{}_vi_ea_v = $&ea_h
  echo $tag{}_vi_sink_vdsat_v = $&sink_sat
  let x = vdd_v - ea_h
  echo $tag{}_vi_eatail_vsd_v = $&x
  echo $tag{}_vi_eatail_vdsat_v = $&eatail_sat
  let x = ea_h - ead1_h
  echo $tag{}_vi_eap_vsd_v = $&x
  let x = ea_h - vgn_h
  echo $tag{}_vi_ean_vsd_v = $&x
  echo $tag{}_vi_eal1_vds_v = $&ead1_h

  * charge pump
  let x = 1e6*ref_h
  echo $tag{}_ota_i_ref_ua = $&x
  let x = 1e6*up_h
  echo $tag{}_ota_i_up_qhigh_ua = $&x
  let x = 1e6*up_l
  echo $tag{}_ota_i_up_qlow_ua = $&x
  let x = 1e6*tail_h
  echo $tag{}_ota_i_dn_qhigh_ua = $&x
  let x = 1e6*tail_l
  echo $tag{}_ota_i_dn_qlow_ua = $&x
  * q is high while the up current charges the capacitor, low while the down current discharges it
  let x = 100*tail_l/(up_h + tail_l)
  echo $tag{}_ota_duty_pct = $&x
  echo $tag{}_ota_up_qhigh_v = $&up_vh
  echo $tag{}_ota_up_qlow_v = $&up_vl
  echo $tag{}_ota_dn_qhigh_v = $&dn_vh
  echo $tag{}_ota_dn_qlow_v = $&dn_vl
  echo $tag{}_ota_iref_qhigh_v = $&iref_vh
  echo $tag{}_ota_iref_qlow_v = $&iref_vl
  echo $tag{}_ota_vcap_qhigh_v = $&vcap_h
  echo $tag{}_ota_vcap_qlow_v = $&vcap_l
  echo $tag{}_ota_tail_vdsat_v = $&tail_sat
  let x = tail_gm/tail_l
  echo $tag{}_ota_tail_gm_id_per_v = $&x
  echo $tag{}_ota_ref_vdsat_v = $&ref_sat
  let x = vdd_v - iref_vh
  echo $tag{}_ota_ld1_vsd_v = $&x
  let x = vdd_v - up_vh
  echo $tag{}_ota_ld2_vsd_qhigh_v = $&x
  let x = vdd_v - up_vl
  echo $tag{}_ota_ld2_vsd_qlow_v = $&x
  echo $tag{}_ota_ld2_vdsat_v = $&ld2_sat
  let x = ld2_gm/up_h
  echo $tag{}_ota_ld2_gm_id_per_v = $&x
  let x = up_vh - vcap_h
  echo $tag{}_ota_upon_vsd_qhigh_v = $&x
  echo $tag{}_ota_upoff_vsd_qlow_v = $&up_vl
  let x = vdd_v - dn_vh
  echo $tag{}_ota_dnoff_vds_qhigh_v = $&x
  let x = 1e3*(vcap_l - dn_vl)
  echo $tag{}_ota_dnon_vds_qlow_mv = $&x

  * comparator
  let x = 1e6*ctail_h
  echo $tag{}_cmp_i_tail_ua = $&x
  let x = 1e6*ctail_xl
  echo $tag{}_cmp_i_tail_at_xlow_ua = $&x
  let x = 1e6*bleed_h
  echo $tag{}_cmp_i_bleed_ua = $&x
  let x = 1e6*hold_h
  echo $tag{}_cmp_i_hold_qhigh_ua = $&x
  let x = 1e6*hold_max
  echo $tag{}_cmp_i_hold_max_ua = $&x
  let x = 1e6*ldp_h
  echo $tag{}_cmp_i_ldp_qhigh_ua = $&x
  let x = 1e6*ldp_l
  echo $tag{}_cmp_i_ldp_qlow_ua = $&x
  let x = 1e6*ldn_h
  echo $tag{}_cmp_i_ldn_qhigh_ua = $&x
  let x = 1e6*ldn_l
  echo $tag{}_cmp_i_ldn_qlow_ua = $&x
  let x = 1e6*outa_h
  echo $tag{}_cmp_i_outa_qhigh_ua = $&x
  let x = 1e6*outa_l
  echo $tag{}_cmp_i_outa_qlow_ua = $&x
  let x = 1e6*outb_h
  echo $tag{}_cmp_i_outb_qhigh_ua = $&x
  let x = 1e6*outb_l
  echo $tag{}_cmp_i_outb_qlow_ua = $&x
  echo $tag{}_cmp_x_qhigh_v = $&x_h
  echo $tag{}_cmp_x_qlow_v = $&x_l
  echo $tag{}_cmp_ctail_qhigh_v = $&ct_vh
  echo $tag{}_cmp_ctail_qlow_v = $&ct_vl
  echo $tag{}_cmp_tail_vdsat_v = $&ctail_sat
  echo $tag{}_cmp_ctail_at_xhigh_v = $&ct_vxh
  echo $tag{}_cmp_ctail_at_xlow_v = $&ct_vxl
  echo $tag{}_cmp_tail_vdsat_at_xlow_v = $&ctail_sat_xl
  echo $tag{}_cmp_dp_qhigh_v = $&dp_vh
  echo $tag{}_cmp_dp_qlow_v = $&dp_vl
  echo $tag{}_cmp_dn_qhigh_v = $&cdn_vh
  echo $tag{}_cmp_dn_qlow_v = $&cdn_vl
  echo $tag{}_cmp_na_qhigh_v = $&na_vh
  echo $tag{}_cmp_na_qlow_v = $&na_vl
  echo $tag{}_cmp_o2_qhigh_v = $&o2_vh
  echo $tag{}_cmp_o2_qlow_v = $&o2_vl
  let x = dp_vh - ct_vh
  echo $tag{}_cmp_inp_vds_qhigh_v = $&x
  let x = cdn_vh - ct_vh
  echo $tag{}_cmp_inn_vds_qhigh_v = $&x
  let x = dp_vl - ct_vl
  echo $tag{}_cmp_inp_vds_qlow_v = $&x
  let x = cdn_vl - ct_vl
  echo $tag{}_cmp_inn_vds_qlow_v = $&x
end
.endc
.end
