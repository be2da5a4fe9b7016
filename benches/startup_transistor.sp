* startup_transistor: xo32k from its operating point with a 50 mV kick on the crystal until the envelope settles
.include fixture.sp
.include register.sp

* The kick presets the crystal's motional current for kick_v peak differential.
* EN is high and the tail filter starts at the operating point, as after enable.
.param kick_v=0.05 stop_s=0.8 ipre=0
.csparam kick_v={kick_v}
.csparam stop_s={stop_s}
xq XIN XOUT crystal ipre={ipre}

.control
set wr_singlescale
set wr_vecnames
let kick = kick_v
let stop = stop_s

* 20 cycles to learn the preset, from the steady bench's 1.544e-6 A a volt. At
* start-up bias the core's negative capacitance lowers the crystal's load, so
* the same current gives a larger swing than in steady oscillation.
let value = kick*1.544e-6
alterparam ipre = $&value
reset
tran 152.6n 610.4u 0 152.6n
let vd = v(XIN) - v(XOUT)
meas tran cal_max max vd from=305.2u to=457.8u
meas tran cal_min min vd from=305.2u to=457.8u
let value = kick*kick*1.544e-6*2/(cal_max - cal_min)
alterparam ipre = $&value
let ipre_a = value
print ipre_a

* The save list goes after reset, which clears it. Without one, every node is
* kept, over 12 GB by mid-run.
reset
save v(XIN) v(XOUT) v(xdut.xcore.tail_gate)
tran 152.6n $&stop 0 152.6n
wrdata startup.txt v(XIN) v(XOUT) v(xdut.xcore.tail_gate)
.endc
.end
