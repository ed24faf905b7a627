* Stand-in comparator and charge pump for tests of benches/transition.sp only (bench inputs, not cells).
* B-sources and lossless lines stand for the devices, so the delays and the settling are known by hand.

* toy_cmp -- q is high while vcap is below x; q rises tdr after vcap falls through x and falls tdf after
* vcap rises through it; thresholds vmid +/- 0.2 V
.subckt toy_cmp vdd vss vcap vmid q l tdr=20n tdf=60n
* DECISION
* A 5 ns pole makes an edge that the solver follows in several steps, so that the lines carry it on
* whole; it puts 3.47 ns (5 ns x ln 2) into each delay.
B_DEC dec vss V = 0.5 + 0.5*tanh(1e6*(v(x) - v(vcap)))
R_LAG dec dl 1k
C_LAG dl vss 5p
* DELAY LINES
* Each line is matched at both ends, so the far end reads the decision one delay later. REL and ABS are
* the line's breakpoint tolerances: at 0.01 a run takes minutes, at 0.1 about a second.
B_DRVR dr vss V = 2*v(dl)
R_SRCR dr ra 1k
T_RISE ra vss rb vss Z0=1k TD={tdr} REL=0.1 ABS=0.1
R_TRMR rb vss 1k
B_DRVF df vss V = 2*v(dl)
R_SRCF df fa 1k
T_FALL fa vss fb vss Z0=1k TD={tdf} REL=0.1 ABS=0.1
R_TRMF fb vss 1k
* OUTPUT
* With tdr < tdf the output is high while either line is high (it rises with the short line and falls
* with the long one); otherwise it is high only while both are. The tanh restores clean levels after
* the lines' ripple, and a second 5 ns pole on l puts q's VDD/2 crossing another 3.47 ns later.
.param either={tdr < tdf ? 1 : 0}
B_LOGIC lr vss V = 0.5 + 0.5*tanh(100*({either}*max(v(rb), v(fb)) + (1 - {either})*min(v(rb), v(fb)) - 0.5))
R_EDGE lr l 1k
C_EDGE l vss 5p
B_Q q vss V = v(vdd)*v(l)
* HYSTERESIS
B_SW vsw vss V = v(vmid) + 0.25*(2*v(l) - 1)
R_HYS1 vmid x 800k
R_HYS2 x vsw 200k
.ends toy_cmp

* toy_ota -- up current iup into out while l is high, down current idn out of it while l is low; each
* current turns on through a single pole (ton_up, ton_dn) and off at once; both scale with v(run)/1.8 V
.subckt toy_ota vss run l out iup=1.2u idn=0.8u ton_up=20n ton_dn=5n
* GATES
* min() passes the lagged gate while it rises and the logic level when it falls.
B_HIGH lh vss V = v(l)
R_UP lh hup 1k
C_UP hup vss {ton_up/1k}
B_LOW lb vss V = 1 - v(l)
R_DN lb hdn 1k
C_DN hdn vss {ton_dn/1k}
* PUMP
B_PUMP vss out I = v(run)/1.8*({iup}*min(v(l), v(hup)) - {idn}*min(v(lb), v(hdn)))
.ends toy_ota
