* Stand-in for vco, for tests of benches/transition.sp only: t_dr = 60 ns, t_df = 20 ns; the up current
* settles fast (5 ns pole) and the down current slowly (20 ns)
.subckt vco vdd vss vctrl fout
V_MID vmid vss 0.8
V_HI vhi vss 1.0
V_LO vlo vss 0.6
Xcmp vdd vss vcap vmid q l toy_cmp tdr=60n tdf=20n
Xota vss vdd l vcap toy_ota iup=1.2u idn=0.8u ton_up=5n ton_dn=20n
C_T vcap vss 4p
R_LEAK vcap vss 10G
B_OUT fout vss V = v(q)
.ends vco
