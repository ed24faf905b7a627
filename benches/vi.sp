* vi -- the resistor-first V-to-I stage (vco_vi, fed by vco_bias) at VCTRL = 0.5 and 1.3 V and a supply
* of 0.9 and 1.1 x {vdd} (design review, finding R3: no transistor input may have to follow VCTRL).
* A copy of the OTA's tail (M_TAIL of vco_ota: nfet_01v8 W=2 L=8) at V_DS = 0.35 V reads the current
* that the OTA would get.  Prints, over the four points, the largest offset of vx from vos (mV) and the
* largest error of the copied current against (VCTRL - V_os)/R_VI taken from the current that VCTRL
* itself sinks (percent).
Xbias vdd 0 vbp vbn vos vlo vmid vhi vco_bias
Xvi vdd 0 vctrl vos vbp vgn vco_vi
XM_TCOPY tcopy vgn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 m=1
Vtcopy tcopy 0 dc 0.35
.param vsc=1
Vdd vdd 0 {vdd*vsc}
Vctrl vctrl 0 dc 0.5
.control
set num_threads=1
let offs = vector(4)
let errs = vector(4)
let k = 0
foreach sc 0.9 1.1
  foreach vc 0.5 1.3
    destroy all
    alterparam vsc = $sc
    reset
    alter vctrl dc = $vc
    op
    let off_mv = 1e3*(v(xvi.vx) - v(vos))
    let err_pct = 100*(i(vtcopy) - i(vctrl))/i(vctrl)
    echo "point supply x $sc vctrl = $vc vx - vos = $&off_mv mV, I_vi = $&i(vctrl) A, copy error = $&err_pct %"
    let const.offs[k] = abs(off_mv)
    let const.errs[k] = abs(err_pct)
    let const.k = const.k + 1
  end
end
setplot const
let off_max = vecmax(offs)
let err_max = vecmax(errs)
echo "vi_offset_max_mv = $&off_max"
echo "vi_copy_err_max_pct = $&err_max"
.endc
.end
