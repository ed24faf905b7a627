* startup -- supply ramped from 0 V to {vdd} in 10 us, VCTRL = 0.5 V, no initial condition
* The operating point at t = 0 has the supply at 0 V, so every node starts at 0 V: nothing presets the
* bias core or the oscillator.  Prints t_start_us, the time from the start of the ramp to the second
* rising edge of fout, only when the oscillation then goes on: the periods between rising edges 3..6
* must agree within 3 % with the last one (a core that wakes for two edges and dies prints nothing and
* the row fails: second review of the plan, case 4).
* The first Newton pass from all-zero drives the kit's res_xhigh_po body expression out of range
* ('Error: ..., 2 out of range for ^', seen at ff 85 degC); ngspice then recovers by gmin stepping,
* but an Error line voids the run.  noopiter starts the operating point at gmin stepping.
* gear with tight truncation-error and Newton limits: looser steps have landed on the kit resistor's
* negative branch (see the guard after tran), and trtol=1 alone once ended in 'timestep too small'
* during a supply step.
.option noopiter method=gear trtol=1 reltol=1e-4
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 pwl(0 0 10u {vdd})
Vctrl vctrl 0 dc 0.5
Cload fout 0 50f
.control
set num_threads=1
tran 10n 500u
* A step onto the kit res_xhigh_po's negative-R branch sends nodes to 100s of V; a good run stays under 7 V.
let node_sum = abs(v(xdut.xcmp.x)) + abs(v(xdut.vmid)) + abs(v(xdut.vhi))
let node_sum = vecmax(node_sum + abs(v(xdut.vlo)) + abs(v(xdut.vcap)))
if node_sum > 12
  echo "Error: nodes outside the supply, sum of |v| $&node_sum V"
end
meas tran vdd_v find v(vdd) at=20u
let vth = vdd_v/2
meas tran tr2 when v(fout)=$&vth rise=2
meas tran tr3 when v(fout)=$&vth rise=3
meas tran tr4 when v(fout)=$&vth rise=4
meas tran tr5 when v(fout)=$&vth rise=5
meas tran tr6 when v(fout)=$&vth rise=6
let p3 = tr4 - tr3
let p4 = tr5 - tr4
let p5 = tr6 - tr5
let d3 = abs(p3 - p5)/p5
let d4 = abs(p4 - p5)/p5
let t_start = tr2*1e6
let f_settled = 1e-3/p5
echo "f_settled_khz = $&f_settled"
if d3 < 0.03
  if d4 < 0.03
    echo "t_start_us = $&t_start"
  else
    echo "startup: period 4 differs from the settled one by more than 3 %, no t_start_us"
  end
else
  echo "startup: period 3 differs from the settled one by more than 3 %, no t_start_us"
end
.endc
.end
