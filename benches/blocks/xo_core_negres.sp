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

* TRIM at the nominal code 155 (1001 1011) from hd inverters
.param trim=155
.func trim_bit(k) {floor(trim/2**k) - 2*floor(trim/2**(k+1))}
vtrim_in7 trim_in7 0 {vdd*(1 - trim_bit(7))}
xtrim7 trim_in7 0 0 VDD VDD trim7 sky130_fd_sc_hd__inv_1
vtrim_in6 trim_in6 0 {vdd*(1 - trim_bit(6))}
xtrim6 trim_in6 0 0 VDD VDD trim6 sky130_fd_sc_hd__inv_1
vtrim_in5 trim_in5 0 {vdd*(1 - trim_bit(5))}
xtrim5 trim_in5 0 0 VDD VDD trim5 sky130_fd_sc_hd__inv_1
vtrim_in4 trim_in4 0 {vdd*(1 - trim_bit(4))}
xtrim4 trim_in4 0 0 VDD VDD trim4 sky130_fd_sc_hd__inv_1
vtrim_in3 trim_in3 0 {vdd*(1 - trim_bit(3))}
xtrim3 trim_in3 0 0 VDD VDD trim3 sky130_fd_sc_hd__inv_1
vtrim_in2 trim_in2 0 {vdd*(1 - trim_bit(2))}
xtrim2 trim_in2 0 0 VDD VDD trim2 sky130_fd_sc_hd__inv_1
vtrim_in1 trim_in1 0 {vdd*(1 - trim_bit(1))}
xtrim1 trim_in1 0 0 VDD VDD trim1 sky130_fd_sc_hd__inv_1
vtrim_in0 trim_in0 0 {vdd*(1 - trim_bit(0))}
xtrim0 trim_in0 0 0 VDD VDD trim0 sky130_fd_sc_hd__inv_1

xdut VDD 0 XIN XOUT tail_ref nb cm xo_core
xload XIN XOUT VDD 0 nb pb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 xo_load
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
