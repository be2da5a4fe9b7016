Bare 32.768 kHz crystal with 12 pF from each pin to ground

.param lm=7866.7 cm=3f rm=70k c0=1.5p cpin=12p

* start at a zero crossing of 0.3 V peak differential, as the benches do: the motional
* current Vx w (C0 + CL), with CL the two pin capacitors in series
.param ipreset={0.3*2*3.141592653589793*32768*(c0+cpin/2)}

* Butterworth-Van Dyke crystal
lmot xin arm1 {lm}
ipreset arm1 xin pwl(0 {ipreset} 0.1u 0)
cmot arm1 arm2 {cm}
rmot arm2 xout {rm}
cshunt xin xout {c0}

* load
cxin xin 0 {cpin}
cxout xout 0 {cpin}

* The pins have no DC path, so .ic holds them at 0 V for the operating point only.
* The preset current circulates through Lm and its source until the source steps to 0.
.ic v(xin)=0 v(xout)=0
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* T = 1/32768 s: decay over 100 cycles at T/200, frequency over 10 cycles at T/2000
tran 152.587890625n 3.0517578125m 0 152.587890625n
wrdata bare_crystal_decay.txt v(xin) v(xout)
tran 15.2587890625n 305.17578125u 0 15.2587890625n
wrdata bare_crystal_frequency.txt v(xin) v(xout)
quit
.endc

.end
