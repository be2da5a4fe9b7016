* model: the Verilog-A macro on the bench crystal from enable, with a kick on the motional arm
.include model_card.spice
.param ipre=1.544n drive=0

ven EN 0 pwl(0 0 10u 0 11u {supply})
vdrive DRIVE 0 {drive*supply}
nxo XIN XOUT EN DRIVE tail xo32k_fit
cpad_xin XIN 0 1p
cpad_xout XOUT 0 1p

* bench crystal, its motional current preset through the source across Lm
lm XIN mid 7866.7
vmotional mid n1 0
ipre mid XIN pwl(0 {ipre} 100n 0)
cm n1 mr 3f
rm mr XOUT 70k
c0 XIN XOUT 1.5p

* reference crystal with ideal 12 pF loads on the same time steps, for the frequency.
* Its motional resistance is 1000 times low, so that it still rings after a long run,
* which moves its frequency by far less than 1e-9.
lref REFA refmid 7866.7
ipre_ref refmid REFA pwl(0 0.463u 100n 0)
cmref refmid refmr 3f
rmref refmr REFB 70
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
save i(vmotional) v(n1) v(mr) v(XIN) v(XOUT) v(REFA) v(REFB)
tran 30.52u 0.8 0 305.2n

* the last 50 cycles at every step, for the amplitude and for the frequency against
* the reference crystal, whose exact value is known
let points = length(time)
let first = floor(mean(time lt 0.7985)*points)
let window_time = time[first, points-1]
let window_pins = v(XIN)[first, points-1] - v(XOUT)[first, points-1]
let window_reference = v(REFA)[first, points-1] - v(REFB)[first, points-1]
let envelope = sqrt(i(vmotional)^2 + (2*pi*32768*3f*(v(n1) - v(mr)))^2)
setplot new
let time = tran1.window_time
let pins = tran1.window_pins
let reference = tran1.window_reference
setscale time pins reference
wrdata window.txt pins reference
setplot tran1

* motional current amplitude, one sample a cycle
linearize envelope
wrdata envelope.txt envelope
.endc
.end
