* rc_meas_fail: a meas that cannot be taken. The RC output of a 1 V step never
* reaches 5 V, so `meas ... when v(out)=5` fails ('failed!') and the echo prints
* an empty value.
V_IN in 0 PWL(0 0 1n 1)
R_1 in out 10k
C_1 out 0 100p
.control
set num_threads=1
tran 10n 5u
meas tran t_5v when v(out)=5 rise=1
let t_5v_us = t_5v*1e6
echo "t_5v_us = $&t_5v_us"
quit
.endc
.end
