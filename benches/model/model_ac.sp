* model: impedance of the Verilog-A macro between XIN and XOUT at start-up bias
.include model_card.spice

.param drive=0
ven EN 0 {supply}
vdrive DRIVE 0 {drive*supply}

* with the crystal's shunt capacitance and the pads, as the motional arm meets it
nwith XIN XOUT EN DRIVE tail_with xo32k_fit
cpad_xin XIN 0 1p
cpad_xout XOUT 0 1p
c0 XIN XOUT 1.5p
iac_crystal XOUT XIN dc 0 ac 1

* alone
nalone YIN YOUT EN DRIVE tail_alone xo32k_fit
iac_core YOUT YIN dc 0 ac 1

.control
pre_osdi xo32k_model.osdi
op
let model_vcm_v = v(XIN)
print model_vcm_v
ac lin 1 32768 32768
let model_rneg_kohm = -real(v(YIN) - v(YOUT))/1e3
let model_rneg_with_crystal_kohm = -real(v(XIN) - v(XOUT))/1e3
let model_load_with_crystal_pf = -1e12/(2*pi*32768*imag(v(XIN) - v(XOUT)))
print model_rneg_kohm model_rneg_with_crystal_kohm model_load_with_crystal_pf
.endc
.end
