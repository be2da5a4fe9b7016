# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that went in. The figures are from ngspice on the schematics as they stood at the time: the first three from prototype decks of the core, bias and regulator at the three corners, the others from `signoff sim` and `signoff run` of the named bench.

## Load and source capacitors a tenth of their size

The first prototype of the core gave 3.8 Mohm of core impedance with a reactance of +7.3 Mohm, which no 12 pF load can give. The cap_mim_m3_1 instances carried MF=10 but no m. The kit's subcircuit multiplies by m only, so every array was a single unit. The schematics now use the kit's xschem symbol, which writes both MF and m, and the netlists were checked for m on every array.

## Tail reference boosted instead of reduced at ff_70C

The regulator's comparator first stole current directly from the tail mirror input. At ff_70C its common source sat at 0.58 V while the mirror input was at 0.44 V, so the stealing transistor ran in reverse, fed the mirror from VDD and took the core to 390 nA a side. The comparator now steers its tail into a PMOS mirror that adds up to 10 nA to a 10 nA base, so the branch that carries the boost always has 0.2 V or more across it (see doc/design_review.rst, F2).

## Regulator out of headroom at ss_0C

With standard-Vt followers and comparator, the comparator's common source reached about 0 V at ss_0C, where the pins sit at 0.95 V. The detector followers, the reference followers and the comparator pair are nfet_01v8_lvt, which leaves 0.25 V across the comparator tail at ss_0C.

## Steady bench started far from the state it claimed

The first steady bench preset the charge on Cm at a voltage peak while the pins stayed at their operating point. The pins then jumped by the full amplitude, which kicked the core's slow differential mode and left a differential offset of up to 60 mV that decayed over about ten cycles, and the first calibration read 0.33 V where the oscillation settled at 0.27 V. The crystal now starts at a zero crossing: a current source across Lm steps from the preset motional current to zero, so the pins and Cm start at rest, as they are at that point of a steady oscillation. The calibration reads the amplitude over cycles 10 to 15.

## Clock frequency lost in edge jitter and slow settling

The steady bench first took the frequency from a separate run of 10 to 30 cycles at T/2000, started at an estimated balance point. At ss_0C it read -80 to -90 ppm where the pins at the ends of the two 100-cycle runs said -17 to -38 ppm. Two things were wrong. Each clock edge carried up to 10 ns of numerical jitter, because a regenerative edge in the squarer falls somewhere inside a time step. And the fresh start left the tail filter and the common mode drifting for more than 30 cycles, which moved the period by 100 ppm on its own. The separate run is gone. The frequency is now fitted through the pin crossings of the last 50 cycles of each 100-cycle run, after a check that the clock has an edge for every cycle. A passive reference crystal with ideal 12 pF loads runs in the same deck on the same time steps, and the ratio of its exact frequency to its simulated one removes the trapezoidal error of T/200 (60 to 80 ppm). The figure is the end of the two runs farther from zero, because the regulated amplitude lies between them.

## Operating point that only converged by the transient fallback

The first reference crystal in the steady bench had its pins held only by .ic, which acts on the transient alone. The bench's own operating point, from which the tail filter's start is read, then had two floating nodes, and signoff noted that it converged only through ngspice's transient fallback. The reference pins now have 1 Tohm to ground, which costs 0.04 per second of its 4.45 per second decay rate and nothing of its frequency.

## Clock glitch at a time step of T/200

Once the reference crystal's pins had a DC path, one 100-cycle run at tt and another at ff_70C each showed a pulse of 10 to 140 ns on CLK, and the duty measurement refused the clock. The same tt run at T/1000 was clean. In the glitching step the squarer's sharp node went from rail to rail and back in consecutive steps of 150 ns, and dipped to -0.5 V, which no device can do. ngspice's step control takes a node's error as a charge and ignores it below chgtol, 1e-14 C by default, while the squarer's internal nodes hold a few fF, so their sub-ns edges never shortened the step. Every bench now runs with chgtol at 1e-16 C, which adds about 4% of time points and removed the glitches in both runs. A 53 fF capacitor on the buffer input was tried first. It removed the glitch at tt but not at ff_70C, and it was taken out again.

## Core relaxed at ss_0C with the reference 30% high

The first crossing runs (`make crossings` on the schematics, Cs of two 6 pF halves) left every row met, but the stability bench at ss_0C with 24 nA into IREF kept 5.0% of its 10 mV kick after 2.6 ms, a 14.5 kHz mode with a damping ratio near 0.015. Runs of the same bench at 26, 28, 32 and 40 nA gave 49%, 374%, 743% and 1103%, so a reference 30% high made the core relax instead of waiting for the crystal. More tail current raises gm, and at ss_0C the high MIM corner put Cs at 13.2 pF, near the top of the window where the split tail's source coupling stops damping the cross-coupled pair. Each Cs half is now four 24.35 um units (4.7 pF, 9.5 pF in all), and the same runs read 2e-7% from 16 to 40 nA. The negative resistance with the crystal fell from 685 to 990 kohm to 583 to 654 kohm over the three corners, and 487 kohm at the weakest crossing (ff, 70 C, 1.62 V, passives high). The rows core_stability_reference and negative_resistance_with_crystal_reference now hold both figures with the reference 20% low and high at every corner.

## Operating point error on two mismatch samples

After the fixture gave the macro and the reference meters of their own and the regulator its drain switch, two of the 30 duty samples at tt printed "out of range for ^" from a res_xhigh_po body (once in xo_reg's offset resistor, once in a gate-bias resistor of xo_core). From all nodes at zero, ngspice's first Newton step of the operating point drove the resistor's voltage to about 1e204 V before gmin stepping reached the right point, and signoff voids any run with an ngspice error. Every bench now runs with the option noopiter, which starts the operating point with gmin stepping. The two samples then gave the same operating point to 0.1 uV without an error.

## True resistor values that the kit would not take

The first true-value crossing runs set the kit's sheet resistance of res_xhigh_po through a corner parameter, and read exactly what the plain corner read. ngspice keeps the first definition of a parameter whose expression holds GAUSS, as the kit's does, so the override was silently ignored. The true-value crossings now scale each resistor's length in a copy of the schematic netlists, and doc/crossings.md says that the resistors' own capacitance scales with it.

## Cc top plates open in the first extraction of xo_core

The first layout of xo_core reached each Cc's top plate with a metal4 tab from above the array's upper edge. Past the last unit, the kit's MIM generator draws the top plate only as a 0.52 um strip at the unit's centre, so the tab missed the plate, and LVS found g1 and g2 cut off from C2 and C1 (22 layout nets against 16). Each Cc is now reached only at its side edges, the gate on the outer edge of the top plate and the drain on the bottom plate's contact strip, and the Cf tabs start inside the plate.

## MIM and snake details in the first layout of xo_reg

The first placement of the hold capacitor failed Magic's capm.11 and KLayout's capm.2b_a, because the hold track on metal3 ran 0.8 um from the capacitor's bottom plate where 1.34 and 1.2 um are needed to unrelated metal3. The capacitor now sits 1.65 um higher. Two generator details needed wiring by hand: the snake resistor's end contacts come without mcon and metal1, and two MIM units from one call (nx = 2) leave their plates apart, so the script joins the bottom plates in metal3 and brings both top plates down in metal4.

## Model pair fitted with one slope factor

The first fit of the model's pair used plain EKV, in which the source transconductance is exactly n times gm. Over a gate sweep of the extracted M1 it found n = 1.32, while the admittances at the operating point gave gms/gm = 1.21, because the kit's device steepens its gate slope in moderate inversion. The model's core impedance came out 19% high at tt. The fit now sweeps the source as well as the gate, with the tail half read with M1 off, and keeps the gate slope m apart from n, so gms is n gm at every bias. The pair's rms error in log current fell from 0.24 to 0.018, and the core impedance is within 1.6% at tt.

## Model run at 27 C after a fit at 70 C

The first model run at ff_70C gave 2849 kohm of core impedance against 2157 kohm on the extracted core, 32% high, while the same fitted elements in the Python admittance model gave 2211 kohm. The model's decks load only the model card, not the corner's header, so ngspice ran the Verilog-A pair at its default 27 C with a UT fitted at 70 C. The model card now carries the corner's temperature, and ff_70C agrees within 1.6%.

## False operating points of the model

The drain's pull, written as a plain 1 + lam Vds factor, let the model's operating point settle with both sources at 1.5e9 V, where the negative factor turned the reverse current round. Vds now passes through a soft knee at zero. With EN low at the start of a run the tail is off and nothing held the sources, so the operating point failed with a singular matrix. Each source now has 1 pS of junction leakage to VSS.

## Frequency in steps of 82 ppm

The model's first frequency figures came from meas statements over 40 cycles at the end of a 0.8 s run, and moved by 0, 25 and 82 ppm between runs that should have agreed. ngspice keeps a meas result to 7 digits, which is 100 ns at 0.8 s, or 82 ppm of 40 cycles. The run deck now writes the last 50 cycles at every time step, and the frequency is fitted through the crossings in Python against the reference crystal, as in the steady bench.

## A tail filter that could not make the loop squeg

The planned circuit fault for the model was Cf drawn a twentieth of its size, which should have made the amplitude loop squeg and failed startup_settling. In this design the slowest pole of the loop is the crystal's envelope, tens of milliseconds, while the tail filter sits near 0.4 ms, so a faster filter changes nothing, and in the model even a filter 30 times slower left the envelope approaching its final value from below. The fault the model must see is now load_doubled, both load arrays drawn with twenty units, which takes the negative resistance with the crystal to about 125 kohm and the model's start-up to 90% past 2 s at every corner. Model runs that have not settled after 0.8 s are taken again for 4 s, so a slow start-up is measured and not cut off.

## Hold margin of the flow without the derate

With the flow's hold margin at 0.1 ns, the flow found no hold violation in xo_ctrl, but the removal check from the synchroniser's output to the count's reset pins kept only 0.098 ns of slack at the fast corner once the 5% derate was applied. The flow repairs hold without that derate. It now runs with a hold margin of 0.3 ns, adds two hold buffers, and leaves 0.956 ns at the slow corner and 0.295 ns at the fast one.

## Start-up run that held every node

The first transistor start-up run put its save list before the calibration run's alterparam and reset, and reset clears the list, so ngspice kept all 195 node vectors. By 67 CPU-minutes it held 12.9 GB and was stopped before it ran the shared machine out of memory. The save list now comes after the last reset, and the full 0.8 s run stays under 280 MB. The steady and duty benches keep every node for the same reason, which costs only memory in their short runs.

## Noiseless resistor bodies in .noise

ngspice turns each res_xhigh_po body into a behavioural source, which makes no noise, so a first .noise run of the macro counted only the resistors' heads. The noise bench puts each body's thermal noise back through a separate noisy resistor copied across the body by a current-controlled source. Without it the estimate of the noise at the squarer's input reads about 5% low.

## Fault patch broken by the redrawn schematic

The tails_joined fault patch edits xo_core.sch as text, so the redraw of the leaf schematics as circuits left it no longer applying, and signoff would have voided the fault. Its schematic hunk now relabels s2 as s1 on the redrawn drawing, which gives the same faulted netlist as before, and the CI run caught it again on negative_resistance_with_crystal.

## Load arrays heavier once extracted

xo_load was first drawn with the schematic's 24.35 um MIM units, and its pins extracted at 12.575 pF, 4.8% above the 12 pF that every bench had assumed. Magic adds the metal4-over-metal3 fringe across each MIM to the device, about 570 fF a pin. The units are now 23.78 um in the schematic and the layout, 11.45 pF a pin in the schematic and 12.00 pF extracted at tt.

## Tail reference above its design value

xo_bias's first row run gave 11.44, 11.06 and 11.87 nA of tail reference at tt, ss_0C and ff_70C against a design value of 10 nA. The series pair that was to halve the IREF diode's current gave 0.527 of it in the kit's model, its drain sat higher than the diode's, and the bench's reference source put 21.0 to 21.5 nA into IREF through its 1 Gohm. The half ratio now comes from parallel units: a 1:1 copy of the IREF diode feeds a pb diode of two units, and the tail reference is one unit against the two. Each pb unit still carries 10 nA, so the mirrors that hang off pb elsewhere keep their current. The row scales the tail current to exactly 20 nA entering IREF and reads 10.31, 10.05 and 10.55 nA.

## Integer division in the layout scripts

The first layouts of xo_bias and xo_squarer put the gate bars of their 1 um devices inside the source and drain pads, which gave metal1 spacing errors and, in xo_bias, LVS shorts of VSS to IREF and EN to en_b. Tcl divided integer widths and lengths (1/2 is 0). Both scripts now divide by 2.0.

## Wells and rings of abutted devices

Redrawn with a second pb diode unit, xo_bias's pfet row ended its n-well 0.44 um from the well of the pfet switches, under the 1.27 um spacing, so the two wells (both on VDD) are joined. In xo_squarer, two pfet rows of different lengths back to back on one guard ring placed their ring contacts at different pitches, and abutted devices left 0.05 um gaps in their ring metal. The rows now stand 0.6 um apart with metal1 and n-well filled between them, and a continuous metal1 rail runs over every row.

## Fault patch that no longer reached the simulated netlist

With the units resized, the load_doubled patch no longer applied to xo_load.sch, and once xo_load was simulated extracted a schematic-only patch would not have changed the netlist that the model bench simulates. The patch now draws twenty units in the layout as well as in the schematic, and the fault rebuilds xo_load's layout.

## Clamps that drew current with their bit on

The first clamp on each open bit node had its drain on VDD and its gate on nb. With the bit on, the node sits at VSS and the clamp passed its whole nb current, 20 nA a clamp for W=1 L=8. The clamp's drain now goes to the bit's own complement, which is low exactly when the switch is on, and the clamp is a W=0.42 L=0.5 head in series with W=0.42 L=16, about 5.8 nA with the node at 0 V. Settled, xo_load draws under 0.5 nA.

## Switch gates that rose fast at ss_0C

A pfet gate capacitor tied to VDD left inversion at 1.62 V right in the switch's threshold region, so the gate crossed it in a few microseconds. The capacitors are now pfets in accumulation with their well on VSS, 4 pF on bit 7 and 2 pF on bit 6. With 1 pF the common mode stepped by 77 mV when bit 7 turned on (extracted, tt), and with 4 pF by 38 mV.

## Steps piled up at the carries

Every open bit node keeps about 8 fF to ground from its wiring, its switch and its clamp, whatever the bit's size, so each carry of the extracted bank stepped by up to 94 fF a pin at ff_70C, about 1.8 ppm. Each bit bus now runs the same 48 um over a metal2 plate on the pin and has a short clamp head on the node. The largest step is 0.92 ppm at ff_70C on the model. A longer plate evened the steps further at ff_70C but took the carries into the segments below zero at ss_0C.

## Pins heavier once the bank was drawn

With the bank's metal2 plates the pins extracted at 12.03 pF at code 155. The fixed plates are now 26.4 x 22.20 um, which gives 12.00 pF.

## Layout rule errors in the first bank and drive drawings

The first xo_load bank failed Magic's DRC where a metal5 via met a plate's top contact, where generated devices with one gate contact put their pads 0.155 um (nfet) or 0.18 um (pfet) off the origin, where abutted pfet rings overlapped, and where via pads were wider than their wires. Plates are now drawn with 85% contact coverage and the via lands on the bare strip, the script applies the offsets, drivers stand 4.1 um apart, and wires are as wide as their pads. The first DRIVE devices in xo_reg failed LVS because the gate line of the sink row stopped short of the new units, and DRC where the short devices shared a ring side with the long ones. The gate line now runs on, and the short rows draw no contacts on that side.

## A rerun that lost its measurement window

xo_reg's transfer deck reruns the zero-amplitude hold in the other DRIVE mode. ngspice kept the first run's `let` vectors, so the rerun's measures found no window. The values now pass from one run to the next in shell variables.

## The model's bank loss with EN low

The bank's loss change was first a conductance from each pin to a fixed level. Below the nominal code a stand-in bank gave a negative change, which left the pins with no operating point while EN was low, and ngspice fell back to a transient operating point that started one run with 459 uA of motional current. The loss now acts only between the pins, and the model bench fails any run whose operating point needed the fallback.

## Frequency resolution of the model's runs

wrdata wrote time to 9 digits, 1 ns at 0.4 to 0.8 s, and the reference crystal's frequency moved by 0.7 ppm between runs of 0.4 s and 0.5 s. The model decks set numdgt to 15. A settled run's frequency over 50 cycles also wanders by 0.17 ppm rms, too much for steps near 0.5 ppm, so the trim bench measures over the last 0.1 s once the envelope holds within 0.1%. A fit of the crystal's pulling with a fixed load missed the runs by 0.6 ppm because the settled amplitude falls from 0.57 to 0.43 V across the bank at tt, and the load is now fitted as a quadratic in the bank's change.

## The core relaxes at the lowest code

At code 0 the pins are 4.3 pF lighter than at the nominal code, and without the crystal the core relaxes at about 11 kHz with 0.35 V peak differential: 906% residual at ss_0C and 640% at tt in make check at commit 9bac6c2. It is not fixed. Changes of Cs or Rb that stop it take the top code's negative resistance with the crystal under 350 kohm, and Rs alone does not stop it. core_stability_lowest stands in signoff/pending, and the design review (F20) lists the runs.

## Leakage of the bank's input inverters with EN low

The first CI run of the trim bank read 13.97 nA in the off bench at ff_70C, over the 10 nA of disabled_current (4.1 nA before the bank). With EN low the macro still holds its code, and in each bit that is on, the input inverter's pfet is off with the whole supply across it. At L = 0.15 um each of those pfets leaks 1.95 nA at ff_70C, five of them at code 155. The eight input inverters now have L = 0.5 um, and the off bench reads 4.20 nA at ff_70C (every leaf extracted).

## Fault patch that shorted the pins

The load_doubled fault was redrawn for the new xo_load by stacking a second pair of rows of fixed plates above the first. Its first version ran the metal4 ties of the top plates (VSS) through the metal4 strip on the pin at the top of the first pair, which shorted XIN and XOUT to VSS, so the patched xo_load could not be extracted and the fault was voided. The second pair now has ties of its own, joined to VSS down the outer edge.

## The bank's span short at ss_0C

On the model with the extracted bank, the span from code 0 to code 255 is 76.2 ppm at ss_0C against 80 ppm (81.0 at tt and 86.5 at ff_70C). The settled amplitude falls from 0.55 V at code 0 to 0.39 V at code 255, and the frequency falls with amplitude, which takes about 8 ppm off the span. Neither end of the bank can move, so it is not fixed. trim_range stands in signoff/pending, and the design review (F21) gives the figures.

## Records that named the wrong netlists

Once every leaf was simulated extracted, the scripts that write the datasheet's records still read the drawn blocks from [[cell]] entries, which xo32k.toml no longer has. The crystal table would have said that every block was on its schematic. scripts/runs.py now takes every listed cell as drawn when the library has a layout, and the record names every leaf extracted.

## CI over its time

The first clean-clone CI run with the bank took 1680 s against 25 minutes. The load_doubled fault alone took 571 s, because the model's start-up at 23 pF a pin runs 264 to 408 s a corner on two cores. The fault is now judged on the transistor row negative_resistance_with_crystal, the longest benches start first, and make check runs the configurations side by side. CI took 1093 s at commit b00fbe1. The model's start-up still sees the fault in a run outside CI (design review F22).

