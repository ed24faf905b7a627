* Stand-in for vco, for tests of benches/transition.sp only: the slow_fall stand-in whose charge pump
* stops at 60 us, so q holds still through the bench's measurement
.subckt vco vdd vss vctrl fout
V_MID vmid vss 0.8
V_HI vhi vss 1.0
V_LO vlo vss 0.6
V_HALT halt vss pwl(0 0 60u 0 60.1u 1)
B_RUN run vss V = v(vdd)*(1 - v(halt))
Xcmp vdd vss vcap vmid q l toy_cmp tdr=20n tdf=60n
Xota vss run l vcap toy_ota iup=1.2u idn=0.8u ton_up=20n ton_dn=5n
C_T vcap vss 4p
R_LEAK vcap vss 10G
B_OUT fout vss V = v(q)
.ends vco
