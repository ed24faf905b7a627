* period_delay: steered, ideal comparator delay t_d = 100 ns on both edges
* Hand: W = 0.4 V; f0 = itail/(2*C*W) = 1.075u/(2*4p*0.4) = 335.9 kHz;
* four delays a period: f = 1/(1/f0 + 2*(tdr+tdf)) = 1/(2.977u + 0.4u) = 296.1 kHz;
* two delays a period would give 1/(2.977u + 0.2u) = 314.8 kHz (6.3 % apart).
* Swing of v(cap): W + (itail/C)*(tdr+tdf) = 0.4 + 0.269*0.2 = 453.8 mV.
* Step: max step T0/4000 = 744.19ps (T0 = 2.9767us, the period without delay). The ramps
* are linear, so the integration error is where the solver places each flip; the note *Period
* equation* gives the step study (T0/1000, T0/4000, T0/16000).
* Bench only: B-sources, a VCCS and a lossless line stand for the OTA, the comparator and its delay;
* none of them may appear in a cell under cells/.
.param vmid=800m vo=250m r1=800k r2=200k c=4p itail=1.075u tdr=100n tdf=100n
V_MID vmid 0 {vmid}
* comparator: decides on x - cap (1e6/V, 1 uV wide); a 10 ps lag gives the solver an edge to step on
B_DEC dec 0 V = tanh(1e6*(v(x)-v(cap)))
R_LAG dec q 1k
C_LAG q 0 10f
* ideal delay t_d = tdr = tdf: a lossless line matched at both ends (Z0 = 1 k); B_DRV doubles q
* so that the terminated far end reads q, t_d later
* (REL, ABS: the line's breakpoint tolerances at an arriving edge; at 0.01 this deck had not
* finished after 10 s of CPU, at 0.1 it runs in well under 1 s)
B_DRV qd 0 V = 2*v(q)
R_SRC qd la 1k
T_DLY la 0 lb 0 Z0=1k TD={tdr} REL=0.1 ABS=0.1
R_TRM lb 0 1k
* output: V_mid +/- V_o
B_OUT vsw 0 V = {vmid} + {vo}*v(lb)
* hysteresis divider: thresholds V_mid +/- V_o*R1/(R1+R2)
R_HYS1 vmid x {r1}
R_HYS2 x vsw {r2}
* OTA, tail current steered: +/- itail, switched by the sign of v(vsw) - V_mid (5 mV wide)
B_OTA 0 cap I = {itail}*tanh(v(vsw,vmid)/5m)
C_T cap 0 {c}
* start inside the window with the output high (charging), so the operating point has one answer
.ic v(cap)=600m v(q)=1
.control
set num_threads=1
tran 744.19p 47.274u 0 744.19p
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
