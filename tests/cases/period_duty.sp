* period_duty: unequal currents iup = 0.5 uA, idn = 1.0 uA, no delay
* Hand: W = 0.4 V; t_high = C*W/iup = 3.2 us, t_low = C*W/idn = 1.6 us; f = 208.3 kHz;
* duty = idn/(iup+idn) = 66.67 %.
* Step: max step T0/4000 = 1.2ns (T0 = 4.8us, the period without delay). The ramps
* are linear, so the integration error is where the solver places each flip; the note *Period
* equation* gives the step study (T0/1000, T0/4000, T0/16000).
* Bench only: B-sources, a VCCS and a lossless line stand for the OTA, the comparator and its delay;
* none of them may appear in a cell under cells/.
.param vmid=800m vo=250m r1=800k r2=200k c=4p iup=500n idn=1u tdr=0 tdf=0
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
* OTA with unequal currents: +iup while vsw is high, -idn while low (switched over 5 mV)
B_OTA 0 cap I = {iup}*(1+tanh(v(vsw,vmid)/5m))/2 - {idn}*(1-tanh(v(vsw,vmid)/5m))/2
C_T cap 0 {c}
* start inside the window with the output high (charging), so the operating point has one answer
.ic v(cap)=600m v(q)=1
.control
set num_threads=1
tran 1.2n 67.2u 0 1.2n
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
