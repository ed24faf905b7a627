* supply -- frequency shift of vco for a supply of 0.9, 1.0 and 1.1 x {vdd} at VCTRL = 0.5, 0.9, 1.3 V
* One tran per VCTRL point: the oscillator starts at {vdd} from its operating point (the timing
* capacitor at the lower threshold by .ic, without uic), then the supply moves in 2 us ramps to
* 0.9 x {vdd} and to 1.1 x {vdd}, each held for a segment of 4.5 periods of a frequency below the
* slowest corner's; in each segment the period is measured over two periods, after one period and
* 10 us of settling.  The supply moves within one transient, as on a chip, instead of a new operating
* point at each supply: an operating point solved afresh at 0.9 x {vdd} after alterparam and reset
* converged, at ss -40 degC on sized cells, to a state with nodes at kilovolts (seen in gibsize size's
* runs), which a smooth move of the supply cannot reach.  `destroy all` before each point (design
* review, finding R6).  Prints shift_pct, the largest |f(V) - f(vdd)| / f(vdd) in percent.
* The first Newton pass from all-zero drives the kit's res_xhigh_po body expression out of range
* ('Error: ..., 2 out of range for ^', seen at ff 85 degC); ngspice then recovers by gmin stepping,
* but an Error line voids the run.  noopiter starts the operating point at gmin stepping.
.option noopiter
Xdut vdd 0 vctrl fout vco
* segment length tseg (set per VCTRL point by alterparam); ramps of 2 us between the segments
.param tseg=100u
Vdd vdd 0 pwl(0 {vdd} {tseg} {vdd} {tseg+2u} {0.9*vdd} {2*tseg+2u} {0.9*vdd} {2*tseg+4u} {1.1*vdd})
Vctrl vctrl 0 dc 0.5
Cload fout 0 50f
.ic v(xdut.vcap)=0.68
.control
set num_threads=1
let fs = vector(9)
let k = 0
foreach vc 0.5 0.9 1.3
  destroy all
  let fest = 150e3*($vc - 0.38)
  let tseg = 4.5/fest + 10e-6
  alterparam tseg = $&tseg
  reset
  alter vctrl dc = $vc
  let tstop = 3*tseg + 4e-6
  tran 5n $&tstop
  meas tran vnom find v(vdd) at=1n
  let vth = vnom/2
  * segment starts: 0, tseg + 2 us, 2 tseg + 4 us; settling: 10 us and one period (the first rise after it)
  let s0 = 10e-6
  let s1 = tseg + 12e-6
  let s2 = 2*tseg + 14e-6
  meas tran a1 when v(fout)=$&vth rise=1 td=$&s0
  meas tran a3 when v(fout)=$&vth rise=3 td=$&s0
  meas tran b1 when v(fout)=$&vth rise=1 td=$&s1
  meas tran b3 when v(fout)=$&vth rise=3 td=$&s1
  meas tran c1 when v(fout)=$&vth rise=1 td=$&s2
  meas tran c3 when v(fout)=$&vth rise=3 td=$&s2
  let f_nom = 2/(a3 - a1)/1e3
  let f_low = 2/(b3 - b1)/1e3
  let f_high = 2/(c3 - c1)/1e3
  echo "point vctrl = $vc f_khz at 1.0, 0.9, 1.1 x vdd = $&f_nom $&f_low $&f_high"
  let const.fs[k] = f_nom
  let const.fs[k+1] = f_low
  let const.fs[k+2] = f_high
  let const.k = const.k + 3
end
setplot const
* fs holds, for each VCTRL, f at 1.0, 0.9 and 1.1 x vdd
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
