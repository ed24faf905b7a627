* Toy stand-in for vco, for tests of benches/startup.sp only: after its second rising edge the period
* is 10 us for two periods and then 20 us, so periods 3 and 4 differ from the settled one by 50 %:
* the bench must print no t_start_us.
.subckt vco vdd vss vctrl fout
V_TOY fout vss pwl(0 0 5u 0 5.01u 1.8 8u 1.8 8.01u 0 15u 0 15.01u 1.8 18u 1.8 18.01u 0
+ 25u 0 25.01u 1.8 28u 1.8 28.01u 0 35u 0 35.01u 1.8 38u 1.8 38.01u 0 55u 0 55.01u 1.8 60u 1.8 60.01u 0
+ 75u 0 75.01u 1.8 80u 1.8 80.01u 0 95u 0 95.01u 1.8 100u 1.8 100.01u 0)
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
