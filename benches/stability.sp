* stability: xo32k with the crystal replaced by its 1.5 pF, differential then common-mode kick
.include fixture.sp
.include register.sp

c0 XIN XOUT 1.5p

* about 10 mV differential at 0.1 ms, then about 10 mV common mode at 3.1 ms
ikick_diff XOUT XIN dc 0 pulse(0 80n 100u 10n 10n 1u 1)
ikick_cm_xin 0 XIN dc 0 pulse(0 130n 3.1m 10n 10n 1u 1)
ikick_cm_xout 0 XOUT dc 0 pulse(0 130n 3.1m 10n 10n 1u 1)

.control
save v(XIN) v(XOUT)
tran 0.5u 6.1m 0 0.5u
let vd = v(XIN) - v(XOUT)
let vc = (v(XIN) + v(XOUT))/2

meas tran kick_diff max vd from=100u to=110u
meas tran late_max max vd from=2.6m to=3.1m
meas tran late_min min vd from=2.6m to=3.1m
let residual_pct = 100*max(abs(late_max), abs(late_min))/kick_diff
print residual_pct

meas tran cm_settled avg vc from=5.6m to=6.1m
meas tran cm_before avg vc from=2.9m to=3.1m
meas tran cm_peak max vc from=3.1m to=3.11m
meas tran cm_low min vc from=3.11m to=6.1m
let kick_cm = cm_peak - cm_before
let cm_ringing_pct = 100*max(cm_settled - cm_low, 0)/kick_cm
print kick_cm cm_ringing_pct
.endc
.end
