* transition -- comparator delays, charge-pump settling and the period they cost at VCTRL = 1.3 V
* noopiter: the first Newton pass from all-zero can drive the kit's res_xhigh_po body expression out of
* range ('Error: ..., 2 out of range for ^'), which voids a run although ngspice then recovers.
.option noopiter
Xdut vdd 0 vctrl fout vco
Vdd vdd 0 pwl(0 0 10u {vdd})
Vctrl vctrl 0 dc 1.3
Cload fout 0 50f
.control
set num_threads=1
destroy all
* The delays are tens of ns, so the step is held at 1 ns over the whole run (0.5 ns moves their sum by
* less than 5 %).
tran 1n 150u 0 1n
meas tran vdd_v find v(vdd) at=110u
let vth = vdd_v/2

* EDGES OVER TWO PERIODS
* Each crossing of x is searched from 0.2 us after the last q edge, past the step of x at that edge.
meas tran tq0 when v(xdut.q)=$&vth rise=1 td=110u
let tw = tq0 + 0.2e-6
meas tran tx1 when v(xdut.vcap)=v(xdut.xcmp.x) rise=1 td=$&tw
meas tran tq1 when v(xdut.q)=$&vth fall=1 td=$&tx1
let tw = tq1 + 0.2e-6
meas tran tx2 when v(xdut.vcap)=v(xdut.xcmp.x) fall=1 td=$&tw
meas tran tq2 when v(xdut.q)=$&vth rise=1 td=$&tx2
let tw = tq2 + 0.2e-6
meas tran tx3 when v(xdut.vcap)=v(xdut.xcmp.x) rise=1 td=$&tw
meas tran tq3 when v(xdut.q)=$&vth fall=1 td=$&tx3
let tw = tq3 + 0.2e-6
meas tran tx4 when v(xdut.vcap)=v(xdut.xcmp.x) fall=1 td=$&tw
meas tran tq4 when v(xdut.q)=$&vth rise=1 td=$&tx4

* THRESHOLDS
* x is read halfway through each ramp, where it rests at one of its two levels.
let tm = (tq0 + tq1)/2
meas tran xhi1 find v(xdut.xcmp.x) at=$&tm
let tm = (tq1 + tq2)/2
meas tran xlo1 find v(xdut.xcmp.x) at=$&tm
let tm = (tq2 + tq3)/2
meas tran xhi2 find v(xdut.xcmp.x) at=$&tm
let tm = (tq3 + tq4)/2
meas tran xlo2 find v(xdut.xcmp.x) at=$&tm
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
let slope_up = 0.8*window/((ub1 - ua1) + (ub2 - ua2))
let slope_dn = 0.8*window/((db1 - da1) + (db2 - da2))

* CHARGE-PUMP SETTLING
* Each edge's slope is searched from the crossing of x that set it off, because the switches can steer
* before q crosses VDD/2 (M_UPOFF and M_DNOFF take q itself), up to 30 % of the next ramp. The last
* pass through 90 % counts, so that a spike at the edge is not taken for settling, and a slope that
* settled before the edge counts as 0 ns.
meas tran ua3 when v(xdut.vcap)=$&v30 rise=1 td=$&tq4
let slope = deriv(v(xdut.vcap))
let up90 = 0.9*slope_up
let dn90 = -0.9*slope_dn
meas tran ts1 when slope=$&dn90 fall=last from=$&tx1 to=$&da1
meas tran ts2 when slope=$&up90 rise=last from=$&tx2 to=$&ua2
meas tran ts3 when slope=$&dn90 fall=last from=$&tx3 to=$&da2
meas tran ts4 when slope=$&up90 rise=last from=$&tx4 to=$&ua3
let settle = vector(5)
let settle[0] = 0
let settle[1] = ts1 - tq1
let settle[2] = ts2 - tq2
let settle[3] = ts3 - tq3
let settle[4] = ts4 - tq4

* FIGURES
let t_dr_ns = 1e9*((tq2 - tx2) + (tq4 - tx4))/2
let t_df_ns = 1e9*((tq1 - tx1) + (tq3 - tx3))/2
let ota_settle_ns = 1e9*vecmax(settle)
let f_khz = 2e-3/(tq4 - tq0)
let f0_khz = 1e-3/(window/slope_up + window/slope_dn)
let loss_pct = 100*(1 - f_khz/f0_khz)
echo "t_dr_ns = $&t_dr_ns"
echo "t_df_ns = $&t_df_ns"
echo "ota_settle_ns = $&ota_settle_ns"
echo "f_khz = $&f_khz"
echo "f0_khz = $&f0_khz"
echo "loss_pct = $&loss_pct"
.endc
.end
