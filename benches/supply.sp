* supply -- frequency shift of vco for a supply of 0.9, 1.0 and 1.1 x {vdd} at VCTRL = 0.5, 0.9, 1.3 V
* Short form as in tune.sp: .ic at the lower threshold (without uic), one settling period, two
* measured periods; `destroy all` before each of the 9 points (design review, finding R6).
* Prints shift_pct, the largest |f(V) - f(vdd)| / f(vdd) in percent over the three VCTRL points.
* The first Newton pass from all-zero drives the kit's res_xhigh_po body expression out of range
* ('Error: ..., 2 out of range for ^', seen at ff 85 degC); ngspice then recovers by gmin stepping,
* but an Error line voids the run.  noopiter starts the operating point at gmin stepping.
.option noopiter
Xdut vdd 0 vctrl fout vco
* the supply is {vdd} times vsc, which alterparam sets to 1.0, 0.9 and 1.1
.param vsc=1
Vdd vdd 0 {vdd*vsc}
Vctrl vctrl 0 dc 0.5
Cload fout 0 50f
.ic v(xdut.vcap)=0.68
.control
set num_threads=1
let fs = vector(9)
let k = 0
foreach vc 0.5 0.9 1.3
  foreach sc 1.0 0.9 1.1
    destroy all
    alterparam vsc = $sc
    reset
    alter vctrl dc = $vc
    let fest = 150e3*($vc - 0.38)
    let tstop = 4.5/fest
    if tstop < 25e-6
      let tstop = 25e-6
    end
    tran 5n $&tstop
    meas tran vs find v(vdd) at=1n
    let vth = vs/2
    meas tran tr2 when v(fout)=$&vth rise=2
    meas tran tr4 when v(fout)=$&vth rise=4
    let f_khz = 2/(tr4 - tr2)/1e3
    echo "point vctrl = $vc supply = $&vs f_khz = $&f_khz"
    let const.fs[k] = f_khz
    let const.k = const.k + 1
  end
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
