* bias -- vco_bias: ladder voltages, line regulation over VDD 1.62 .. 1.98 V, supply current, unit currents
*
* The cell is loaded as in the oscillator: the comparator's hysteresis divider (2 + 2 MOhm) hangs between
* vmid and vhi (q high; R_HL open).  A unit pfet_01v8 W=1 L=4 (gate vbp) and a unit nfet_01v8 W=1 L=4
* (gate vbn) sit on their own supply Vunit (same voltage) so that idd_ua is the cell's current alone.
* VDD is swept inside this one process by one dc sweep from 0 to 1.98 V in 10 mV steps (destroy all
* before it); figures at 1.80 V unless named _line (max - min over 1.62 .. 1.98 V) or idd_ua (largest
* over 1.62 .. 1.98 V).  Then, at 1.80 V, the divider is moved (none / q high / q low) to
* print what it does to the taps and to the comparator's threshold window.
* Models and cells below are for a run by hand (tt); signoff drops them and supplies its own.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vco_bias.spice

.param vsup=1.8 rhh=2Meg rhl=1e15
Vdd vdd 0 {vsup}
Vunit vu 0 {vsup}
Xdut vdd 0 vbp vbn vos vlo vmid vhi vco_bias
* hysteresis divider of the comparator: R_HYS1 vmid-hx, R_HYS2 hx-vsw with vsw = vhi (q high) or vlo (q low)
R_H1 vmid hx 2Meg
R_HH hx vhi {rhh}
R_HL hx vlo {rhl}
* unit current sources (their currents through the zero-volt meters)
Vmp up 0 0
XM_UP up vbp vu vu sky130_fd_pr__pfet_01v8 W=1 L=4
Vmn vu un 0
XM_UN un vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

.control
set num_threads=1
* VDD from 0 to 1.98 V in one dc sweep: each point starts from the one before (continuation from the dead
* state through the start-up), so no operating point is guessed from zero at full supply; an op from zero
* at 1.98 V (alterparam + reset) was seen to converge to a non-physical point with one node at -190 kV.
destroy all
dc Vdd 0 1.98 0.01
let win = v(vhi) - v(vlo)
let wml = v(vmid) - v(vlo)
let idd = -i(vdd) * 1e6
let iup = i(vmp) * 1e6
let iun = i(vmn) * 1e6
let vsgp = v(vdd) - v(vbp)
meas dc vos_v find v(vos) at=1.8
meas dc vlo_v find v(vlo) at=1.8
meas dc vmid_v find v(vmid) at=1.8
meas dc vhi_v find v(vhi) at=1.8
meas dc window_v find win at=1.8
meas dc vmid_vlo_v find wml at=1.8
meas dc iunit_p_ua find iup at=1.8
meas dc iunit_n_ua find iun at=1.8
meas dc vsg_vbp_v find vsgp at=1.8
meas dc vbn_v find v(vbn) at=1.8
meas dc vos_max max v(vos) from=1.62 to=1.98
meas dc vos_min min v(vos) from=1.62 to=1.98
meas dc win_max max win from=1.62 to=1.98
meas dc win_min min win from=1.62 to=1.98
meas dc wml_max max wml from=1.62 to=1.98
meas dc wml_min min wml from=1.62 to=1.98
meas dc idd_max max idd from=1.62 to=1.98
meas dc vmax_node max v(vhi) from=1.62 to=1.98
let vos_line_mv = (vos_max - vos_min) * 1000
let window_line_mv = (win_max - win_min) * 1000
let vmid_vlo_line_mv = (wml_max - wml_min) * 1000
let window_line_pct = (win_max - win_min) / window_v * 100
let idd_ua = idd_max
echo "vos_line_mv = $&vos_line_mv"
echo "window_line_mv = $&window_line_mv"
echo "vmid_vlo_line_mv = $&vmid_vlo_line_mv"
echo "window_line_pct = $&window_line_pct"
echo "idd_ua = $&idd_ua"
* the sweep must stay in the live state: a core stuck low (seen before the start-up was tied to vhi) or
* running away (seen with an OTA tail on vbn) moves vos by 100 mV or more over 1.62 .. 1.98 V
if vos_line_mv > 20
  echo "Error: vos moves $&vos_line_mv mV over 1.62 .. 1.98 V: not the live state"
end
if vmax_node > 1.3
  echo "Error: vhi at $&vmax_node V in the sweep: not the live state"
end

* the divider at 1.80 V: none, q high (vmid-vhi), q low (vmid-vlo); each again a dc sweep from 0 V
* (an op from zero lands in a non-physical point at some corners); the value at 1.80 V is point 180 of the
* sweep; values kept in variables across destroy all
destroy all
alterparam rhh=1e15
alterparam rhl=1e15
reset
dc Vdd 0 1.8 0.01
let m_vhi = v(vhi)[180]
let m_vmid = v(vmid)[180]
let m_vlo = v(vlo)[180]
let m_vos = v(vos)[180]
set n_vhi = $&m_vhi
set n_vmid = $&m_vmid
set n_vlo = $&m_vlo
set n_vos = $&m_vos
destroy all
alterparam rhh=2Meg
alterparam rhl=1e15
reset
dc Vdd 0 1.8 0.01
let m_vhi = v(vhi)[180]
let m_vos = v(vos)[180]
let m_x = v(hx)[180]
set h_vhi = $&m_vhi
set h_vos = $&m_vos
set h_x = $&m_x
destroy all
alterparam rhh=1e15
alterparam rhl=2Meg
reset
dc Vdd 0 1.8 0.01
let m_vmid = v(vmid)[180]
let m_vlo = v(vlo)[180]
let m_vos = v(vos)[180]
let m_x = v(hx)[180]
set l_vmid = $&m_vmid
set l_vlo = $&m_vlo
set l_vos = $&m_vos
set l_x = $&m_x
let vhi_load_mv = ($h_vhi - $n_vhi) * 1000
let vmid_load_mv = ($l_vmid - $n_vmid) * 1000
let vlo_load_mv = ($l_vlo - $n_vlo) * 1000
let vos_load_mv = max(abs($h_vos - $n_vos), abs($l_vos - $n_vos)) * 1000
let thr_window_v = $h_x - $l_x
let thr_window_ideal_v = ($n_vhi - $n_vlo) / 2
echo "vhi_load_mv = $&vhi_load_mv"
echo "vmid_load_mv = $&vmid_load_mv"
echo "vlo_load_mv = $&vlo_load_mv"
echo "vos_load_mv = $&vos_load_mv"
echo "thr_window_v = $&thr_window_v"
echo "thr_window_ideal_v = $&thr_window_ideal_v"
.endc
.end
