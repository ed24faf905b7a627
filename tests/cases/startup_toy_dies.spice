* Toy stand-in for vco, for tests of benches/startup.sp only: fout rises twice (at 5 us and 15 us) and
* then stays low, as an oscillator whose core woke for two edges and died (second review of the plan,
* case 4).  The bench must print no t_start_us.
.subckt vco vdd vss vctrl fout
V_TOY fout vss pwl(0 0 5u 0 5.01u 1.8 10u 1.8 10.01u 0 15u 0 15.01u 1.8 20u 1.8 20.01u 0)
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
