* period_duty_delay: unequal currents (iup = 0.5 uA, idn = 1.0 uA) with tdr = 300 ns, tdf = 100 ns
* Hand: both ramps cross W_eff = W + (idn*tdr + iup*tdf)/C = 0.4 + (0.3p + 0.05p)/4p = 0.4875 V;
* t_high = C*W_eff/iup = 3.9 us, t_low = C*W_eff/idn = 1.95 us; f = 170.9 kHz, duty 66.67 %.
* Adding tdr + tdf to each half instead would give 3.6 us + 2.0 us: 178.6 kHz, duty 64.29 %.
* Step: max step T0/4000 = 1.2ns (T0 = 4.8us, the period without delay). The ramps
* are linear, so the integration error is where the solver places each flip; the note *Period
* equation* gives the step study (T0/1000, T0/4000, T0/16000).
* Bench only: B-sources, a VCCS and a lossless line stand for the OTA, the comparator and its delay;
* none of them may appear in a cell under cells/.
.param vmid=800m vo=250m r1=800k r2=200k c=4p iup=500n idn=1u tdr=300n tdf=100n
V_MID vmid 0 {vmid}
* comparator: decides on x - cap (1e6/V, 1 uV wide); a 10 ps lag gives the solver an edge to step on
B_DEC dec 0 V = tanh(1e6*(v(x)-v(cap)))
R_LAG dec q 1k
C_LAG q 0 10f
* ideal rise and fall delays: two matched lossless lines (Z0 = 1 k) delay q by tdr and by tdf;
* tdr > tdf, so the output takes the smaller of the two: it rises with the tdr line and
* falls with the tdf line
* (REL, ABS: the lines' breakpoint tolerances, as in period_delay)
B_DRV qd 0 V = 2*v(q)
R_SRCR qd lra 1k
T_DLYR lra 0 lrb 0 Z0=1k TD={tdr} REL=0.1 ABS=0.1
R_TRMR lrb 0 1k
R_SRCF qd lfa 1k
T_DLYF lfa 0 lfb 0 Z0=1k TD={tdf} REL=0.1 ABS=0.1
R_TRMF lfb 0 1k
* output: V_mid +/- V_o
B_OUT vsw 0 V = {vmid} + {vo}*min(v(lrb), v(lfb))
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
tran 1.2n 81.9u 0 1.2n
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
