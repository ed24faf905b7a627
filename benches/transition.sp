* transition -- comparator delays, charge-pump settling and the period they cost at VCTRL = 1.3 V
* noopiter: the first Newton pass from all-zero can drive the kit's res_xhigh_po body expression out of
* range ('Error: ..., 2 out of range for ^'), which voids a run although ngspice then recovers.
* gear with tight truncation-error and Newton limits: looser steps have landed on the kit resistor's
* negative branch (see the guard after tran), and trtol=1 alone once ended in 'timestep too small'
* during a supply step.
.option noopiter method=gear trtol=1 reltol=1e-4
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 pwl(0 0 10u {vdd})
Vctrl vctrl 0 dc 1.3
Cload fout 0 50f
.control
set num_threads=1
destroy all
* The delays are tens of ns, so the step is held at 1 ns over the whole run.
tran 1n 150u 0 1n
* A step onto the kit res_xhigh_po's negative-R branch sends nodes to 100s of V; a good run stays under 7 V.
let node_sum = abs(v(xdut.xcmp.x)) + abs(v(xdut.vmid)) + abs(v(xdut.vhi))
let node_sum = vecmax(node_sum + abs(v(xdut.vlo)) + abs(v(xdut.vcap)))
if node_sum > 12
  echo "Error: nodes outside the supply, sum of |v| $&node_sum V"
end
meas tran vdd_v find v(vdd) at=110u
let vth = vdd_v/2
let gap = v(xdut.vcap) - v(xdut.xcmp.x)

* EDGES OVER TWO PERIODS
* A meas result keeps 7 digits (0.1 ns at 110 us), so each delay is one trig-targ interval and the edge
* times only place the windows. Each crossing of x is searched from 0.2 us after the last q edge, past
* the step of x at that edge.
meas tran tq0 when v(xdut.q)=$&vth rise=1 td=110u
let w1 = tq0 + 0.2e-6
meas tran df1 trig gap val=0 rise=1 td=$&w1 targ v(xdut.q) val=$&vth fall=1 td=$&w1
meas tran tq1 when v(xdut.q)=$&vth fall=1 td=$&w1
let w2 = tq1 + 0.2e-6
meas tran dr1 trig gap val=0 fall=1 td=$&w2 targ v(xdut.q) val=$&vth rise=1 td=$&w2
meas tran tq2 when v(xdut.q)=$&vth rise=1 td=$&w2
let w3 = tq2 + 0.2e-6
meas tran df2 trig gap val=0 rise=1 td=$&w3 targ v(xdut.q) val=$&vth fall=1 td=$&w3
meas tran tq3 when v(xdut.q)=$&vth fall=1 td=$&w3
let w4 = tq3 + 0.2e-6
meas tran dr2 trig gap val=0 fall=1 td=$&w4 targ v(xdut.q) val=$&vth rise=1 td=$&w4
meas tran tq4 when v(xdut.q)=$&vth rise=1 td=$&w4
meas tran periods trig v(xdut.q) val=$&vth rise=1 td=110u targ v(xdut.q) val=$&vth rise=3 td=110u

* THRESHOLDS
* x is read halfway through each ramp, where it rests at one of its two levels.
let m1 = (tq0 + tq1)/2
meas tran xhi1 find v(xdut.xcmp.x) at=$&m1
let m2 = (tq1 + tq2)/2
meas tran xlo1 find v(xdut.xcmp.x) at=$&m2
let m3 = (tq2 + tq3)/2
meas tran xhi2 find v(xdut.xcmp.x) at=$&m3
let m4 = (tq3 + tq4)/2
meas tran xlo2 find v(xdut.xcmp.x) at=$&m4
let xhi = (xhi1 + xhi2)/2
let xlo = (xlo1 + xlo2)/2
let window = xhi - xlo
let v30 = xlo + 0.3*window
let v70 = xlo + 0.7*window

* MID-RAMP SLOPES
meas tran ua1 when v(xdut.vcap)=$&v30 rise=1 td=$&tq0
meas tran ub1 when v(xdut.vcap)=$&v70 rise=1 td=$&ua1
meas tran da1 when v(xdut.vcap)=$&v70 fall=1 td=$&tq1
meas tran db1 when v(xdut.vcap)=$&v30 fall=1 td=$&da1
meas tran ua2 when v(xdut.vcap)=$&v30 rise=1 td=$&tq2
meas tran ub2 when v(xdut.vcap)=$&v70 rise=1 td=$&ua2
meas tran da2 when v(xdut.vcap)=$&v70 fall=1 td=$&tq3
meas tran db2 when v(xdut.vcap)=$&v30 fall=1 td=$&da2
meas tran ua3 when v(xdut.vcap)=$&v30 rise=1 td=$&tq4
let slope_up = 0.8*window/((ub1 - ua1) + (ub2 - ua2))
let slope_dn = 0.8*window/((db1 - da1) + (db2 - da2))

* FIGURES OF THE EDGES AND RAMPS
let t_dr_ns = 1e9*(dr1 + dr2)/2
let t_df_ns = 1e9*(df1 + df2)/2
let f_khz = 2e-3/periods
let f0_khz = 1e-3/(window/slope_up + window/slope_dn)
let loss_pct = 100*(1 - f_khz/f0_khz)
echo "t_dr_ns = $&t_dr_ns"
echo "t_df_ns = $&t_df_ns"
echo "f_khz = $&f_khz"
echo "f0_khz = $&f0_khz"
echo "loss_pct = $&loss_pct"

* CHARGE-PUMP SETTLING
* deriv() fails on the uneven time points at an edge ('ft_polyfit failed'), so vcap and q are resampled
* at the 1 ns step into a plot of their own, and the levels and windows go across as variables. Each
* edge is searched from 70 % of the ramp before it to 30 % of the ramp after it, because the switches
* can steer before q crosses VDD/2. The last pass through 90 % counts, so that a spike at the edge is
* not taken for settling, and a slope that settled before the edge counts as 0 ns.
let up90 = 0.9*slope_up
let dn90 = -0.9*slope_dn
set vth = "$&vth"
set up90 = "$&up90"
set dn90 = "$&dn90"
set from1 = "$&ub1"
set to1 = "$&da1"
set from2 = "$&db1"
set to2 = "$&ua2"
set from3 = "$&ub2"
set to3 = "$&da2"
set from4 = "$&db2"
set to4 = "$&ua3"
set tplot = $curplot
linearize v(xdut.vcap) v(xdut.q)
let slope = deriv(v(xdut.vcap))
meas tran te1 when v(xdut.q)=$vth fall=1 td=$from1
meas tran ts1 when slope=$dn90 fall=last from=$from1 to=$to1
meas tran te2 when v(xdut.q)=$vth rise=1 td=$from2
meas tran ts2 when slope=$up90 rise=last from=$from2 to=$to2
meas tran te3 when v(xdut.q)=$vth fall=1 td=$from3
meas tran ts3 when slope=$dn90 fall=last from=$from3 to=$to3
meas tran te4 when v(xdut.q)=$vth rise=1 td=$from4
meas tran ts4 when slope=$up90 rise=last from=$from4 to=$to4
let settle1 = ts1 - te1
let settle2 = ts2 - te2
let settle3 = ts3 - te3
let settle4 = ts4 - te4
* max(a, b) = (a + b + |a - b|)/2 keeps every term, so a failed meas leaves the figure undefined.
let fall_worst = (settle1 + settle3 + abs(settle1 - settle3))/2
let rise_worst = (settle2 + settle4 + abs(settle2 - settle4))/2
let worst = (fall_worst + rise_worst + abs(fall_worst - rise_worst))/2
let ota_settle_ns = 1e9*(worst + abs(worst))/2
echo "ota_settle_ns = $&ota_settle_ns"
setplot $tplot
.endc
.end
