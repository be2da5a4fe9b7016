* duty: duty cycle of CLK at 0.3 V peak differential (amplitude_v), one mismatch sample a run
.include fixture.sp
.include register.sp

* The start presets the motional current and the tail filter, found here from
* the operating point and a short run.
.param ipre=0 tail_preset=0 amplitude_v=0.3
.csparam amplitude_v={amplitude_v}
xq XIN XOUT crystal ipre={ipre}
.ic v(xdut.xcore.tail_gate)={tail_preset}

.control
set wr_singlescale
set wr_vecnames

save v(XIN) v(XOUT) v(CLK) v(xdut.xcore.tail_gate)
let amplitude = amplitude_v
op
let value = v(xdut.xcore.tail_gate)
alterparam tail_preset = $&value
let value = amplitude*1.544e-6
alterparam ipre = $&value

* 20 cycles to learn the preset and the settled tail filter
reset
tran 305.2n 610.4u 0 305.2n
let vd = v(XIN) - v(XOUT)
meas tran cal_max max vd from=305.2u to=457.8u
meas tran cal_min min vd from=305.2u to=457.8u
meas tran cal_tail avg v(xdut.xcore.tail_gate) from=579.8u to=610.4u
let value = amplitude*amplitude*1.544e-6*2/(cal_max - cal_min)
alterparam ipre = $&value
let value = cal_tail
alterparam tail_preset = $&value

* 8 cycles at T/1000, of which the last 4 count. At T/200 the squarer's few-fF
* nodes can be stepped over, which leaves pulses on CLK that a finer step removes.
reset
tran 30.52n 244.1u 0 30.52n
wrdata duty.txt v(XIN) v(XOUT) v(CLK)
.endc
.end
