* xo_bias reference: base of the tail reference into the core's mirror diode, EN high

vdd VDD 0 {vdd}
vbench VDD_BENCH 0 {vdd}

* 20 nA reference with 1 Gohm and 1 pF across it, metered into the pin
iref VDD SOURCE 20n
rref VDD SOURCE 1g
cref VDD SOURCE 1p
vpin SOURCE IREF 0

* enable from an hd inverter with its input low
xen 0 0 0 VDD_BENCH VDD_BENCH EN sky130_fd_sc_hd__inv_1

* the core's 4/8 tail mirror diode, its current metered in a 0 V source
vmeter tail_ref tail 0
xtail tail tail 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

xdut VDD 0 IREF EN en_b pb tail_ref xo_bias

.control
save i(vmeter) i(vpin) v(IREF) v(pb) v(tail_ref)
op
let op_tail_na = 1e9*i(vmeter)
let op_pin_na = 1e9*i(vpin)
let op_iref_v = v(IREF)
print op_tail_na op_pin_na op_iref_v
set op_tail = "$&op_tail_na"
set op_pin = "$&op_pin_na"

* The nodes are high impedance, so a transient from every node at zero must
* settle on the same currents as the operating point.
tran 0.1u 200u uic
meas tran early_a avg i(vmeter) from=100u to=150u
meas tran late_a avg i(vmeter) from=150u to=200u
meas tran pin_a avg i(vpin) from=150u to=200u
let tran_tail_na = 1e9*late_a
let tran_pin_na = 1e9*pin_a
let settle_pct = 100*abs(late_a - early_a)/late_a
let op_drift_pct = 100*abs(tran_tail_na - $op_tail)/tran_tail_na
let op_pin_drift_pct = 100*abs(tran_pin_na - $op_pin)/tran_pin_na
print tran_tail_na tran_pin_na settle_pct op_drift_pct op_pin_drift_pct

* The source's 1 Gohm adds about 1 nA, so the tail current is scaled to
* exactly 20 nA into the pin. The mirror is linear in weak inversion.
if settle_pct < 0.1
  if op_drift_pct < 1
    if op_pin_drift_pct < 1
      let tail_reference_na = tran_tail_na*20/tran_pin_na
      print tail_reference_na
    else
      echo "operating point and transient disagree on the pin current, no figure reported"
    end
  else
    echo "operating point and transient disagree, no figure reported"
  end
else
  echo "transient has not settled, no figure reported"
end
.endc
.end
