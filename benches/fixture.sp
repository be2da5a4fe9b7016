* Bench fixture shared by every deck of xo32k
* The top with its estimated wire loads. Where the whole macro is drawn and
* extracted (signoff/xo32k_macro.toml), xo32k is a cell of its own and signoff
* drops this definition for the extracted one.
.include ../build/spice/xo32k_wired.spice

* supplies, ramped only in the powerup bench. The macro's own pin and the
* reference source draw through 0 V meters, and the bench's own cells have a
* supply of their own, so that their currents are never counted as the macro's.
.param supply_start=1 supply_ramp=1u disable=0 iref_na=20
vdd VDD 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
vbench VDD_BENCH 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
vmacro VDD VDD_MACRO 0
vreference VDD VDD_REFERENCE 0

* 20 nA reference with 1 Gohm and 1 pF across it
iref VDD_REFERENCE IREF {iref_na*1n}
rref VDD_REFERENCE IREF 1g
cref VDD_REFERENCE IREF 1p

* enable from an hd inverter, high to run unless the deck sets disable=1
ven_in en_in 0 {disable*vdd}
xen en_in 0 0 VDD_BENCH VDD_BENCH EN sky130_fd_sc_hd__inv_1

* macro
xdut VDD_MACRO 0 XIN XOUT IREF EN CLK DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo32k

* pad and board on each crystal pin
cpad_xin XIN 0 1p
cpad_xout XOUT 0 1p

* clock load: one flip-flop clock pin and 20 fF
xff CLK 0 0 0 VDD_BENCH VDD_BENCH ff_q sky130_fd_sc_hd__dfxtp_1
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
