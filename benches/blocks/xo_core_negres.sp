* xo_core_negres: impedance of xo_core with xo_load at its nominal code between XIN and XOUT at 32.768 kHz, start-up bias
.include ../../build/xschem/xo_load.spice

vdd VDD 0 {vdd}

* start-up tail reference, 20 nA into the mirror diode
itail VDD tail_ref 20n
rtail VDD tail_ref 1g
ctail VDD tail_ref 1p

* nb from a 1/8 diode on 20 nA, as in xo_bias
inb VDD nb 20n
rnb VDD nb 1g
cnb VDD nb 1p
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* pb from a pfet unit on 10 nA, as in xo_bias
ipb pb 0 10n
xpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* TRIM at the nominal code from the macro benches' register, on a bench supply
vbench VDD_BENCH 0 {vdd}
.include ../register.sp

xdut VDD 0 XIN XOUT tail_ref nb cm xo_core
xload XIN XOUT VDD 0 nb pb TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo_load
iac XOUT XIN dc 0 ac 1

.control
op
let vcm_v = v(XIN)
let vref_v = v(tail_ref)
print vcm_v vref_v

* res_xhigh_po can give a false operating point, so it must hold in a transient
tran 1u 200u
let op_drift_mv = 1000*vecmax(abs(v(XIN) - v(XIN)[0]))
print op_drift_mv

* no figure unless the operating point held
if op_drift_mv < 5
  ac lin 1 32768 32768
  let z_core = v(XIN) - v(XOUT)
  let rneg_kohm = -real(z_core)/1e3
  let core_load_pf = -1e12/(2*pi*32768*imag(z_core))
  print rneg_kohm core_load_pf
else
  echo "operating point drifted, no impedance reported"
end
.endc
.end
