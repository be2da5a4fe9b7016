Design review
=============

The architecture was reviewed before any circuit was drawn, in two readings and a review of the
change that followed them (Design review of the architecture, findings R1 to R15). The first
transistor design and the plan for the drawn blocks had a further review, findings R16 to R28. The
table keeps each failing case with its fix and the run that covers it. Findings F1 to F7 came up while
the first transistor version was built at typical and then run at all three corners, and F8 to F10
while it was repaired, run at the crossings and drawn. F11 to F16 came up while the Verilog-A model,
xo_ctrl and its flow were built. Figures before F8 are from
``signoff run signoff/xo32k.toml`` on the schematics, except that F2 and F3 describe prototype
operating points of the first core and regulator decks, before the leaf cells were drawn. Figures
from R16 on are from ``signoff sim`` and ``signoff run`` of the named bench on 2026-12-22, with
xo_core and xo_reg extracted from their layouts where the entry says so, and from ``make crossings``
(doc/crossings.md). F11 to F14 were met in runs of the model bench (``signoff sim signoff/xo32k.toml
model``, xo_core and xo_reg extracted) on 2026-12-23 before their fixes, and their figures after the
fix come from ``signoff run`` at commit cca3ae1. F15 comes from model runs with the tail filter's time
constant scaled by hand in the fitted card, and F16 from the flow bench.

The landing that completed the specification was then reviewed on a clean clone, findings R29 to
R31, and the plan beyond the specification (the whole macro drawn, a load trim bank and a drive
input) had a review of its own, findings R32 to R38. F17 and F18 came up while
xo_load, xo_bias and xo_squarer were drawn, and their figures are from ``signoff run`` of each
block's own configuration on 2026-12-23. The covering runs of R29 to R31 and F17 to F19 are in
``make check`` at commit 54250b4. R32 to R38 were built with the trim bank and DRIVE, and F20 and F21
came up then. Their figures are from ``signoff sim signoff/xo32k.toml`` of the named bench with every
leaf extracted, and from ``signoff run`` of xo_load and xo_reg, on the sources of commit 557077f.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A pure negative conductance across 8.05 pF can give at most 1/(2 omega C) = 302 kohm, so the
       first budget promised an impossible figure with the crystal's shunt capacitance.
     - serious
     - The core impedance row is the specification's, measured without crystal and board. The split
       tail's source coupling adds the phase lead that lifts the figure with the crystal above the
       ceiling. The negres bench prints both.
     - negres, rows negative_resistance and negative_resistance_with_crystal at every corner
   * - R2
     - A cross-coupled pair with capacitive coupling and 20 Mohm gate bias is an astable
       multivibrator (gm Rb Cc = 140 pF against 12 pF of drain capacitance).
     - serious
     - Split tail: two tail halves joined by Cs (2 x 6 pF) in parallel with Rs (4 Mohm), Cc 2 pF.
       The Cs window was settled on transistors, see F1.
     - stability, row core_stability at every corner; powerup, row power_up_start
   * - R3
     - Followers in weak inversion charging a hold capacitor are an exponential averager, so a
       threshold set for a true peak never trips.
     - serious
     - The comparator threshold is a matched follower on ``cm`` offset by 10 nA through 12.8 Mohm,
       about 0.14 V, the detector's rise at 0.3 to 0.45 V on transistors.
     - steady, rows amplitude_grows and amplitude_decays at every corner
   * - R4
     - A fixed trapezoidal step of T/200 runs an oscillator 82 ppm slow, more than the load pulling.
     - serious
     - A passive reference crystal with ideal loads runs on the same time steps as each 100-cycle
       run, and its exact frequency over its simulated one removes the integration error (F6). The
       bare crystal with ideal loads is run at T/200 and T/2000 and must show its known decay and
       frequency.
     - tests/test_bare_crystal.py (1.348% against 1.349%, -0.82 ppm); steady, row clock_typical
   * - R5
     - A locked row read a figure that no bench produced.
     - serious
     - The row is power_up_start on powerup.growth_pct, which the powerup bench prints.
     - powerup at every corner
   * - R6
     - The first CPU budget did not fit CI.
     - serious
     - xo_ctrl is not carried by any analog bench (R26). The duty bench runs 28 cycles a sample (20
       of them at T/100 to set the start, 8 at T/1000), and ``make check`` prints each bench's run
       time. The steady bench is the longest, at 61 to 69 s a corner with xo_core and xo_reg
       extracted, and the whole check took 4.1 minutes on 8 cores (23 core-minutes) on a clean
       clone, faults included.
     - the CI log's bench run times
   * - R7
     - res_xhigh_po loses its temperature coefficient in ngspice, so every such resistor is off by
       about 6% low at 0 C and 12% high at 70 C.
     - minor
     - Crossing runs with every res_xhigh_po scaled to its true value by its length (R25, F10). At
       ss_0C and ff_70C the negative resistance with the crystal reads 584 and 593 kohm, growth from
       0.3 V 0.82% and 0.71%, decay from 0.7 V 0.45% and 0.53%. No row moves out of its limit.
     - make crossings (doc/crossings.md, rows ss_0C_true_res and ff_70C_true_res)
   * - R8
     - Half-tail mismatch times Rs appears as a DC offset across the pins and moves the duty cycle.
     - minor
     - Rs is 4 Mohm and each tail half is one 32/8 device of eight fingers, drawn interdigitated
       with the mirror diode at the centre. The comparator inputs stay DC-coupled because 30
       samples stay within 47.96 to 52.81% at tt with xo_core and xo_reg extracted. The steady
       bench prints the pins' DC offset at start-up bias, -9.4 to +4.0 mV over its 10 samples.
     - duty, row duty_cycle_mismatch (30 samples); steady, pins_offset_mv
   * - R9
     - The core impedance row passes a core whose margin with the crystal's 1.5 pF and the pins is 3.
     - serious
     - The locked row negative_resistance_with_crystal (at least 350 kohm) is met with margin:
       the start-up tail is 180 nA a side and Cs is 12 pF.
     - negres, row negative_resistance_with_crystal at every corner
   * - R10
     - EN is the only reset of xo_ctrl, so READY can be high from power-up when EN rises with VDD.
     - serious
     - The power-on reset holds EN low until VDD has settled and the brown-out reset pulls it low
       below its threshold (R27). The logic bench starts with every flip-flop forced to a wrong
       state and READY high, drives EN from x to 0 after time zero, and checks that every flip-flop
       is 0 before EN rises. ``signoff run`` at cca3ae1: 0 failures, 0 unknown outputs on a yosys
       netlist of the kit's cells.
     - logic_bench, logic_reset
   * - R11
     - The row with the crystal fails at ff_70C once the kit resistors' own capacitance is counted.
     - serious
     - Rb is drawn at the minimum width of 0.35 um, and the schematic carries the kit resistors' own
       capacitance. Cs was first 12 pF and is now 9.5 pF (F8). With xo_core extracted the figure is
       577 to 713 kohm over the corners, and 560 kohm slow and hot at 1.62 V, 500 kohm at the
       weakest crossing (ff, 70 C, 1.62 V, passives high).
     - negres at every corner; make crossings (ss_70C_1v62 and ff_70C_1v62_rc_high)
   * - R12
     - A pin-level Verilog-A model can't meet model_agreement.
     - serious
     - The model keeps both gates, both sources with Cs and Rs, the two tail halves as current
       sources, n gm from the DC fit, the gates' capacitance with the resistors' own and the
       common-mode node. At cca3ae1 it is within 1.6% of the extracted core at tt, and within
       1.3% and 1.6% at ss_0C and ff_70C. Its error with the crystal across the pins is 0.3%,
       0.2% and 1.5%. F11 and F12 were met on the way.
     - model_agreement; negres_with_crystal_error_pct printed by the model bench
   * - R13
     - The averaging resistors' own capacitance takes the common-mode loop's damping to 0.2 or less.
     - serious
     - Each 40 Mohm averaging resistor is bypassed by 1 pF of cap_mim_m3_1. Overshoot after a
       common-mode kick is under 1%.
     - stability, row common_mode_stability at every corner
   * - R14
     - The start-up budget assumed a growth rate below the row's floor.
     - minor
     - The budget takes the row's floor. On transistors the growth from a 1 mV kick is 11.5 to
       13.3% per 100 cycles with the blocks extracted. The model reaches 90% of its final amplitude
       from the 1 mV kick in 0.31 to 0.39 s over the corners.
     - powerup; startup_time
   * - R15
     - READY can stay high after a supply dip, and a bench whose EN starts at 0 never fires an
       edge-triggered reset.
     - minor
     - The brown-out reset pulls EN low below its threshold (R27), and READY falls with EN. The logic
       bench drives EN from x to 0 after time zero, pulses EN in mid-run and checks that READY
       falls in the same time step and waits a full count again.
     - logic_bench
   * - F1
     - The plan's linear models disagreed on the upper edge of Cs (unstable at 12 pF in the first).
     - check
     - On transistors, with the crystal replaced by its 1.5 pF, the residual after a differential
       kick is at most 0.14% (ss_0C), so 12 pF is inside the window.
     - stability, row core_stability at ss_0C
   * - F2
     - A comparator that steals from the tail mirror input has its common source above that node
       at ff_70C (0.58 V against 0.44 V), so the stealing device runs in reverse and boosts the tail
       to 390 nA a side.
     - serious
     - The comparator's below-target branch feeds a PMOS mirror that adds up to 10 nA to a 10 nA
       base into the tail mirror. The boost branch keeps 0.2 V or more across it at every corner.
     - negres operating point and steady at every corner
   * - F3
     - With standard-Vt followers the regulator's comparator tail has no headroom at ss_0C, where
       the pins sit at 0.95 V.
     - serious
     - Detector, reference followers and comparator are nfet_01v8_lvt.
     - steady at ss_0C
   * - F4
     - The common mode of the pins is VDD less the load's Vsg and plus the follower's Vgs. With a
       wide follower it left too little headroom for the loads at 0.7 V peak differential.
     - minor
     - Follower 1/4, loads 2/20, with the pins at 0.93 V (ss_0C), 1.15 V (tt) and 1.37 V (ff_70C).
       That left the loads 2 mV above saturation at the peaks of 0.7 V at ff_70C (R17), because the
       common mode rises with the swing. The follower is now 4/4 and the pins sit at 0.87, 1.09 and
       1.32 V.
     - negres operating point (vcm_v, vtail_v); steady, load_margin_v and row amplitude_decays
   * - F5
     - The plan's 20 nA tail reference from a 10 nA PMOS turn gives 22.6 nA at tt once the regulator
       boost is added, and the plan's core budget of 320 nA at start-up becomes 365 nA.
     - minor
     - Accepted. Supply current in steady oscillation is 0.461 uA at tt (the run near 0.3 V, where
       the regulator still gives the full tail), under both the binding 0.8 uA and the stretch
       0.5 uA.
     - steady, rows supply_current and supply_current_stretch
   * - F6
     - The plan's frequency from 10 cycles at T/2000 after a fresh start read -90 ppm at ss_0C where
       the settled pins gave -17 to -38 ppm. The clock edges carry several ns of numerical jitter,
       and the tail filter and common mode drift for more than 30 cycles after any start.
     - serious
     - The frequency is fitted through the pin crossings of the last 50 cycles of both 100-cycle
       runs, once the clock is shown to have an edge for every cycle, and corrected by a reference
       crystal on the same time steps. The figure is the end farther from zero. The clock's own
       edges differ from the pins by the printed clock_minus_pins_ppm.
     - steady, rows clock_typical and clock at every corner
   * - F7
     - The squarer's internal nodes hold a few fF, below what ngspice's step control sees with its
       default chgtol, so their sub-ns edges were stepped over at T/200 and the clock glitched once
       in 100 cycles at tt and at ff_70C. The same run at T/1000 was clean.
     - minor
     - chgtol is 1e-16 C in every bench (the project's spice options).
     - steady and duty at every corner (the duty measurement refuses an irregular clock)
   * - R16
     - With EN low the pins float up to VDD - 0.2 V and xo_reg's detector followers drive the hold
       node into its disable clamp: 18.8, 28.0 and 34.9 uA at ss_0C, tt and ff_70C.
     - serious
     - A pfet in xo_reg (M23, gate en_b) opens the drains of all four followers when disabled, and
       the clamp's comment now says that it holds the hold node low for a re-enable at full boost.
       The off bench (EN low, 1 ms from the operating point, the macro's own pin) reads 0.066 nA at
       ss_0C, 0.11 nA at tt and 4.1 nA at ff_70C with xo_reg extracted, and CLK stays at 0 V.
     - off, rows disabled_current (at most 10 nA) and disabled_clock at every corner
   * - R17
     - At 0.7 V peak differential at ff_70C the loads keep 0.178 V against a Vdsat of 0.176 V,
       because the common mode rises 77 mV with the swing.
     - moderate
     - The common-mode follower is 4/4 in place of 1/4, which puts the pins 60 mV lower. The
       steady bench prints the loads' margin at the peaks against the Vdsat of a replica load on
       the same gate: 0.066 V at ff_70C with xo_core extracted, and 0.061 V at the weakest crossing.
       The tail halves keep 0.29 V at ss_0C. F4 is corrected.
     - steady, load_margin_v at every corner; make crossings
   * - R18
     - The supply figure counted the bench's clock-load flip-flop, whose latch a trapezoidal step
       can leave balanced at 17.7 uA.
     - serious
     - The figure is the macro's own VDD pin plus the reference source, each through a 0 V meter,
       and the bench's flip-flop and EN inverter have a supply of their own. The steady bench
       prints the largest one-cycle supply charge against the median (supply_charge_spread, 1.02
       to 1.11 on the schematics). tests/test_supply.py checks the charge of a record with a
       17.7 uA spike.
     - steady, row supply_current; tests/test_supply.py
   * - R19
     - EN cuts CLK at once and can leave one short pulse.
     - moderate
     - READY falls with EN and rises only on a clock edge, and the datasheet and README say that CLK
       is valid only while READY is high. The logic bench cuts CLK with EN just after an edge, with
       READY high and just before it is due, and checks that neither pulse raises READY or leaves
       anything unknown.
     - logic_bench
   * - R20
     - Supply current and start-up follow the reference current (0.868 uA at 40 nA).
     - minor
     - The crossing runs put IREF at 16 and 24 nA at ss_0C and ff_70C: 23 to 25 nA of supply per nA
       of reference. They also found that a reference 30% high made the core relax at ss_0C (F8),
       so two rows now hold core stability and the negative resistance with the crystal at 16 and
       24 nA at every corner. The datasheet will state the range.
     - rows core_stability_reference and negative_resistance_with_crystal_reference; make crossings
   * - R21
     - 43 and 86 ns pulses appeared on CLK at T/200 with chgtol at 1e-16, and were gone at T/1000.
     - minor
     - No row reads CLK from a T/200 run. The steady bench adds 8 cycles at T/1000 after each
       100-cycle run for the edge count and the duty cycle, and the duty bench runs its last 8
       cycles at T/1000.
     - steady and duty at every corner, with xo_core and xo_reg extracted
   * - R22
     - The frequency follows the amplitude (33 ppm between the two steady runs at tt).
     - minor
     - The crossing runs give the frequency at tt and 1.62 and 1.98 V: 9.4 and 14.1 ppm at 0.3 V,
       -23.2 and -22.5 ppm at 0.7 V. The model's pair is a large-signal EKV device with its source
       coupling, so its susceptance follows gm: preset to 0.34, 0.46 and 0.59 V at tt it gave +8, -8
       and -25 ppm. Its supply shift, each end settled, is 0.10, 0.88 and 0.52 ppm at tt, ss_0C
       and ff_70C (``signoff run`` at cca3ae1), and the datasheet sets it beside the crossing runs.
     - make crossings (tt_1v62, tt_1v98); supply_shift
   * - R23
     - Resistors drawn as series segments slow every extracted bench five to eight times.
     - serious
     - Every res_xhigh_po is one snake from the kit's generator and extracts as one device within
       0.12% of the schematic length. With xo_core extracted the steady bench took 59 s at tt
       against 48 s on the schematic, and powerup 23 to 26 s against 20 s.
     - the CI log's bench run times
   * - R24
     - Cc of one 31.6 um MIM unit is drawn 10% small by the kit's generator.
     - moderate
     - Cc is two 22.3 um units. negres and stability were run again at the three corners and met
       (xo_core extracted: 577 to 713 kohm with the crystal, residual at most 0.008%). Magic's
       extraction adds metal4 over metal3 across every MIM on top of the device, about 4.5% of Cc
       and 4.7% of Cs, and the extracted figures include it.
     - LVS of xo_core; negres and stability
   * - R25
     - The plan's temperature coefficient of res_xhigh_po was half the kit's.
     - moderate
     - The crossing runs scale every res_xhigh_po by the kit's tc1 and tc2 at the corner's own
       sheet resistance (x1.067 at ss_0C, x0.901 at ff_70C), by length, because the kit's sheet
       parameter can't be overridden (F10).
     - make crossings (ss_0C_true_res, ff_70C_true_res)
   * - R26
     - xo_ctrl through d_cosim in an analog bench can't fail, and a crossing through the unknown
       band counts double.
     - moderate
     - No analog bench carries xo_ctrl, and no d_cosim bridge is used. READY is judged in Icarus by
       the logic bench, and its reset by a test on a yosys netlist of the kit's cells.
     - logic_bench and logic_reset
   * - R27
     - A brown-out reset that holds EN low below 1.62 V would stop half of the parts at 1.62 V.
     - moderate
     - The README port table now says that the power-on reset holds EN low until VDD has settled and
       the brown-out reset pulls it low below its threshold, which lies below 1.62 V, and that EN is
       never tied high.
     - README and datasheet port tables; logic_bench
   * - R28
     - The model bench's netlist carries only the cells that it lists.
     - minor
     - The model bench lists all five leaves in its cell key, and simulates the macro's impedance
       at start-up bias through the netlist that signoff gives it.
     - model_agreement
   * - F8
     - At ss_0C with 24 nA into IREF the core kept 5% of a kick after 2.6 ms (a 14.5 kHz mode), and
       from 26 nA it relaxed, with Cs at 12 pF (13.2 pF at the high MIM corner).
     - serious
     - Cs is two halves of four 24.35 um units (9.5 pF). The residual is now below 1e-6% from 16 to
       40 nA at ss_0C on the schematic, and below 0.012% at every corner and crossing with xo_core
       extracted. The negative resistance with the crystal fell by about 15% and stays above 465
       kohm everywhere.
     - rows core_stability_reference and negative_resistance_with_crystal_reference
   * - F9
     - Two of 30 duty samples printed an ngspice error from a res_xhigh_po body in the first Newton
       step of the operating point, which voids the run.
     - minor
     - Every bench runs with the option noopiter, which starts the operating point with gmin
       stepping. The two samples reach the same point without an error.
     - duty, row duty_cycle_mismatch
   * - F10
     - A corner parameter that sets res_xhigh_po's sheet resistance is ignored, because ngspice keeps
       the first definition of a parameter whose expression holds GAUSS.
     - minor
     - The true-value crossings scale each resistor's length in a copy of the schematic netlists.
       Their own capacitance scales with it (7% high at 0 C, 10% low at 70 C in those runs).
     - make crossings
   * - F11
     - The model's pair, fitted as plain EKV over a gate sweep, had n = 1.32 where the admittances at
       the operating point gave gms/gm = 1.21, and the model's core impedance was 19% high at tt.
     - serious
     - The fit sweeps the source as well as the gate and keeps the gate slope m apart from n, so gms
       is n gm at every bias. The drain's pull comes from a drain step. The model is within 1.6% at
       tt.
     - model_agreement
   * - F12
     - The model's decks loaded only the model card, so the Verilog-A pair ran at 27 C with a UT
       fitted at 70 C: 2849 against 2157 kohm at ff_70C.
     - serious
     - The model card carries the corner's temperature. ff_70C is within 1.6%.
     - model bench at ff_70C (printed, the row is judged at tt)
   * - F13
     - The model's operating point could settle with both sources at 1.5e9 V, and with EN low and
       the tail off it had no solution.
     - moderate
     - Vds passes through a soft knee at zero in the drain's pull, and each source has 1 pS of
       junction leakage to VSS.
     - model bench at every corner
   * - F14
     - ngspice keeps a meas result to 7 digits, so the model's frequency over 40 cycles at 0.8 s
       moved in steps of 82 ppm.
     - moderate
     - The run deck writes the last 50 cycles at every step, and the frequency is fitted through
       the crossings in Python against a reference crystal on the same steps.
     - supply_shift
   * - F15
     - The planned model fault, Cf drawn a twentieth of its size, can't make the amplitude loop
       squeg: the loop's slowest pole is the crystal's envelope, tens of milliseconds, and even a
       tail filter 30 times slower left the model's envelope approaching from below.
     - check
     - The circuit fault that the model must see is load_doubled: both load arrays of xo_load with
       twenty units, which takes the negative resistance with the crystal to about 125 kohm and the
       model's start-up to 90% to 2.1 to 2.4 s. Model runs that have not settled in 0.8 s are taken
       again for 4 s.
     - fault load_doubled (startup_time until the trim bank, then see F22)
   * - F16
     - With the flow's hold margin at 0.1 ns, the removal check from xo_ctrl's synchroniser to the
       count's reset pins kept only 0.098 ns of derated slack at the fast corner, because the flow
       repairs hold without the 5% derate.
     - minor
     - The flow runs with a hold margin of 0.3 ns and adds two hold buffers: 0.956 ns slow and
       0.295 ns fast.
     - logic_hold_fast, logic_hold_slow
   * - R29
     - startup_settling reads 4.999 to 5.000% at every corner, because an approach from below reads
       its own entry into the band, so the row shows a pass with no margin and a small overshoot
       would not show.
     - minor
     - The row stays. The model bench also prints the envelope's overshoot above its final level
       (overshoot_pct) and its peak-to-peak over the last 0.2 s (final_spread_pct), and the
       datasheet gives both beside the row: 0.016, 0.043 and 0.012% of
       overshoot and 0.41, 1.01 and 0.30% peak-to-peak at tt, ss_0C and ff_70C.
     - model bench at every corner (printed figures)
   * - R30
     - ``make steady``, the README's first command, ran the bench's ten mismatch samples as well and
       printed ranges.
     - minor
     - ``make steady`` runs the nominal case alone, and ``SAMPLES=10`` asks for the samples. On a
       clean clone with an empty HOME it took 119 s at commit c37af55.
     - the README's first command, timed on a clean clone
   * - R31
     - The README listed READY as a port of the macro, which holds no xo_ctrl.
     - minor
     - The README and the datasheet give one port table for the hard macro (VDD, VSS, XIN, XOUT,
       IREF, EN, CLK) and one for xo_ctrl, the soft logic placed beside it.
     - LVS of xo32k_macro, which compares exactly the hard macro's ports
   * - R32
     - The top of a bank centred on 12 pF a pin adds 2.07 to 2.40 pF across the pins, which a fit of
       the crystal table puts at 294 to 334 kohm with the crystal, under 350.
     - serious
     - The nominal code is 155 of 255 with a fixed part of six 26.4 x 22.2 um plates a pin, so code
       155 gives 12.00 pF a pin extracted at tt and code 255 adds 2.68 pF a pin (1.34 across). The
       top code reads 409.7, 366.3 and 403.0 kohm with the crystal at tt, ss_0C and ff_70C. At code 0
       the pins are 4.3 pF lighter, and there the core relaxes without the crystal (F20).
     - negative_resistance_with_crystal_top; core_stability_lowest (pending)
   * - R33
     - A doubled tail can't give 500 kohm with the crystal at the top code, because the source
       coupling saturates.
     - serious
     - The drive row is judged at the nominal code. DRIVE high gives 987.0, 844.9 and 945.0 kohm
       there with the crystal, and 523.2, 488.3 and 462.9 kohm at the top code, at tt, ss_0C and
       ff_70C.
     - negative_resistance_with_crystal_drive, negative_resistance_with_crystal_top
   * - R34
     - A bank centred on 12 pF spans 74.5 to 83.3 ppm, short of 80 ppm.
     - serious
     - The re-placed bank spans 81.0, 76.2 and 86.5 ppm at tt, ss_0C and ff_70C on the model with the
       extracted bank, still short at ss_0C (F21). The steps are 0.63, 0.60 and 0.92 ppm at most and
       0.16, 0.05 and 0.16 ppm at least.
     - trim_step, trim_step_least; trim_range (pending)
   * - R35
     - The agreement row compared a settled span with held ones.
     - serious
     - The model is preset at 0.3 V and at 0.7 V and compared span for span with the steady bench's
       freq_low_ppm and freq_high_ppm at codes 0 and 255, run by the same bench at tt: 113.5 against
       112.9 ppm (0.51%) and 85.0 against 84.8 ppm (0.30%).
     - trim_agreement_low, trim_agreement_high
   * - R36
     - Doubling the whole reference puts 0.92 uA on the 0.3 V run and leaves a base that the regulator
       can't remove.
     - serious
     - DRIVE switches in a second comparator tail and a second boost diode and output in xo_reg, so
       the boost at zero amplitude goes from 10.24 to 20.33 nA at tt (ratio 1.98 at every corner) and
       nothing else moves. Supply in drive mode is 0.60 uA at ss_0C and ff_70C, and the amplitude
       window holds at codes 0 and 255 and in drive mode at ss_0C and ff_70C.
     - supply_current_drive; amplitude_grows_trim, amplitude_decays_trim, amplitude_grows_drive,
       amplitude_decays_drive; xo_reg row drive_boost_ratio
   * - R37
     - A bit that turns on steps the pins' common mode down, and an open node held at 0 V forward
       biases its switch at the troughs.
     - moderate
     - Each open node has a one-sided clamp on nb whose drain is the bit's own complement, so it
       draws nothing once its switch is on. Each switch gate rises through a 5 nA pb source onto an
       accumulation MOS capacitor, 4 pF on bit 7, so bit 7 takes about 365 us from 0.3 to 0.8 V on
       its gate and the pins' common mode moves 38 to 42 mV in the block's own run. The retrim bench
       at ss_0C steps 127 to 128 and back and toggles DRIVE: one CLK edge in each of 125 cycles,
       0.39 V at the end (make check at commit 9bac6c2).
     - retrim_edges_least, retrim_edges_most, retrim_amplitude
   * - R38
     - 255 unit plates a pin would add over 1000 extracted nodes, and large plates don't ratio with
       units.
     - moderate
     - Bits 7 to 4 are 14.36 um segments (8, 4, 2 and 1 plates) and bits 3 to 0 are 3.47 um units
       that add up to a segment in the kit's model, 30 plates a pin with dummies at the edges, each
       bit one instance with MF and m equal to its plates. Every carry steps forward in 10 mismatch
       samples (28.1 to 29.7 fF at the top carry), and the smallest step is 6.6 fF at ss_0C.
     - xo_load rows bank_step_least and bank_carry_mismatch; fault bank_bits_swapped
   * - F17
     - xo_load drawn with the schematic's 24.35 um units extracted at 12.575 pF a pin, 4.8% above
       the 12 pF that every bench assumed, because Magic adds the metal4-over-metal3 fringe to each
       MIM.
     - moderate
     - Units of 23.78 um in the schematic and the layout: 11.45 pF a pin in the schematic and
       12.00 pF extracted at tt.
     - xo_load rows pin_capacitance_xin and pin_capacitance_xout
   * - F18
     - xo_bias's tail reference read 11.44, 11.06 and 11.87 nA at tt, ss_0C and ff_70C against its
       design value of 10 nA: the series pair meant to halve the IREF diode's current gave 0.527 of
       it, and the reference source's 1 Gohm put 21.0 to 21.5 nA into IREF.
     - moderate
     - A 1:1 copy of the IREF diode feeds a pb diode of two parallel units, and the tail reference
       is one unit against the two, so each pb unit keeps its 10 nA. The row scales the tail current
       to 20 nA entering IREF: 10.31, 10.05 and 10.55 nA.
     - xo_bias row tail_reference; every row of xo32k with the new base
   * - F19
     - The nets between the blocks carried estimated wire loads until the top was drawn, so no
       figure showed what the drawn wiring costs.
     - check
     - The whole macro is extracted as one in signoff/xo32k_macro.toml, and its rows stand beside
       the same rows with the estimate (results tables). The drawn wiring moves the negative resistance
       with the crystal by +0.1, 0.0 and +0.2%, the clock by at most 0.12 ppm and the supply
       current by 0.1%, so the estimate held.
     - xo32k_macro rows at every corner
   * - F20
     - At code 0 the core relaxes without the crystal at about 11 kHz, 0.35 V peak differential:
       residual 906% at ss_0C and 640% at tt (0.28% at ff_70C) in make check at commit 9bac6c2 (893% and 633% before the input inverters were lengthened). At tt code 32 still decays, and with
       the reference 20% high it relaxes too.
     - serious
     - Open. Six changes were run on the extracted leaves at ss_0C, code 0. Cs 50% larger (922%),
       Rs halved (1302%) and Rs doubled (876%) left it relaxing. Cs 25% smaller and Rb halved stopped
       it, but took the top code's negative resistance with the crystal from 366 to 232 and 261 kohm.
       2 pF more on each pin stopped it and 1 pF did not, but the bank has no room to give that up
       (F21). A half-circuit study of the split tail found no sizes that hold both. The core needs
       more selectivity between 11 kHz and 32.768 kHz.
     - core_stability_lowest (pending)
   * - F21
     - The span from code 0 to code 255 is 76.2 ppm at ss_0C, under 80 ppm, on the model with the
       extracted bank.
     - serious
     - Open. The settled amplitude falls from 0.55 V at code 0 to 0.39 V at code 255 at ss_0C, and the
       frequency falls with amplitude, which takes about 8 ppm off the span. Neither end of the bank
       can move: the top code is 366 kohm with the crystal at ss_0C against 350, and code 0 already
       relaxes (F20). A regulator that holds the amplitude closer across the bank, or a core with
       more margin at both ends, is needed.
     - trim_range (pending)
   * - F22
     - With the trim bank drawn, CI on a clean clone took 1680 s, over its 25 minutes. The
       load_doubled fault alone took 571 s, because the model's start-up at 23 pF a pin runs 264 to
       408 s a corner on two cores.
     - moderate
     - load_doubled is now judged on negative_resistance_with_crystal, a transistor row that it takes
       far under 350 kohm in seconds. The model's start-up still sees the fault: 1.85, 2.02 and 2.13 s
       to 90% at tt, ss_0C and ff_70C against 1.5 s (``signoff sim signoff/xo32k.toml model`` on a
       patched copy of commit 1e307d0, outside CI). make check also runs the configurations side by
       side.
     - fault load_doubled (negative_resistance_with_crystal); the CI log's run time
