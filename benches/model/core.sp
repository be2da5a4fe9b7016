* model blocks: xo32k with the core's nodes held at their operating point
.include corner.spice
.include inputs.sp
.include op_values.spice

vdd VDD 0 {supply}
iref VDD IREF {iref_na*1n}
rref VDD IREF 1g
ven EN 0 {supply}
xdut VDD 0 XIN XOUT IREF EN CLK DRIVE TRIM[7] TRIM[6] TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] xo32k
cclk CLK 0 20f

* 1 nA step into the tail reference for the tail filter
istep VDD xdut.tail_ref dc 0 pulse(0 1n 20u 1u 1u 1 2)

* every node of the core that the model keeps, held at its operating point
vd1 XIN d1_step {vd1} ac 0
vd1_step d1_step 0 0
vd2 XOUT 0 {vd2} ac 0
vg1 xdut.xcore.g1 g1_step {vg1} ac 0
vg1_step g1_step 0 0
vg2 xdut.xcore.g2 0 {vg2} ac 0
vs1 xdut.xcore.s1 s1_step {vs1} ac 0
vs1_step s1_step s_step 0
vs_step s_step 0 0
vs2 xdut.xcore.s2 s_step {vs2} ac 0
vcm xdut.cm cm_step {vcm} ac 0
vcm_step cm_step 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* forced at the operating point, every source must carry nothing
op
let held_d1_na = 1e9*i(vd1)
let held_g1_na = 1e9*i(vg1)
let held_s1_na = 1e9*i(vs1)
let held_cm_na = 1e9*i(vcm)
print held_d1_na held_g1_na held_s1_na held_cm_na

* pair transfer: M1's drain current is what its source node takes in, less the tail half,
* which is read with the gate low. Both sources move together in the source sweep, so
* Rs carries nothing.
dc vg1_step -0.35 0.25 5m
wrdata transfer_gate.txt i(vs1) i(vg1)
dc vs_step -0.2 0.3 5m
wrdata transfer_source.txt i(vs1)
alter vg1_step dc = -0.4
dc vs_step -0.2 0.3 5m
wrdata tail_source.txt i(vs1)
alter vg1_step dc = 0

* the resistors, from small steps
dc vs1_step -0.01 0.01 0.01
wrdata rs.txt i(vs2)
dc vd1_step -0.01 0.01 0.01
wrdata ravg.txt i(vcm) i(vg1) i(vs1)
dc vcm_step -0.01 0.01 0.01
wrdata load.txt i(vd1)

* admittances at 32.768 kHz, one node driven at a time
foreach node vd1 vd2 vg1 vg2 vs1 vs2 vcm
  alter vd1 ac = 0
  alter vd2 ac = 0
  alter vg1 ac = 0
  alter vg2 ac = 0
  alter vs1 ac = 0
  alter vs2 ac = 0
  alter vcm ac = 0
  alter $node ac = 1
  ac lin 1 32768 32768
  wrdata y_$node i(vd1) i(vd2) i(vg1) i(vg2) i(vs1) i(vs2) i(vcm)
end

* tail filter, from the step
tran 2u 2.52m 0 2u
wrdata tail_step.txt i(vs1)
.endc
.end
