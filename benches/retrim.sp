* retrim: a running xo32k steps TRIM from 127 to 128 and back, then toggles DRIVE
.include fixture.sp

* register with timed writes: code 127 to 128 at t_up, back at t_down, DRIVE high
* at t_drive_on and low again at t_drive_off. The carry of the top bit turns seven
* bits off and the top bit on together, the largest step of the pins' common mode.
.param low_code=127 high_code=128
.param t_up=0.3m t_down=1.2m t_drive_on=2.1m t_drive_off=3.0m t_end=3.9m edge=1n
.csparam t_end={t_end}
.func code_bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func trim_level(k) {vdd*(1 - code_bit(low_code, k))}
.func step_level(k) {vdd*(1 - code_bit(high_code, k))}

vdrive_in drive_in 0 pwl(0 {vdd} {t_drive_on} {vdd} {t_drive_on + edge} 0 {t_drive_off} 0 {t_drive_off + edge} {vdd})
xdrive drive_in 0 0 VDD_BENCH VDD_BENCH DRIVE sky130_fd_sc_hd__inv_1
vtrim_in7 trim_in7 0 pwl(0 {trim_level(7)} {t_up} {trim_level(7)} {t_up + edge} {step_level(7)} {t_down} {step_level(7)} {t_down + edge} {trim_level(7)})
xtrim7 trim_in7 0 0 VDD_BENCH VDD_BENCH TRIM[7] sky130_fd_sc_hd__inv_1
vtrim_in6 trim_in6 0 pwl(0 {trim_level(6)} {t_up} {trim_level(6)} {t_up + edge} {step_level(6)} {t_down} {step_level(6)} {t_down + edge} {trim_level(6)})
xtrim6 trim_in6 0 0 VDD_BENCH VDD_BENCH TRIM[6] sky130_fd_sc_hd__inv_1
vtrim_in5 trim_in5 0 pwl(0 {trim_level(5)} {t_up} {trim_level(5)} {t_up + edge} {step_level(5)} {t_down} {step_level(5)} {t_down + edge} {trim_level(5)})
xtrim5 trim_in5 0 0 VDD_BENCH VDD_BENCH TRIM[5] sky130_fd_sc_hd__inv_1
vtrim_in4 trim_in4 0 pwl(0 {trim_level(4)} {t_up} {trim_level(4)} {t_up + edge} {step_level(4)} {t_down} {step_level(4)} {t_down + edge} {trim_level(4)})
xtrim4 trim_in4 0 0 VDD_BENCH VDD_BENCH TRIM[4] sky130_fd_sc_hd__inv_1
vtrim_in3 trim_in3 0 pwl(0 {trim_level(3)} {t_up} {trim_level(3)} {t_up + edge} {step_level(3)} {t_down} {step_level(3)} {t_down + edge} {trim_level(3)})
xtrim3 trim_in3 0 0 VDD_BENCH VDD_BENCH TRIM[3] sky130_fd_sc_hd__inv_1
vtrim_in2 trim_in2 0 pwl(0 {trim_level(2)} {t_up} {trim_level(2)} {t_up + edge} {step_level(2)} {t_down} {step_level(2)} {t_down + edge} {trim_level(2)})
xtrim2 trim_in2 0 0 VDD_BENCH VDD_BENCH TRIM[2] sky130_fd_sc_hd__inv_1
vtrim_in1 trim_in1 0 pwl(0 {trim_level(1)} {t_up} {trim_level(1)} {t_up + edge} {step_level(1)} {t_down} {step_level(1)} {t_down + edge} {trim_level(1)})
xtrim1 trim_in1 0 0 VDD_BENCH VDD_BENCH TRIM[1] sky130_fd_sc_hd__inv_1
vtrim_in0 trim_in0 0 pwl(0 {trim_level(0)} {t_up} {trim_level(0)} {t_up + edge} {step_level(0)} {t_down} {step_level(0)} {t_down + edge} {trim_level(0)})
xtrim0 trim_in0 0 0 VDD_BENCH VDD_BENCH TRIM[0] sky130_fd_sc_hd__inv_1

* The run starts at the settled amplitude, from a preset motional current and
* tail filter found here at the corner from the operating point and a short run.
.param ipre=0 tail_preset=0 amplitude_v=0.5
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

* 20 cycles before the first write, to learn the preset and the settled tail filter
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

* The whole run at T/1000, because at T/200 the squarer's few-fF nodes can be
* stepped over, which leaves pulses on CLK that a finer step removes.
reset
tran 30.52n $&t_end 0 30.52n
wrdata retrim.txt v(XIN) v(XOUT) v(CLK)
.endc
.end
