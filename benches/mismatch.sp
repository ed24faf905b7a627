* mismatch -- one mismatch sample of vco at VCTRL = 0.5, 0.9 and 1.3 V
* signoff runs this deck once per sample (fixed seeds, typical corner); the sample keeps its mismatch
* for the whole transient.  As tune.sp: one transient, the supply ramped from 0 V to {vdd} in 10 us
* (150 us allowed for start-up), VCTRL stepped 0.5 -> 0.9 -> 1.3 V in 1 us ramps, each segment 4.5
* periods of f = 150 kHz/V * (VCTRL - 0.38 V) plus 20 us, two periods measured after 20 us of settling.
* (With the plan's short form, an operating point with the capacitor at a threshold by .ic, ngspice
* solved sample 24 of the sized cells at tt to a state drawing 1.9 mA with vhi at 1.76 V, from which the
* oscillator never ran; the same sample started from a supply ramp runs at 34.3 kHz.)
* Prints freq_khz (at 0.9 V), and duty_min_pct and duty_max_pct over the three points.
* noopiter: see tune.sp.
* gear with tight truncation-error and Newton limits: looser steps have landed on the kit resistor's
* negative branch (see the guard after tran), and trtol=1 alone once ended in 'timestep too small'
* during a supply step.
.option noopiter method=gear trtol=1 reltol=1e-4
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 pwl(0 0 10u {vdd})
.param tsu=150u
.param d1={4.5/(150e3*(0.5-0.38)) + 20u + tsu}
.param d2={4.5/(150e3*(0.9-0.38)) + 20u}
.param d3={4.5/(150e3*(1.3-0.38)) + 20u}
.param s2={d1} s3={s2+1u+d2} tend={s3+1u+d3}
Vctrl vctrl 0 pwl(0 0.5 {s2} 0.5 {s2+1u} 0.9 {s3} 0.9 {s3+1u} 1.3 {tend} 1.3)
Cload fout 0 50f
.control
set num_threads=1
* the same segment times as the .param lines above
let vcs = vector(3)
let vcs[0] = 0.5
let vcs[1] = 0.9
let vcs[2] = 1.3
let starts = vector(3)
let t = 0
let k = 0
while k < 3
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
let fm = vector(3)
let dm = vector(3)
let k = 0
foreach vc 0.5 0.9 1.3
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
  let f_khz = 2/(tr3 - tr1)/1e3
  let duty_pct = 100*((tf1 - tr1) + (tf2 - tr2))/(tr3 - tr1)
  echo "point vctrl = $vc f_khz = $&f_khz duty_pct = $&duty_pct"
  let const.fm[const.k] = f_khz
  let const.dm[const.k] = duty_pct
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
