* model: impedance of xo32k between XIN and XOUT at start-up bias, as the negres bench
.include corner.spice
.include inputs.sp

vdd VDD 0 {supply}
ven EN 0 {supply}

* with the crystal's shunt capacitance and the pads
iref VDD IREF {iref_na*1n}
rref VDD IREF 1g
cref VDD IREF 1p
xdut VDD 0 XIN XOUT IREF EN CLK DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo32k
cclk CLK 0 20f
cpad_xin XIN 0 1p
cpad_xout XOUT 0 1p
c0 XIN XOUT 1.5p
iac_crystal XOUT XIN dc 0 ac 1

* alone, with its own reference
iref2 VDD IREF2 {iref_na*1n}
rref2 VDD IREF2 1g
cref2 VDD IREF2 1p
xcore_only VDD 0 YIN YOUT IREF2 EN CLK2 DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo32k
cclk2 CLK2 0 20f
iac_core YOUT YIN dc 0 ac 1

.control
op
ac lin 1 32768 32768
let rneg_kohm = -real(v(YIN) - v(YOUT))/1e3
let rneg_with_crystal_kohm = -real(v(XIN) - v(XOUT))/1e3
let load_with_crystal_pf = -1e12/(2*pi*32768*imag(v(XIN) - v(XOUT)))
print rneg_kohm rneg_with_crystal_kohm load_with_crystal_pf
.endc
.end
