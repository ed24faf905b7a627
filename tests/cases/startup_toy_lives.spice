* Toy stand-in for vco, for tests of benches/startup.sp only (a bench input, not a cell): fout is a
* pulse train of 20 us period whose first rising edge is at 5 us, so the second is at 25 us.
.subckt vco vdd vss vctrl fout
V_TOY fout vss pulse(0 1.8 5u 10n 10n 10u 20u)
.ends vco
