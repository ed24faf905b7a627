* two_point_fail: a two-point sweep in one process whose second point fails (design review, R6).
* Point 1: R_1 = 10 k, C_1 = 100 p, tau = 1 us: v(out, 1 us) = 632.1 mV.
* Point 2: R_1 = 20 k, tau = 2 us: v(out, 1 us) would be 1 - exp(-0.5) = 393.5 mV, but its
* tran is invalid (TSTOP < 0). ngspice 45 prints 'Error: TSTOP is invalid' and
* 'tran simulation(s) aborted', keeps point 1's plot current (no `destroy all` here, on
* purpose), and the second meas reads point 1's waveform: the deck echoes a clean, stale
* vout_1us_p2_mv = 632.1 and exits 0. gibsize must fail this run.
V_IN in 0 PWL(0 0 1n 1)
R_1 in out 10k
C_1 out 0 100p
.control
set num_threads=1
* point 1
tran 10n 5u
meas tran vout_1us_p1 find v(out) at=1u
let vout_1us_p1_mv = vout_1us_p1*1000
echo "vout_1us_p1_mv = $&vout_1us_p1_mv"
* point 2: invalid second tran
alter R_1 = 20k
tran 10n -5u
meas tran vout_1us_p2 find v(out) at=1u
let vout_1us_p2_mv = vout_1us_p2*1000
echo "vout_1us_p2_mv = $&vout_1us_p2_mv"
quit
.endc
.end
