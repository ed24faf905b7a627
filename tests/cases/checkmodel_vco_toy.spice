* Toy stand-in for vco, for tests of gibsize.checkmodel only (a test input, not a cell): ideal
* elements, no kit model.  fout is a square wave of f = 200 kHz/V * (VCTRL - 0.3 V) with 50 % duty
* (a tanh-shaped -cos of the phase f*time; VCTRL is constant within each tran of the tune bench),
* and the supply draws idd = 1 uA * (1 + VCTRL/1 V).  Hand values: f = 40, 120, 200 kHz at
* VCTRL = 0.5, 0.9, 1.3 V; slope 200 kHz/V; idd = 2.3 uA at 1.3 V.  vcap exists for the bench's .ic.
.subckt vco vdd vss vctrl fout
B_OUT fout vss v = v(vdd,vss)*0.5*(1 + tanh(50*(-cos(2*pi*200e3*(v(vctrl,vss) - 0.3)*time))))
B_IDD vdd vss i = 1e-6*(1 + v(vctrl,vss))
R_CAP vcap vss 1meg
* NODES READ BY THE BENCHES' GUARD
Xcmp vss toy_guard_nodes
R_MID vmid vss 1meg
R_HI vhi vss 1meg
R_LO vlo vss 1meg
.ends vco

.subckt toy_guard_nodes vss
R_X x vss 1meg
R_SW vsw vss 1meg
.ends toy_guard_nodes
