* supply -- frequency shift of vco for a supply of 0.9, 1.0 and 1.1 x {vdd} at VCTRL = 0.5, 0.9, 1.3 V
* One transient, as tune.sp: the supply ramps from 0 V to {vdd} in 10 us (150 us allowed for start-up),
* then nine segments, VCTRL = 0.5, 0.9, 1.3 V each at a supply of 1.0, 0.9 and 1.1 x {vdd}; the
* supply and VCTRL move in 2 us ramps between segments, as on a chip.  Each segment lasts 4.5 periods
* of f = 150 kHz/V * (VCTRL - 0.38 V) plus 20 us; two periods are measured after 20 us of settling.
* (An operating point solved afresh at 0.9 x {vdd} after alterparam and reset converged, at ss -40 degC
* on sized cells, to a state with nodes at kilovolts; a moving supply cannot reach it.)
* Prints shift_pct, the largest |f(V) - f(vdd)| / f(vdd) in percent over the three VCTRL points.
* noopiter: see tune.sp.
* gear with tight truncation-error and Newton limits: looser steps have landed on the kit resistor's
* negative branch (see the guard after tran), and trtol=1 alone once ended in 'timestep too small'
* during a supply step.
.option noopiter method=gear trtol=1 reltol=1e-4
Xdut vdd 0 vctrl fout vco
.param tsu=150u
.param da={4.5/(150e3*(0.5-0.38)) + 20u} db={4.5/(150e3*(0.9-0.38)) + 20u} dc={4.5/(150e3*(1.3-0.38)) + 20u}
* segment ends e1 .. e9 (each segment then 2 us of ramp to the next)
.param e1={tsu+da} e2={e1+2u+da} e3={e2+2u+da}
.param e4={e3+2u+db} e5={e4+2u+db} e6={e5+2u+db}
.param e7={e6+2u+dc} e8={e7+2u+dc} e9={e8+2u+dc}
Vdd vdd 0 pwl(0 0 10u {vdd} {e1} {vdd} {e1+2u} {0.9*vdd} {e2} {0.9*vdd} {e2+2u} {1.1*vdd}
+ {e3} {1.1*vdd} {e3+2u} {vdd} {e4} {vdd} {e4+2u} {0.9*vdd} {e5} {0.9*vdd} {e5+2u} {1.1*vdd}
+ {e6} {1.1*vdd} {e6+2u} {vdd} {e7} {vdd} {e7+2u} {0.9*vdd} {e8} {0.9*vdd} {e8+2u} {1.1*vdd} {e9} {1.1*vdd})
Vctrl vctrl 0 pwl(0 0.5 {e3} 0.5 {e3+2u} 0.9 {e6} 0.9 {e6+2u} 1.3 {e9} 1.3)
Cload fout 0 50f
.control
set num_threads=1
* the same segment times as the .param lines above
let segs = vector(9)
let starts = vector(9)
let t = 150e-6
let k = 0
while k < 9
  if k < 3
    let vcv = 0.5
  else
    if k < 6
      let vcv = 0.9
    else
      let vcv = 1.3
    end
  end
  let seg = 4.5/(150e3*(vcv - 0.38)) + 20e-6
  if k = 0
    let starts[k] = 0
  else
    let starts[k] = t + 2e-6
    let t = t + 2e-6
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
meas tran vnom find v(vdd) at=20u
let vth = vnom/2
setplot const
let fs = vector(9)
let k = 0
while k < 9
  setplot $tplot
  let w0 = const.starts[const.k] + 20e-6
  if const.k = 0
    let w0 = w0 + 150e-6
  end
  meas tran tr1 when v(fout)=$&vth rise=1 td=$&w0
  meas tran tr3 when v(fout)=$&vth rise=3 td=$&w0
  let f_khz = 2/(tr3 - tr1)/1e3
  echo "segment $&const.k f_khz = $&f_khz"
  let const.fs[const.k] = f_khz
  let const.k = const.k + 1
  setplot const
end
setplot const
* fs holds, for VCTRL = 0.5, 0.9 and 1.3 V, f at 1.0, 0.9 and 1.1 x vdd
let sh = vector(6)
let sh[0] = abs(fs[1] - fs[0])/fs[0]
let sh[1] = abs(fs[2] - fs[0])/fs[0]
let sh[2] = abs(fs[4] - fs[3])/fs[3]
let sh[3] = abs(fs[5] - fs[3])/fs[3]
let sh[4] = abs(fs[7] - fs[6])/fs[6]
let sh[5] = abs(fs[8] - fs[6])/fs[6]
let shift = 100*vecmax(sh)
echo "shift_pct = $&shift"
.endc
.end
