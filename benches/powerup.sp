* powerup: xo32k from a supply ramp with every node discharged and a 1 mV kick on the crystal
.include fixture.sp
.include register.sp

* The kick is the motional current of a 1 mV peak differential oscillation,
* ngspice devices being silent in transient. EN rises with VDD.
xq XIN XOUT crystal ikick=1.544n
.param supply_start=0 supply_ramp=100u

.control
set wr_singlescale
set wr_vecnames
save v(XIN) v(XOUT)
tran 152.6n 6.052m 0 152.6n uic
wrdata powerup.txt v(XIN) v(XOUT)
.endc
.end
