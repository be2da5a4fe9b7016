* steady: xo32k on the crystal for 100 cycles from 0.3 and from 0.7 V peak differential
.include fixture.sp
.include register.sp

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

* replica of a core load at the load gate, for its saturation voltage
bload_gate load_gate 0 v=v(xdut.xcore.load_gate)
vload_drain load_drain 0 0
xload_replica load_drain load_gate VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
set wr_singlescale
set wr_vecnames

save v(XIN) v(XOUT) v(xq.mr) v(CLK) i(vmacro) i(vreference) v(REFA) v(REFB) v(xdut.xcore.tail_gate)
save @m.xload_replica.msky130_fd_pr__pfet_01v8[vdsat]

* start-up bias, where the tail filter starts
op
let value = v(xdut.xcore.tail_gate)
set tail_op = $&value
set ratio = 1.544e-6
let pins_offset_mv = 1000*(v(XIN) - v(XOUT))
print pins_offset_mv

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

  * 100 cycles at T/200 from the calibrated start, for the envelope, the supply
  * and the frequency of the pins
  reset
  tran 152.6n 3.052m 0 152.6n
  if $start < 0.5
    wrdata steady_low.txt v(XIN) v(XOUT) v(xq.mr) i(vmacro) i(vreference) v(REFA) v(REFB) @m.xload_replica.msky130_fd_pr__pfet_01v8[vdsat]
  else
    wrdata steady_high.txt v(XIN) v(XOUT) v(xq.mr) i(vmacro) i(vreference) v(REFA) v(REFB) @m.xload_replica.msky130_fd_pr__pfet_01v8[vdsat]
  end

  * 8 cycles at T/1000 from the same start for the clock. At T/200 the squarer's
  * few-fF nodes can be stepped over, which leaves pulses on CLK that a finer step removes.
  reset
  tran 30.52n 244.1u 0 30.52n
  if $start < 0.5
    wrdata clock_low.txt v(XIN) v(XOUT) v(CLK)
  else
    wrdata clock_high.txt v(XIN) v(XOUT) v(CLK)
  end
end
.endc
.end
