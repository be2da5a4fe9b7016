* steady: xo32k on the crystal for 100 cycles from 0.3 and from 0.7 V peak differential
.include fixture.sp

* The start presets the motional current and the tail filter, both found here at
* the corner from the operating point and a short run.
.param ipre=0 tail_preset=0
xq XIN XOUT crystal ipre={ipre}
.ic v(xdut.xcore.tail_gate)={tail_preset}

* reference crystal with ideal 12 pF loads, passive, in the same runs. It shares
* their time steps, so its frequency error against its exact value is the
* integration error of the run. The 1 Tohm resistors give its pins a DC path
* for the operating point and take 0.04 per second off its decay rate of 4.45.
xref REFA REFB crystal ipre=0.463u
cref_a REFA 0 12p
cref_b REFB 0 12p
rref_a REFA 0 1T
rref_b REFB 0 1T

.control
set wr_singlescale
set wr_vecnames

* start-up bias, where the tail filter starts
op
let value = v(xdut.xcore.tail_gate)
set tail_op = $&value
set ratio = 1.544e-6

foreach start 0.3 0.7
  * 20 cycles to learn the preset for this amplitude and the settled tail filter
  let value = $start*$ratio
  alterparam ipre = $&value
  alterparam tail_preset = $tail_op
  reset
  tran 305.2n 610.4u 0 305.2n
  let vd = v(XIN) - v(XOUT)
  meas tran cal_max max vd from=305.2u to=457.8u
  meas tran cal_min min vd from=305.2u to=457.8u
  meas tran cal_tail avg v(xdut.xcore.tail_gate) from=579.8u to=610.4u
  let value = $start*$ratio*2/(cal_max - cal_min)
  set ratio = $&value
  let value = $start*$ratio
  alterparam ipre = $&value
  let value = cal_tail
  alterparam tail_preset = $&value

  * 100 cycles at T/200 from the calibrated start
  reset
  tran 152.6n 3.052m 0 152.6n
  if $start < 0.5
    wrdata steady_low.txt v(XIN) v(XOUT) v(xq.mr) v(CLK) i(vdd) v(REFA) v(REFB)
  else
    wrdata steady_high.txt v(XIN) v(XOUT) v(xq.mr) v(CLK) i(vdd) v(REFA) v(REFB)
  end
end
.endc
.end
