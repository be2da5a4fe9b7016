* model blocks: operating point of xo32k at start-up bias, no crystal
.include corner.spice
.include inputs.sp

vdd VDD 0 {supply}
iref VDD IREF {iref_na*1n}
rref VDD IREF 1g
ven EN 0 {supply}
xdut VDD 0 XIN XOUT IREF EN CLK DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo32k
cclk CLK 0 20f

.control
op
let vd1 = v(XIN)
let vd2 = v(XOUT)
let vg1 = v(xdut.xcore.g1)
let vg2 = v(xdut.xcore.g2)
let vs1 = v(xdut.xcore.s1)
let vs2 = v(xdut.xcore.s2)
let vcm = v(xdut.cm)
let vtail_ref = v(xdut.tail_ref)
print vd1 vd2 vg1 vg2 vs1 vs2 vcm vtail_ref

* res_xhigh_po can give a false operating point, so it must hold in a transient
tran 1u 200u
let op_drift_mv = 1000*abs(v(XIN)[length(v(XIN))-1] - v(XIN)[0])
print op_drift_mv
.endc
.end
