* xo_reg transfer: averaged boost into tail_ref against the peak differential amplitude on XIN and XOUT

* The pins' common mode is a straight line in the supply through the macro's
* own (1.09, 0.87 and 1.32 V at 1.8, 1.62 and 1.98 V), and it also drives cm.
.param common={1.25*vdd - 1.16}
.param freq=32768 cycles=8 step=0.05 steps=19
.param drive=0
.csparam drive={drive}
.csparam freq={freq}
.csparam cycles={cycles}
.csparam steps={steps}
.csparam step={step}

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vcommon cm 0 {common}

* Differential sine whose amplitude climbs by one step after each hold of
* cycles periods. Every step starts at a zero crossing, so the pins never jump.
bamp amp 0 v={step*min(floor(time*freq/cycles), steps - 1)}
bin source_in 0 v=common + 0.5*v(amp)*sin(2*pi*freq*time)
bout source_out 0 v=common - 0.5*v(amp)*sin(2*pi*freq*time)

* source impedance and load capacitors of the pins
rin source_in xin 100k
rout source_out xout 100k
cin xin 0 12p
cout xout 0 12p

* bias lines as xo_bias gives them
inb vdd nb 20n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
ipb pb 0 10n
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* enable from an inverter whose input is held high
xen_p en_b vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xen_n en_b vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* DRIVE from an hd inverter whose input is the complement of drive
vdrive drive_in 0 {(1 - drive)*vdd}
xdrive drive_in 0 0 vdd_bench vdd_bench drive sky130_fd_sc_hd__inv_1

* tail reference: the core's 4/8 mirror diode with its 10 nA base, the boost
* measured in the 0 V source between them
ibase vdd tail 10n
vboost tail_ref tail 0
xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

xdut vdd 0 xin xout cm tail_ref nb pb en_b drive xo_reg

.control
save i(vboost) v(xin) v(xout)
let period = 1/freq
let count = steps
let hold_time = cycles*period
let tstop = count*hold_time
tran 150n $&tstop 0 150n

* Each step is averaged over its last two cycles, where the hold node has
* settled. A failed measure keeps its sentinel, or reads 0 outside the run,
* and then no figure is printed.
let amplitude = vector(count)
let boost = vector(count)
let vd = v(xin) - v(xout)
let valid = 1
let k = 0
while k < count
  let t_end = (k + 1)*hold_time
  let t_start = t_end - 2*period
  let current = -1
  let high = -1
  let low = 1
  meas tran current avg i(vboost) from=$&t_start to=$&t_end
  meas tran high max vd from=$&t_start to=$&t_end
  meas tran low min vd from=$&t_start to=$&t_end
  let amplitude_step = (high - low)/2
  let boost_step = 1e9*current
  let amplitude[k] = amplitude_step
  let boost[k] = boost_step
  echo step $&k amplitude $&amplitude_step V boost $&boost_step nA
  if boost_step <= 0
    let valid = 0
  end
  if amplitude_step < 0.5*k*step
    let valid = 0
  end
  let k = k + 1
end

* first step below half of the zero-amplitude boost, then linear interpolation
let boost0_na = boost[0]
let half = boost0_na/2
let k = 1
let found = 0
while k < count
  if found = 0
    if boost[k] < half
      let found = k
    end
  end
  let k = k + 1
end

* boost at 0.7 V from the two steps around it
let k = 1
let above = 0
while k < count
  if above = 0
    if amplitude[k] >= 0.7
      let above = k
    end
  end
  let k = k + 1
end

if valid = 1
  if found > 0
    let k = found
    let half_boost_amplitude_v = amplitude[k-1] + (half - boost[k-1])*(amplitude[k] - amplitude[k-1])/(boost[k] - boost[k-1])
    print half_boost_amplitude_v
  end
  print boost0_na
  if above > 0
    let k = above
    let boost_0p7_na = boost[k-1] + (0.7 - amplitude[k-1])*(boost[k] - boost[k-1])/(amplitude[k] - amplitude[k-1])
    print boost_0p7_na
  end
end

* The other mode for the ratio: its first hold alone, at zero amplitude, on
* the same measure. Vectors stay with their plot, so what the second run
* needs is carried in variables. The ratio is drive mode over normal mode.
let other = 1 - drive
let first_end = hold_time
let first_start = hold_time - 2*period
let boost_this = boost[0]
set other = "$&other"
set first_end = "$&first_end"
set first_start = "$&first_start"
set boost_this = "$&boost_this"
set valid_this = "$&valid"
alterparam drive = $other
reset
tran 150n $first_end 0 150n
let current = -1
meas tran current avg i(vboost) from=$first_start to=$first_end
let boost_other = 1e9*current
let boost_this = $boost_this
echo other mode boost $&boost_other nA
if $valid_this = 1
  if boost_other > 0
    if $other = 1
      let drive_boost_ratio = boost_other/boost_this
    else
      let drive_boost_ratio = boost_this/boost_other
    end
    print drive_boost_ratio
  end
end
.endc
.end
