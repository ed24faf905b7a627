* mismatch -- one mismatch sample of vco at VCTRL = 0.5, 0.9 and 1.3 V
* signoff runs this deck once per sample (fixed seeds, typical corner); the sample keeps its mismatch
* across the three points.  Short form as in tune.sp.  Prints freq_khz (at 0.9 V), and duty_min_pct and
* duty_max_pct over the three points.
* The first Newton pass from all-zero drives the kit's res_xhigh_po body expression out of range
* ('Error: ..., 2 out of range for ^', seen at ff 85 degC); ngspice then recovers by gmin stepping,
* but an Error line voids the run.  noopiter starts the operating point at gmin stepping.
.option noopiter
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 {vdd}
Vctrl vctrl 0 dc 0.5
Cload fout 0 50f
.ic v(xdut.vcap)=0.68
.control
set num_threads=1
let fm = vector(3)
let dm = vector(3)
let k = 0
foreach vc 0.5 0.9 1.3
  destroy all
  alter vctrl dc = $vc
  let fest = 150e3*($vc - 0.38)
  let tstop = 4.5/fest
  if tstop < 25e-6
    let tstop = 25e-6
  end
  tran 5n $&tstop
  meas tran vdd_v find v(vdd) at=1n
  let vth = vdd_v/2
  meas tran tr2 when v(fout)=$&vth rise=2
  meas tran tr3 when v(fout)=$&vth rise=3
  meas tran tr4 when v(fout)=$&vth rise=4
  meas tran tf2 when v(fout)=$&vth fall=1 td=$&tr2
  meas tran tf3 when v(fout)=$&vth fall=1 td=$&tr3
  let f_khz = 2/(tr4 - tr2)/1e3
  let duty_pct = 100*((tf2 - tr2) + (tf3 - tr3))/(tr4 - tr2)
  echo "point vctrl = $vc f_khz = $&f_khz duty_pct = $&duty_pct"
  let const.fm[k] = f_khz
  let const.dm[k] = duty_pct
  let const.k = const.k + 1
end
setplot const
let freq = fm[1]
let dmin = vecmin(dm)
let dmax = vecmax(dm)
echo "freq_khz = $&freq"
echo "duty_min_pct = $&dmin"
echo "duty_max_pct = $&dmax"
.endc
.end
