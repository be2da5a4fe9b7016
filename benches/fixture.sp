* Bench fixture shared by every deck of xo32k
.include ../spice/xo32k.spice

* supply and reference, the supply ramps only in the powerup bench
.param supply_start=1 supply_ramp=1u
vdd VDD 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
iref VDD IREF 20n
rref VDD IREF 1g
cref VDD IREF 1p

* enable from an hd inverter whose input is held low
ven_in en_in 0 0
xen en_in 0 0 VDD VDD EN sky130_fd_sc_hd__inv_1

* macro
xdut VDD 0 XIN XOUT IREF EN CLK xo32k

* pad and board on each crystal pin
cpad_xin XIN 0 1p
cpad_xout XOUT 0 1p

* clock load: one flip-flop clock pin and 20 fF
xff CLK 0 0 0 VDD VDD ff_q sky130_fd_sc_hd__dfxtp_1
cclk CLK 0 20f

* bench crystal, Butterworth-Van Dyke. The source across Lm steps from ipre to 0
* at the start, which leaves the motional current at ipre with the pins and Cm at
* rest, as at a zero crossing of a steady oscillation of about ipre/(w (C0 + CL)).
* ikick is the same motional current for a run from uic, where only initial
* conditions count.
.subckt crystal a b ipre=0 ikick=0
lm a n1 7866.7 ic={ikick}
ipre n1 a pwl(0 {ipre} 100n 0)
cm n1 mr 3f
rm mr b 70k
c0 a b 1.5p
.ends crystal
