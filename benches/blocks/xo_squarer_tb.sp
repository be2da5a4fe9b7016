xo_squarer testbench: supply current, duty cycle, delays, hysteresis and disable of the squarer alone
* Run with make squarer-tb BLOCK_CORNER=tt (or ss, ff), which writes corner.spice with the
* kit's models, the hd cells, the netlisted squarer, the temperature, the supply and the
* pins' common mode.

.include corner.spice

.param peak=0.15 offset=0 cpin=1f sweep=0 disable=0
.param freq=32768
.csparam supply={supply}
.csparam freq={freq}

* supplies
Vcell vdd 0 {supply}
Vbias vbias 0 {supply}
Vload vload 0 {supply}

* bias lines
Inb vbias nb 20n
XMnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Ipb pb 0 10n
XMpb pb pb vbias vbias sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* disable: en_b high, with the bias lines at their off levels
Ven en_b 0 {disable*supply}
Snb nb 0 en_b 0 biasoff
Spb vbias pb en_b 0 biasoff
.model biasoff sw vt={supply/2} vh=0.1 ron=1k roff=1e13

* crystal pins, or a slow differential triangle for the hysteresis
Vin source_in ramp_in dc {common+offset/2} sin({common+offset/2} {peak*(1-sweep)} {freq} 0 0 0)
Vout source_out ramp_out dc {common-offset/2} sin({common-offset/2} {peak*(1-sweep)} {freq} 0 0 180)
Vramp_in ramp_in 0 pwl(0 0 0.5m {-sweep*25m} 4.5m {sweep*25m} 8.5m {-sweep*25m})
Vramp_out ramp_out 0 pwl(0 0 0.5m {sweep*25m} 4.5m {-sweep*25m} 8.5m {sweep*25m})
Rin source_in xin 100k
Rout source_out xout 100k
Cin xin 0 {cpin}
Cout xout 0 {cpin}

Xdut vdd 0 xin xout nb pb en_b clk xo_squarer

* clock load
Xflop clk 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
Cclk clk 0 20f

.control
set num_threads=1
* Gear avoids the trapezoidal ringing that the sub-ns edges excite.
option method=gear
let period = 1/freq
let half = supply/2
let tstop = 4.2*period
save v(xin) v(xout) v(clk) i(vcell) v(xdut.buffer_in)

* steady clock at 0.3 V peak differential, then with the 12 pF pin loads
* A 1 ns step resolves the buffer input edge, which is well under a nanosecond.
foreach load 1f 12p
  alterparam cpin=$load
  reset
  tran 0.1n $&tstop 0 1n
  let diff = v(xin) - v(xout)
  meas tran zero_rise when diff=0 rise=2
  let from = zero_rise + 0.25*period
  meas tran zero_fall when diff=0 fall=1 td=$&from
  meas tran zero_next when diff=0 rise=3
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&zero_rise
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&zero_fall
  meas tran clk_next when v(clk)=$&half rise=1 td=$&zero_next
  let stop = zero_rise + 2*period
  meas tran current avg i(vcell) from=$&zero_rise to=$&stop
  let low = 0.1*supply
  let high = 0.9*supply
  meas tran edge_rise trig v(xdut.buffer_in) val=$&low rise=1 td=$&zero_rise targ v(xdut.buffer_in) val=$&high rise=1 td=$&zero_rise
  meas tran edge_fall trig v(xdut.buffer_in) val=$&high fall=1 td=$&zero_fall targ v(xdut.buffer_in) val=$&low fall=1 td=$&zero_fall
  let duty = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
  let idd = -1e9*current
  let delay_rise = 1e6*(clk_rise - zero_rise)
  let delay_fall = 1e6*(clk_fall - zero_fall)
  let edge_rise = 1e9*edge_rise
  let edge_fall = 1e9*edge_fall
  echo "RESULT pin_load $load idd_na $&idd duty_pct $&duty delay_rise_us $&delay_rise delay_fall_us $&delay_fall edge_rise_ns $&edge_rise edge_fall_ns $&edge_fall"
end

* duty cycle over amplitude and pin offset, 12 pF on the pins
alterparam cpin=12p
foreach amplitude 0.225 0.35
  alterparam peak=$amplitude
  reset
  tran 1n $&tstop 0 15n
  let diff = v(xin) - v(xout)
  meas tran zero_rise when diff=0 rise=2
  meas tran zero_next when diff=0 rise=3
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&zero_rise
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_rise
  meas tran clk_next when v(clk)=$&half rise=1 td=$&zero_next
  let duty = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
  echo "RESULT peak_per_pin $amplitude offset 0 duty_pct $&duty"
end
alterparam peak=0.15
foreach shift 0.04 -0.04
  alterparam offset=$shift
  reset
  tran 1n $&tstop 0 15n
  let diff = v(xin) - v(xout)
  meas tran zero_rise when diff=0 rise=2
  meas tran zero_next when diff=0 rise=3
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&zero_rise
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&clk_rise
  meas tran clk_next when v(clk)=$&half rise=1 td=$&zero_next
  let duty = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
  echo "RESULT peak_per_pin 0.15 offset $shift duty_pct $&duty"
end
alterparam offset=0

* hysteresis from a slow triangle, 25 mV/ms differential
alterparam sweep=1
alterparam cpin=1f
reset
tran 100n 8.5m 0 1u
let diff = v(xin) - v(xout)
meas tran trip_up find diff when v(clk)=$&half rise=1
meas tran trip_down find diff when v(clk)=$&half fall=1
let hysteresis = 1e3*(trip_up - trip_down)
let centre = 1e3*(trip_up + trip_down)/2
echo "RESULT hysteresis_mv $&hysteresis centre_mv $&centre"
alterparam sweep=0

* disabled: en_b high with the pins still swinging
alterparam disable=1
alterparam peak=0.225
reset
tran 1n $&tstop 0 15n
let start = 2*period
meas tran clk_max max v(clk) from=$&start to=$&tstop
meas tran current avg i(vcell) from=$&start to=$&tstop
let idd = -1e9*current
echo "RESULT disabled clk_max_v $&clk_max idd_na $&idd"
.endc
.end
