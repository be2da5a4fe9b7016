* negres: impedance of xo32k between XIN and XOUT at 32.768 kHz, start-up bias
.include fixture.sp
.include register.sp

* crystal shunt capacitance on the fixture's macro, whose pins also carry the pads
.param c0_pf=1.5
c0 XIN XOUT {c0_pf*1e-12}
iac_crystal XOUT XIN dc 0 ac 1

* second macro with its own reference and enable, no pads and no crystal
iref2 VDD IREF2 {iref_na*1n}
rref2 VDD IREF2 1g
cref2 VDD IREF2 1p
xen2 en_in 0 0 VDD_BENCH VDD_BENCH EN2 sky130_fd_sc_hd__inv_1
xcore_only VDD 0 YIN YOUT IREF2 EN2 CLK2 DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo32k
cclk2 CLK2 0 20f
iac_core YOUT YIN dc 0 ac 1

.control
op
let vcm_v = v(XIN)
let vtail_v = v(xdut.xcore.s1)
print vcm_v vtail_v

* the operating point must hold in a transient, res_xhigh_po can give a false one
tran 1u 200u
let op_drift_mv = 1000*abs(v(XIN)[length(v(XIN))-1] - v(XIN)[0])
print op_drift_mv

ac lin 1 32768 32768
let z_core = v(YIN) - v(YOUT)
let z_crystal = v(XIN) - v(XOUT)
let rneg_kohm = -real(z_core)/1e3
let rneg_with_crystal_kohm = -real(z_crystal)/1e3
let load_with_crystal_pf = -1e12/(2*pi*32768*imag(z_crystal))
print rneg_kohm rneg_with_crystal_kohm load_with_crystal_pf
.endc
.end
