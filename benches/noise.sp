* noise: .noise of xo32k across the crystal pins and the squarer's comparator, at start-up and steady bias
.include fixture.sp
.include register.sp

* KLU breaks .noise
.options sparse

* The crystal's motional capacitance is a parameter, so the same deck runs the
* crystal to find the steady bias and then opens its motional arm for .noise,
* where the crystal stands as C0 alone.
.param ipre=0 motional_c=1e-24 tail_preset=0 hold_r=1e15 tail_hold=0
.subckt opened_crystal a b ipre=0 motional_c=3f
lm a n1 7866.7
ipre n1 a pwl(0 {ipre} 100n 0)
cm n1 mr {motional_c}
rm mr b 70k
c0 a b 1.5p
.ends opened_crystal
xq XIN XOUT opened_crystal ipre={ipre} motional_c={motional_c}
.ic v(xdut.xcore.tail_gate)={tail_preset}

* tail filter held at its steady value through hold_r, which is 1e15 until then
vhold tail_hold 0 {tail_hold}
rhold tail_hold xdut.xcore.tail_gate {hold_r}

* The squarer's comparator latches at an operating point, and would then give
* the noise of one side. A nodeset starts the operating point on its balanced
* branch, where it is while an edge is decided.
.nodeset v(xdut.xsquarer.left)={squarer_guess} v(xdut.xsquarer.right)={squarer_guess}
.param squarer_guess={vdd - 0.6}

* input of every .noise run, across the pins
iprobe XOUT XIN dc 0 ac 1

* Thermal noise of every res_xhigh_po body. ngspice turns the body's
* voltage-dependent value into a B source, which is noiseless, so each body gets
* a noisy resistor of its value in a loop of its own, whose current a CCCS copies
* across the body. Only the heads' few hundred ohms make noise otherwise.
.param xhigh_width = {0.35 - 0.056 + 2*sw_polycd - 0.0672*0.34} body_gain=1
.subckt body_thermal a b length=1
rthermal n 0 {sw_sky130_fd_pr__res_xhigh_po_rs*(length - 0.0592)/xhigh_width}
vthermal n 0 0
fthermal a b vthermal {body_gain}
.ends body_thermal
xnoise_r1 xdut.xcore.g1 XIN body_thermal length=2712
xnoise_r2 xdut.xcore.g2 XOUT body_thermal length=2712
xnoise_r3 xdut.xcore.tail_gate xdut.tail_ref body_thermal length=2712
xnoise_r4 xdut.xcore.s2 xdut.xcore.s1 body_thermal length=542
xnoise_r5 xdut.cm XIN body_thermal length=5424
xnoise_r6 xdut.cm XOUT body_thermal length=5424
xnoise_reg xdut.xreg.ref0 xdut.xreg.ref body_thermal length=1736

.control
set wr_singlescale
set wr_vecnames

* start-up bias: the operating point after enable. Each .noise leaves its
* integrated noise as the current plot and its spectra in the one before.
op
let value = v(xdut.xcore.tail_gate)
set tail_op = $&value
let startup_tail_v = value
let body_r1_mohm = 1e-6*@r.xnoise_r1.rthermal[resistance]
let startup_squarer_offset_mv = 1000*(v(xdut.xsquarer.left) - v(xdut.xsquarer.right))
print startup_tail_v body_r1_mohm startup_squarer_offset_mv
noise v(XIN,XOUT) iprobe dec 20 1 1g
setplot previous
wrdata startup_pins.txt onoise_spectrum inoise_spectrum
noise v(xdut.xsquarer.left,xdut.xsquarer.right) iprobe dec 20 1 1g
setplot previous
wrdata startup_squarer.txt onoise_spectrum inoise_spectrum

* Steady bias: the crystal back in, 20 cycles at 0.45 V peak differential with
* the tail filter preset, twice, as in the steady bench
set ratio = 1.544e-6
save v(XIN) v(XOUT) v(xq.mr) v(xdut.xcore.tail_gate)
alterparam motional_c = 3e-15
alterparam tail_preset = $tail_op
foreach pass 1 2
  let value = 0.45*$ratio
  alterparam ipre = $&value
  reset
  tran 305.2n 610.4u 0 305.2n
  let vd = v(XIN) - v(XOUT)
  meas tran cal_max max vd from=305.2u to=457.8u
  meas tran cal_min min vd from=305.2u to=457.8u
  meas tran cal_tail avg v(xdut.xcore.tail_gate) from=579.8u to=610.4u
  let power = (v(xq.mr) - v(XOUT))^2/70k
  meas tran drive_w avg power from=457.8u to=610.4u
  let value = $ratio*0.9/(cal_max - cal_min)
  set ratio = $&value
  let value = cal_tail
  alterparam tail_preset = $&value
end
let steady_tail_v = cal_tail
let steady_amplitude_v = (cal_max - cal_min)/2
let drive_uw = 1e6*drive_w
print steady_tail_v steady_amplitude_v drive_uw

* Steady bias held, the motional arm open again. A save list leaves .noise
* nothing to write. At this bias the squarer's comparator latches at the slow and
* fast corners, nodeset or not, so only the pins are run here and the squarer's
* own gain and noise come from the start-up bias, where its current is the same.
delete all
let value = cal_tail
alterparam tail_hold = $&value
alterparam hold_r = 1
alterparam motional_c = 1e-24
alterparam ipre = 0
reset
op
let held_tail_v = v(xdut.xcore.tail_gate)
print held_tail_v
noise v(XIN,XOUT) iprobe dec 20 1 1g
setplot previous
wrdata steady_pins.txt onoise_spectrum inoise_spectrum
.endc
.end
