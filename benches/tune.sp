* tune -- frequency, duty and supply current of vco over VCTRL = 0.5 .. 1.3 V (5 points)
* Short form (architecture, section 3): the timing capacitor starts at the lower threshold by .ic
* (without uic), one settling period, then two measured periods between rising edges 2 and 4 of fout.
* Each point starts with `destroy all`, so a failed analysis cannot leave a stale plot behind
* (design review, finding R6).  Writes tune.dat (vctrl_v f_khz duty_pct idd_ua) for post_tune.py and
* prints f_vmin_khz, f_vmax_khz and idd_max_ua; post_tune.py prints linearity_pct, duty_min_pct and
* duty_max_pct.
* The first Newton pass from all-zero drives the kit's res_xhigh_po body expression out of range
* ('Error: ..., 2 out of range for ^', seen at ff 85 degC); ngspice then recovers by gmin stepping,
* but an Error line voids the run.  noopiter starts the operating point at gmin stepping.
.option noopiter
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 {vdd}
Vctrl vctrl 0 dc 0.5
* the counter's flip-flop and its wire
Cload fout 0 50f
.ic v(xdut.vcap)=0.68
.control
set num_threads=1
echo "vctrl_v f_khz duty_pct idd_ua" > tune.dat
* results live in the const plot, which `destroy all` keeps
let fk = vector(5)
let ik = vector(5)
let k = 0
* simulated time per point: 4.5 periods of a frequency below the slowest corner's,
* f = 150 kHz/V * (VCTRL - 0.38 V), with a floor of 25 us
foreach vc 0.5 0.7 0.9 1.1 1.3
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
  meas tran iavg avg i(vdd) from=$&tr2 to=$&tr4
  let f_khz = 2/(tr4 - tr2)/1e3
  let duty_pct = 100*((tf2 - tr2) + (tf3 - tr3))/(tr4 - tr2)
  let idd_ua = -iavg*1e6
  echo "$vc $&f_khz $&duty_pct $&idd_ua" >> tune.dat
  let const.fk[k] = f_khz
  let const.ik[k] = idd_ua
  let const.k = const.k + 1
end
setplot const
let idd_max = vecmax(ik)
let f_vmin = fk[0]
let f_vmax = fk[4]
echo "f_vmin_khz = $&f_vmin"
echo "f_vmax_khz = $&f_vmax"
echo "idd_max_ua = $&idd_max"
.endc
.end
