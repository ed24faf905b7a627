* vi -- the resistor-first V-to-I stage (vco_vi, fed by vco_bias) at VCTRL = 0.5 and 1.3 V, a supply
* of 0.9 and 1.1 x {vdd} and -40 and 85 degC (design review, finding R3: no transistor input may have to
* follow VCTRL; the headroom is tightest at ss -40 degC 1.62 V and ff 85 degC 1.98 V).  The deck sets
* the temperature itself (`set temp`), so one run per process corner covers both ends; it is the
* project's own bench and feeds no row of the specification.
* M_TAIL's drain is held at 0.35 V, and M_REF feeds the charge pump's own up-mirror diode (vco_ota with
* q high and its output held), so M_REF sits at the V_DS that the pump gives it at each point.  Prints,
* over the eight points, the largest offset of vx from vos (mV), the largest error of either copy against
* (VCTRL - V_os)/R_VI taken from the current that VCTRL itself sinks (percent), and the lowest iref (V).
* The first Newton pass from all-zero drives the kit's res_xhigh_po body expression out of range
* ('Error: ..., 2 out of range for ^', seen at ff 85 degC); ngspice then recovers by gmin stepping,
* but an Error line voids the run.  noopiter starts the operating point at gmin stepping.
.option noopiter
Xbias vdd 0 vbp vbn vos vlo vmid vhi vco_bias
Xvi vdd 0 vctrl vos vbp tcopy rcopy vco_vi
Vtcopy tcopy 0 dc 0.35
Vrcopy rcopy iref dc 0
Xota vdd 0 iref tpump vdd 0 pout vco_ota
Vtpump tpump 0 dc 0.35
Vpout pout 0 dc 0.8
.param vsc=1
Vdd vdd 0 {vdd*vsc}
Vctrl vctrl 0 dc 0.5
.control
set num_threads=1
let offs = vector(8)
let errs = vector(8)
let irefs = vector(8)
let k = 0
foreach tc -40 85
 foreach sc 0.9 1.1
  foreach vc 0.5 1.3
    destroy all
    alterparam vsc = $sc
    reset
    set temp = $tc
    alter vctrl dc = $vc
    op
    let off_mv = 1e3*(v(xvi.vx) - v(vos))
    let err_tail_pct = 100*(i(vtcopy) - i(vctrl))/i(vctrl)
    let err_ref_pct = 100*(i(vrcopy) - i(vctrl))/i(vctrl)
    echo "point $tc degC supply x $sc vctrl = $vc vx - vos = $&off_mv mV, I_vi = $&i(vctrl) A, copy error tail = $&err_tail_pct %, ref = $&err_ref_pct %, iref = $&v(iref) V"
    let const.irefs[k] = v(iref)
    let const.offs[k] = abs(off_mv)
    let const.errs[k] = abs(err_tail_pct)
    if abs(err_ref_pct) > abs(err_tail_pct)
      let const.errs[k] = abs(err_ref_pct)
    end
    let const.k = const.k + 1
  end
 end
end
setplot const
let off_max = vecmax(offs)
let err_max = vecmax(errs)
let iref_min = vecmin(irefs)
echo "vi_offset_max_mv = $&off_max"
echo "vi_copy_err_max_pct = $&err_max"
echo "vi_iref_min_v = $&iref_min"
.endc
.end
