* rc_garbled: a clean run that echoes its figure as text, not a number.
V_IN in 0 PWL(0 0 1n 1)
R_1 in out 10k
C_1 out 0 100p
.control
set num_threads=1
tran 10n 5u
meas tran vout_1us find v(out) at=1u
echo "vout_1us_mv = about-six-hundred"
quit
.endc
.end
