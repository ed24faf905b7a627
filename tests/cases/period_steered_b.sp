* period_steered_b: tail current steered (I = itail), R2/R1 = 3
* Hand: W = 2*0.25*0.25 = 0.125 V; f = 0.25u*1meg/(4*250k*5p*0.25) = 200.0 kHz, duty 50 %.
* Step: max step T0/4000 = 1.25ns (T0 = 5us, the period without delay). The ramps
* are linear, so the integration error is where the solver places each flip; the note *Period
* equation* gives the step study (T0/1000, T0/4000, T0/16000).
* Bench only: B-sources, a VCCS and a lossless line stand for the OTA, the comparator and its delay;
* none of them may appear in a cell under cells/.
.param vmid=800m vo=250m r1=250k r2=750k c=5p itail=250n tdr=0 tdf=0
V_MID vmid 0 {vmid}
* comparator: decides on x - cap (1e6/V, 1 uV wide); a 10 ps lag gives the solver an edge to step on
B_DEC dec 0 V = tanh(1e6*(v(x)-v(cap)))
R_LAG dec q 1k
C_LAG q 0 10f
* output: V_mid +/- V_o
B_OUT vsw 0 V = {vmid} + {vo}*v(q)
* hysteresis divider: thresholds V_mid +/- V_o*R1/(R1+R2)
R_HYS1 vmid x {r1}
R_HYS2 x vsw {r2}
* OTA, tail current steered: +/- itail, switched by the sign of v(vsw) - V_mid (5 mV wide)
B_OTA 0 cap I = {itail}*tanh(v(vsw,vmid)/5m)
C_T cap 0 {c}
* start inside the window with the output high (charging), so the operating point has one answer
.ic v(cap)=737.5m v(q)=1
.control
set num_threads=1
tran 1.25n 70u 0 1.25n
* skip two periods of start-up, then average over 10 periods
meas tran t_r0 when v(vsw)=800m rise=3
meas tran t_rn when v(vsw)=800m rise=13
meas tran t_f0 when v(vsw)=800m fall=1 td=t_r0
meas tran vcap_max max v(cap) from=t_r0 to=t_rn
meas tran vcap_min min v(cap) from=t_r0 to=t_rn
let t_per = (t_rn - t_r0)/10
let f_khz = 1e-3/t_per
let duty_pct = 100*(t_f0 - t_r0)/t_per
let vcap_pp_mv = 1e3*(vcap_max - vcap_min)
echo "f_khz = $&f_khz"
echo "duty_pct = $&duty_pct"
echo "vcap_pp_mv = $&vcap_pp_mv"
quit
.endc
.end
