* Stand-in for vco, for tests of benches/transition.sp only: t_dr = 20 ns, t_df = 60 ns; the up current
* settles slowly (20 ns pole) and the down current fast (5 ns)
.subckt vco vdd vss vctrl fout
V_MID vmid vss 0.8
V_HI vhi vss 1.0
V_LO vlo vss 0.6
Xcmp vdd vss vcap vmid q l toy_cmp tdr=20n tdf=60n
Xota vss vdd l vcap toy_ota iup=1.2u idn=0.8u ton_up=20n ton_dn=5n
C_T vcap vss 4p
R_LEAK vcap vss 10G
B_OUT fout vss V = v(q)
.ends vco
