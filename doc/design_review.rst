Design review
=============

The architecture was reviewed before any circuit was drawn, in two readings and a review of the
change that followed them (Design review of the architecture, findings R1 to R15). The table keeps
each failing case with its fix and the run that covers it. Findings F1 to F6 came up while the
first transistor version was built at typical and then run at all three corners. Figures are from
``signoff run signoff/xo32k.toml`` on the schematics, except that F2 to F4 describe prototype
operating points of the first core and regulator decks, before the leaf cells were drawn.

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
     - xo_ctrl will run as RTL through d_cosim. The duty bench runs 30 cycles a sample (20 of them
       at T/100 to set the start), and ``make check`` prints each bench's run time. The steady
       bench is the longest, at 90 to 104 s a corner here, and the whole check took 2.6 minutes on
       8 cores (14 core-minutes).
     - the CI log's bench run times
   * - R7
     - res_xhigh_po loses its temperature coefficient in ngspice, so every such resistor is off by
       about 4% at 0 C and 6% at 70 C.
     - minor
     - Crossing runs with the resistors scaled to their true values. These runs have not been
       made yet and stand on the pending list.
     - not yet covered
   * - R8
     - Half-tail mismatch times Rs appears as a DC offset across the pins and moves the duty cycle.
     - minor
     - Rs is 4 Mohm and each tail half is one 32/8 device of eight fingers. The comparator inputs
       stay DC-coupled because 30 samples stay within 48.5 to 52.1% at tt.
     - duty, row duty_cycle_mismatch (30 samples)
   * - R9
     - The core impedance row passes a core whose margin with the crystal's 1.5 pF and the pins is 3.
     - serious
     - The locked row negative_resistance_with_crystal (at least 350 kohm) is met with margin:
       the start-up tail is 180 nA a side and Cs is 12 pF.
     - negres, row negative_resistance_with_crystal at every corner
   * - R10
     - EN is the only reset of xo_ctrl, so READY can be high from power-up when EN rises with VDD.
     - serious
     - EN must be low whenever VDD is below 1.62 V, as the README's port table says. xo_ctrl and its
       bench are not built yet and stand on the pending list with this case.
     - not yet covered (logic_bench, logic_reset)
   * - R11
     - The row with the crystal fails at ff_70C once the kit resistors' own capacitance is counted.
     - serious
     - Cs is 12 pF, Rb is drawn at the minimum width of 0.35 um, and the schematic carries the kit
       resistors' own capacitance. The figure is 697 to 1006 kohm over the corners. The crossing run
       at slow process and 70 C is still to be made.
     - negres at every corner; the crossing runs (pending)
   * - R12
     - A pin-level Verilog-A model can't meet model_agreement.
     - serious
     - The model will keep both source nodes with Cs and Rs. Not built yet.
     - model_agreement (pending)
   * - R13
     - The averaging resistors' own capacitance takes the common-mode loop's damping to 0.2 or less.
     - serious
     - Each 40 Mohm averaging resistor is bypassed by 1 pF of cap_mim_m3_1. Overshoot after a
       common-mode kick is under 1%.
     - stability, row common_mode_stability at every corner
   * - R14
     - The start-up budget assumed a growth rate below the row's floor.
     - minor
     - The budget takes the row's floor. On transistors the growth from a 1 mV kick is 13.9 to
       19.9% per 100 cycles.
     - powerup; startup_time once the model exists
   * - R15
     - READY can stay high after a supply dip, and a bench whose EN starts at 0 never fires an
       edge-triggered reset.
     - minor
     - EN must be low whenever VDD is below 1.62 V. The logic bench will drive EN from 1 or x to 0
       after time zero. Not built yet.
     - logic_bench (pending)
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
     - Follower 1/4, loads 2/20. The pins sit at 0.93 V (ss_0C), 1.15 V (tt) and 1.37 V
       (ff_70C), which leaves at least 0.23 V for the loads at 0.35 V per pin and 0.33 V for the tail
       halves at ss_0C.
     - negres operating point (vcm_v, vtail_v); steady, row amplitude_decays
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
