* rc_good: a good one-point deck for the run-failure tests.
* R_1 = 10 k, C_1 = 100 p: tau = R*C = 1 us. A 1 V step (1 ns edge) at t = 0
* gives v(out, 1 us) = 1 - exp(-1) = 0.63212 V; the 1 ns ramp acts as a step
* 0.5 ns late: 1 - exp(-0.9995) = 0.63194 V, so the deck should echo
* vout_1us_mv = 631.94.
V_IN in 0 PWL(0 0 1n 1)
R_1 in out 10k
C_1 out 0 100p
.control
set num_threads=1
tran 10n 5u
meas tran vout_1us find v(out) at=1u
let vout_1us_mv = vout_1us*1000
echo "vout_1us_mv = $&vout_1us_mv"
quit
.endc
.end
