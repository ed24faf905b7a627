* tune -- frequency, duty and supply current of vco over VCTRL = 0.5 .. 1.3 V (5 points)
* One transient: the supply ramps from 0 V to {vdd} in 10 us (the operating point at t = 0 has every
* node at 0 V), the oscillator starts (150 us allowed) at VCTRL = 0.5 V, then VCTRL steps in 1 us
* ramps to 0.7, 0.9, 1.1 and 1.3 V.  Each segment lasts 4.5 periods of a frequency below the slowest
* corner's, f = 150 kHz/V * (VCTRL - 0.38 V), plus 20 us; in each, after 20 us of settling, two periods
* are measured from the next rising edge of fout.  The short form of the plan (an operating point with
* the timing capacitor at a threshold by .ic) is not used: ngspice solved that operating point, for
* sized cells (tests/test_op_spurious.py) and for one mismatch sample, to a state with nodes far outside
* the supply, from which the oscillator never ran; a supply ramp cannot reach such a state.
* Writes tune.dat (vctrl_v f_khz duty_pct idd_ua) for post_tune.py and prints f_vmin_khz, f_vmax_khz and
* idd_max_ua; post_tune.py prints linearity_pct, duty_min_pct and duty_max_pct.
* noopiter: the first Newton pass from all-zero can drive the kit's res_xhigh_po body expression out of
* range ('Error: ..., 2 out of range for ^'), which voids a run although ngspice then recovers.
* gear with tight truncation-error and Newton limits: looser steps have landed on the kit resistor's
* negative branch (see the guard after tran), and trtol=1 alone once ended in 'timestep too small'
* during a supply step.
.option noopiter method=gear trtol=1 reltol=1e-4
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 pwl(0 0 10u {vdd})
* segment lengths: start-up allowance tsu in the first, 20 us of settling in each
.param tsu=150u
.param d1={4.5/(150e3*(0.5-0.38)) + 20u + tsu}
.param d2={4.5/(150e3*(0.7-0.38)) + 20u}
.param d3={4.5/(150e3*(0.9-0.38)) + 20u}
.param d4={4.5/(150e3*(1.1-0.38)) + 20u}
.param d5={4.5/(150e3*(1.3-0.38)) + 20u}
.param s2={d1} s3={s2+1u+d2} s4={s3+1u+d3} s5={s4+1u+d4} tend={s5+1u+d5}
Vctrl vctrl 0 pwl(0 0.5 {s2} 0.5 {s2+1u} 0.7 {s3} 0.7 {s3+1u} 0.9 {s4} 0.9 {s4+1u} 1.1 {s5} 1.1 {s5+1u} 1.3 {tend} 1.3)
* the counter's flip-flop and its wire
Cload fout 0 50f
.control
set num_threads=1
echo "vctrl_v f_khz duty_pct idd_ua" > tune.dat
* the same segment times as the .param lines above
let vcs = vector(5)
let vcs[0] = 0.5
let vcs[1] = 0.7
let vcs[2] = 0.9
let vcs[3] = 1.1
let vcs[4] = 1.3
let starts = vector(5)
let t = 0
let k = 0
while k < 5
  let seg = 4.5/(150e3*(vcs[k] - 0.38)) + 20e-6
  if k = 0
    let seg = seg + 150e-6
    let starts[k] = 0
  else
    let starts[k] = t + 1e-6
    let t = t + 1e-6
  end
  let t = t + seg
  let k = k + 1
end
let tstop = t
destroy all
tran 5n $&tstop
* A step onto the kit res_xhigh_po's negative-R branch sends nodes to 100s of V; a good run stays under 7 V.
let node_sum = abs(v(xdut.xcmp.x)) + abs(v(xdut.vmid)) + abs(v(xdut.vhi))
let node_sum = vecmax(node_sum + abs(v(xdut.vlo)) + abs(v(xdut.vcap)))
if node_sum > 12
  echo "Error: nodes outside the supply, sum of |v| $&node_sum V"
end
set tplot = $curplot
meas tran vdd_v find v(vdd) at=$&tstop
let vth = vdd_v/2
setplot const
let fk = vector(5)
let ik = vector(5)
let k = 0
foreach vc 0.5 0.7 0.9 1.1 1.3
  setplot $tplot
  let w0 = const.starts[const.k] + 20e-6
  if const.k = 0
    let w0 = w0 + 150e-6
  end
  meas tran tr1 when v(fout)=$&vth rise=1 td=$&w0
  meas tran tr2 when v(fout)=$&vth rise=2 td=$&w0
  meas tran tr3 when v(fout)=$&vth rise=3 td=$&w0
  meas tran tf1 when v(fout)=$&vth fall=1 td=$&tr1
  meas tran tf2 when v(fout)=$&vth fall=1 td=$&tr2
  meas tran iavg avg i(vdd) from=$&tr1 to=$&tr3
  let f_khz = 2/(tr3 - tr1)/1e3
  let duty_pct = 100*((tf1 - tr1) + (tf2 - tr2))/(tr3 - tr1)
  let idd_ua = -iavg*1e6
  echo "$vc $&f_khz $&duty_pct $&idd_ua" >> tune.dat
  let const.fk[const.k] = f_khz
  let const.ik[const.k] = idd_ua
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
