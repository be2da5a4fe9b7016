* model blocks: xo_bias and xo_reg with a differential sine on the pins
.include corner.spice
.include inputs.sp
.include op_values.spice

vdd VDD 0 {supply}
iref VDD IREF {iref_na*1n}
rref VDD IREF 1g
ven EN 0 {supply}
xbias VDD 0 IREF EN en_b pb tail_ref xo_bias
xreg VDD 0 XIN XOUT cm tail_ref IREF pb en_b DRIVE xo_reg

* the tail reference and the common mode held at the operating point of the macro
vtail_ref tail_ref 0 {vtail_ref}
vcm cm 0 {vcm}

* pins: a staircase of peak differential amplitude, 1 ms a step, then back to zero
vamplitude amplitude 0 pwl(0 0 1m 0 1.001m 0.1 2m 0.1 2.001m 0.2 3m 0.2 3.001m 0.3 4m 0.3
+ 4.001m 0.4 5m 0.4 5.001m 0.5 6m 0.5 6.001m 0.6 7m 0.6 7.001m 0.7 8m 0.7 8.001m 0.8 9m 0.8
+ 9.001m 0.5 10m 0.5 10.001m 0)
bxin XIN 0 v = {vcm} + v(amplitude)/2*sin(2*pi*32768*time)
bxout XOUT 0 v = {vcm} - v(amplitude)/2*sin(2*pi*32768*time)

.control
set wr_singlescale
set wr_vecnames
save i(vtail_ref) v(amplitude)
tran 0.6104u 12m 0 0.6104u
wrdata boost.txt i(vtail_ref) v(amplitude)

* the same with DRIVE high
alterparam drive=1
reset
tran 0.6104u 12m 0 0.6104u
wrdata boost_drive.txt i(vtail_ref) v(amplitude)
.endc
.end
