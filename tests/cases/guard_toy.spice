* Toy stand-in for vco, for tests of the benches' node guard only (a bench input, not a cell): every
* node that the guard reads is a source set from a .param of the test deck.
.subckt guard_cmp vss
V_X x vss {vx}
V_SW vsw vss {vsw}
.ends guard_cmp

.subckt vco vdd vss vctrl fout
Xcmp vss guard_cmp
V_MID vmid vss {vmid}
V_HI vhi vss {vhi}
V_LO vlo vss {vlo}
* vcap peaks at 1 us and ends at 0 V, so only the largest sum over the run can trip the guard
V_CAP vcap vss pwl(0 0 1u {vcap} 2u 0)
R_CTRL vctrl vss 1k
R_OUT fout vss 1k
.ends vco
