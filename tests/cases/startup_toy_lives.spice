* Toy stand-in for vco, for tests of benches/startup.sp only (a bench input, not a cell): fout is a
* pulse train of 20 us period whose first rising edge is at 5 us, so the second is at 25 us.
.subckt vco vdd vss vctrl fout
V_TOY fout vss pulse(0 1.8 5u 10n 10n 10u 20u)
* NODES READ BY THE BENCHES' GUARD
Xcmp vss toy_guard_nodes
R_MID vmid vss 1meg
R_HI vhi vss 1meg
R_LO vlo vss 1meg
R_CAP vcap vss 1meg
.ends vco

.subckt toy_guard_nodes vss
R_X x vss 1meg
R_SW vsw vss 1meg
.ends toy_guard_nodes
