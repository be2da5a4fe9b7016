* model: the Verilog-A macro on the bench crystal for 100 cycles from 0.3 and from 0.7 V, as the steady bench
.include model_card.spice
.param ipre=0 tail_preset=0 drive=0

ven EN 0 {supply}
vdrive DRIVE 0 {drive*supply}
nxo XIN XOUT EN DRIVE tail xo32k_fit
cpad_xin XIN 0 1p
cpad_xout XOUT 0 1p
.ic v(tail)={tail_preset}

* bench crystal of the fixture, its motional current preset through the source across Lm
lm XIN n1 7866.7
ipre n1 XIN pwl(0 {ipre} 100n 0)
cm n1 mr 3f
rm mr XOUT 70k
c0 XIN XOUT 1.5p

* reference crystal with ideal 12 pF loads, as in the steady bench
lref REFA refn1 7866.7
ipre_ref refn1 REFA pwl(0 0.463u 100n 0)
cmref refn1 refmr 3f
rmref refmr REFB 70k
c0ref REFA REFB 1.5p
cref_a REFA 0 12p
cref_b REFB 0 12p
rref_a REFA 0 1T
rref_b REFB 0 1T

.control
pre_osdi xo32k_model.osdi
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(XIN) v(XOUT) v(REFA) v(REFB) v(tail)

* start-up bias, where the tail filter starts
op
let value = v(tail)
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
  meas tran cal_tail avg v(tail) from=579.8u to=610.4u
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
    wrdata steady_low.txt v(XIN) v(XOUT) v(REFA) v(REFB)
  else
    wrdata steady_high.txt v(XIN) v(XOUT) v(REFA) v(REFB)
  end
end
.endc
.end
