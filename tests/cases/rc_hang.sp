* rc_hang: a deck that runs far longer than the test's 2 s guard
* (1 s of transient at a 1 ns maximum step: 1e9 steps), so the guard must kill it.
V_IN in 0 PWL(0 0 1n 1)
R_1 in out 10k
C_1 out 0 100p
.control
set num_threads=1
tran 1n 1 0 1n
echo "vout_mv = 0"
quit
.endc
.end
