* Stand-in comparator and charge pump for tests of benches/transition.sp only (bench inputs, not cells).
* B-sources and RC poles stand for the devices, so the delays and the settling are known by hand.

* toy_cmp -- q is high while vcap is below x; q rises tdr after vcap falls through x and falls tdf after
* vcap rises through it; thresholds vmid +/- 0.2 V
.subckt toy_cmp vdd vss vcap vmid q l tdr=20n tdf=60n
* DECISION
* The decision and the thresholds below are a fraction of a ns wide rather than abrupt, so that the
* solver steps through them; an edge that falls between two time points blurs the delay by up to a step.
B_DEC dec vss V = 0.5 + 0.5*tanh(1e4*(v(x) - v(vcap)))
* DELAYS
* Each RC starts from a settled level, so it crosses half-way exactly RC x ln 2 after the decision.
R_RISE dec ra 1k
C_RISE ra vss {tdr/693.147}
B_RISE a vss V = 0.5 + 0.5*tanh(100*(v(ra) - 0.5))
R_FALL dec fa 1k
C_FALL fa vss {tdf/693.147}
B_FALL b vss V = 0.5 + 0.5*tanh(100*(v(fa) - 0.5))
* OUTPUT
* With tdr < tdf the output is high while either path is high (it rises with the short one and falls
* with the long one); otherwise it is high only while both are.
.param either={tdr < tdf ? 1 : 0}
B_LOGIC l vss V = {either}*max(v(a), v(b)) + (1 - {either})*min(v(a), v(b))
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
R_UP l hup 1k
C_UP hup vss {ton_up/1k}
B_LOW lb vss V = 1 - v(l)
R_DN lb hdn 1k
C_DN hdn vss {ton_dn/1k}
* PUMP
B_PUMP vss out I = v(run)/1.8*({iup}*min(v(l), v(hup)) - {idn}*min(v(lb), v(hdn)))
.ends toy_ota
