# gomquartzpierce datasheet

gomquartzpierce is a 32.768 kHz crystal oscillator hard macro for the real-time clock of a low-power microcontroller on SKY130. It drives an off-chip quartz tuning fork as a balanced Pierce oscillator and delivers a CMOS clock (CLK) and a flag (READY) that tells the system when the clock can be used. At typical it draws 0.45 uA from VDD with a start-up margin of five on the bench crystal (70 kohm ESR, 3 fF, 1.5 pF, cut for a 6 pF load). Both figures are on transistors with the whole macro extracted from its layout, rows supply_current and negative_resistance_with_crystal of xo32k_macro in the results tables below.

An NMOS pair in weak inversion drives the crystal, which floats between the two drains (XIN and XOUT). Each drain drives the opposite gate through a MIM capacitor Cc, and each gate is biased from its own drain through 20 Mohm of res_xhigh_po. The tail is split in two halves joined by Cs (9.5 pF) in parallel with Rs (4 Mohm). At 32.768 kHz that source coupling gives the phase lead that keeps the negative resistance well above 350 kohm with the crystal's own shunt capacitance across the pins, and at low frequency it degenerates the pair so that it can't latch or relax. An amplitude regulator trims the tail once the oscillation has grown, a hysteretic comparator squares the pin signal into CLK, and a counter raises READY 0.5 s after enable.

## Block diagram

```
   IREF (20 nA in)    EN
        |              |
   +----v--------------v----+   nb, pb, en_b to every block
   |         xo_bias        |
   +-----------+------------+
               | tail_ref, 10 nA base
               v
        +-------------+   boost, up to 11 nA   +-------------+
        |   xo_core   |<-----------------------|   xo_reg    |
        | pair, loads,|----------- cm -------->|  detector,  |
        | split tail  |                        |  comparator |
        +--+-------+--+                        +--+-------+--+
           |       |                              |       |
   XIN o---+-------|------------------------------+       |     +-------------+    +---------+
           |       |                                      |     | xo_squarer  |    | xo_ctrl |
   XOUT o----------+--------------------------------------+     | comparator, |--->| 14-bit  |--> READY
           |       |                    (XIN and XOUT also ---> | hd buffer   |    | counter |
        xo_load: 12 pF a pin at TRIM 155 drive xo_squarer)      +------+------+    +---------+
        crystal off chip between XIN and XOUT                          +--> CLK
```

| Block | Contents | View |
|---|---|---|
| xo_core | pair M1 and M2 (10/1), loads M3 and M4 (2/20), gate bias 20 Mohm, Cc 2.1 pF, split tail M5a and M5b (8 units each) with Cs and Rs, common-mode averaging (2 x 40 Mohm with 1.1 pF bypass) and follower, tail mirror M6 with Rf and Cf | drawn, extracted |
| xo_reg | detector followers on XIN and XOUT with a 2 pF hold capacitor, reference followers on cm with an offset resistor, comparator pair and boost mirror, a second comparator tail and boost mirror switched in by DRIVE, EN switches | drawn, extracted |
| xo_bias | IREF diode, a 1:1 mirror into a pb diode of two parallel units, the tail reference (10 nA) from one of them, EN switches | drawn, extracted |
| xo_squarer | hysteretic NMOS comparator, current-starved inverter, sky130_fd_sc_hd__buf_2 | drawn, extracted |
| xo_load | on each pin a fixed part and an 8-bit bank of cap_mim_m3_1 switched by TRIM[7:0], 12 pF at the nominal code 155, with each bit's switch, clamp and slow gate driver | drawn, extracted |
| xo_ctrl | reset synchroniser and 14-bit counter for READY | RTL, placed and routed on sky130hd |

The leaf schematics, as drawn in xschem:

![xo_core](xo_core_schematic.png)

![xo_reg](xo_reg_schematic.png)

![xo_bias](xo_bias_schematic.png)

![xo_squarer](xo_squarer_schematic.png)

![xo_load](xo_load_schematic.png)

## Ports

The hard macro is xo32k, one GDS with its abstract LEF, and holds the five analog leaves and the clock buffer. xo_ctrl, which qualifies the clock, is soft logic: synthesisable SystemVerilog that is placed in the always-on domain beside the macro and closes on sky130hd by itself.

**xo32k (hard macro)**

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| XIN, XOUT | analog | crystal pins. Each carries 12 pF on chip at the nominal TRIM code 155, and the crystal sees about 6 pF plus half the board capacitance. |
| IREF | analog input | 20 nA reference current sourced into the pin (16 to 24 nA, see Reference current) |
| EN | input | enable, 1.8 V CMOS, high to run. EN is also the only reset of xo_ctrl, whose flip-flops power up in any state. The power-on reset must hold EN low until VDD has settled, and the brown-out reset must pull it low below its threshold, which lies below 1.62 V. Never tie EN high. |
| CLK | output | 32.768 kHz clock from a sky130_fd_sc_hd__buf_2, held low while EN is low |
| TRIM[7:0] | input | load trim code, 1.8 V CMOS from a register in the always-on domain, 155 for the nominal 12 pF a pin. It may change while the macro runs (see Load trim and drive). |
| DRIVE | input | drive mode, 1.8 V CMOS from the same register, high to double the regulator's boost for crystals of high ESR or C0. Low for normal use. |

**xo_ctrl (soft logic beside the macro)**

| Port | Direction | Function |
|---|---|---|
| CLK | input | the macro's CLK |
| EN | input | the macro's EN, also the only reset of xo_ctrl |
| READY | output | high once CLK is valid. It rises on the 16386th rising edge of CLK after EN rises and falls with EN at once. |

## Operation

When EN rises, xo_bias turns on the mirrors and the tail gate charges through Rf and Cf in about 0.4 ms. The hold capacitor of the regulator starts discharged, so the tail starts at its full start-up bias of about 180 nA a side at tt (about 22.5 nA of reference, the 10 nA base of xo_bias plus the regulator's boost, mirrored eight times into each half). The oscillation then grows from whatever disturbance the crystal sees. The benches assume a 1 mV differential kick, because simulated devices are silent, and at the start-up bias the envelope grows by about 38 per second at tt. As the amplitude grows, the detector's hold node rises and the comparator takes the boost away, until the tail holds the amplitude near 0.48 V peak differential. The bias figures here come from the model bench's block simulations of the extracted core and regulator at tt, and the amplitude from the model itself (`make startup-model CORNER=tt` at commit 1afb0bc, see Start-up and the model).

xo_ctrl holds READY low while EN is low. On the release of EN a two-stage synchroniser lets a 14-bit counter run on CLK, and READY rises on the 16386th rising edge after EN rises (2 edges of synchroniser and 16384 counted, 0.5 s). The model puts 90% of the final amplitude at 0.31 to 0.39 s over the corners (row startup_time), so READY comes 0.11 to 0.19 s after that.

CLK must be used only while READY is high. EN cuts CLK at once, and it can leave one short pulse when it falls soon after an edge. The first pulses after enable can also be short while the amplitude is still below the squarer's hysteresis. READY falls in the same instant as EN and rises only on a clock edge, so READY qualifies CLK. A supply dip that stops the crystal while EN stays high would leave READY high, which is why the brown-out reset must pull EN low.

With EN low, every branch of xo_bias is off, the tail gate is pulled to VSS, the regulator's followers lose their drain supply and its hold capacitor is discharged, and CLK is held low. The macro then draws leakage only (see Standby).

## From the SiGe FBAR oscillator

The balanced form comes from the SiGe BiCMOS oscillators around an above-IC FBAR in "Design of 5 GHz WLAN circuits with integrated BAW-FBAR resonators" (chapter 4, section 4.1.2, and chapter 5, section 5.2.2). There, two Pierce stages share a tail and only the differential mode is sustained, because in common mode both resonator terminals move together and the resonator reduces to its shunt capacitance. Both resonators share the Butterworth-Van Dyke equivalent circuit, so the same argument holds here. Three things changed.

**Bipolar stages became nfet_01v8 devices in weak inversion.** A bipolar pair gets its transconductance from its collector current with no slope factor, and its bases are biased through resistors that carry base current. The MOS pair runs at about 180 nA a side with a W/L of 10/1, where gm is about 4.7 uS at tt (gm/I of 26 per volt, from the model bench's fit to the extracted pair, `make startup-model CORNER=tt` at commit 1afb0bc). The gates draw no DC current, so each can be biased from its own drain through 20 Mohm of res_xhigh_po. The split tail uses the source transconductance, which is n times gm (n is 1.2 in the model's fit), and the sources carry Cs and Rs in place of the shared tail of the SiGe design, which would make the capacitively coupled pair a multivibrator. The weak-inversion pair also sets the amplitude detector's law: the hold node of a weak-inversion follower rises by n UT ln I0(A/(n UT)) for a swing A on each pin.

**The GHz tank became a crystal floating between two anti-phase nodes, each loaded by 12 pF of cap_mim_m3_1.** The FBAR was built above the IC and resonated near 5 GHz. Here the crystal sits off chip between XIN and XOUT, and each pin carries 12 pF of MIM to VSS at the nominal trim code (12.00 pF extracted at tt in xo_load's own run). The crystal sees the two loads in series, 6 pF, which is the load it is cut for, and with the pads and the other blocks' inputs about 6.6 pF. The loads sit in the differential path, so they set the pulling (about 27 ppm per pF of load at the crystal) and the start-up margin (see Crystal). The split tail's source coupling looks like a negative capacitance in series with the core's negative resistance, which lowers the capacitance that the motional arm sees at start-up bias from about 8 pF to 5.1 pF at tt (C0 and the pads included, from the extracted core in the negres bench's AC run) and makes the frequency follow the amplitude (see Frequency against supply).

**The tail capacitor, which filtered current-source noise, now also low-passes the amplitude loop.** Cf (14.4 pF of MIM) sits on the tail mirror's gate line behind Rf (20 Mohm of res_xhigh_po). It still filters the noise of the mirror and of the regulator's boost, and it is now a pole of the amplitude loop as well, at 0.39 ms at tt (0.49 ms at ss_0C, 0.31 ms at ff_70C, from the model bench's fit to the extracted core, `make startup-model` at commit 1afb0bc). The slowest part of that loop is the crystal's own envelope, whose time constant is tens of milliseconds, so the loop settles without overshoot. In the model the envelope still approached its final value from below with the tail filter 30 times slower.

## Results

Every row of the specification, the locked rows and the project's own rows, with the source of each figure. The table is written by scripts/results.py from the last `make check`, and the same table without the source column is in the README.

<!-- results begin: written by scripts/results.py from the last signoff run, not by hand -->

From `make check` (`signoff run` on every configuration in signoff/) at commit 9bac6c2, written on 2026-12-23. Extraction is capacitance only. In xo32k every leaf is its extracted layout and the nets between the blocks carry estimated wire loads, while xo32k_macro is the drawn macro extracted as one, wiring and all. An empty cell is a row that is not run at that corner, and a pending row is on signoff/pending.

**xo32k** (verdict OPEN, every leaf extracted, estimated wire loads between the blocks)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| clock_typical | -100 to 100 ppm | -23.33 |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| clock | -100 to 100 ppm | -23.33 | -37.58 | 39.44 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| supply_current | at most 0.8 uA | 0.4535 |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| negative_resistance | at least 350 kohm | 1464 | 1063 | 2025 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| negative_resistance_with_crystal | at least 350 kohm | 662.4 | 568.1 | 679.7 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_grows | at least 0 % | 0.8365 | 0.6964 | 0.8482 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_decays | at least 0 % | 0.4862 | 0.5074 | 0.4929 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| drive_power | at most 0.1 uW | 0.05012 | 0.06083 | 0.04079 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| duty_cycle | 40 to 60 % | 50.64 | 50.88 | 50.39 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| duty_cycle_mismatch | 40 to 60 % | 48.18 to 53.57 (30 samples) |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| startup_time | at most 1.5 s | 0.3313 | 0.3903 | 0.3143 | pass | model, fitted to block simulations of the extracted leaves |
| startup_settling | at most 5 % | 5 | 5 | 5 | pass | model, fitted to block simulations of the extracted leaves |
| model_agreement | at most 10 % | 1.244 |  |  | pass | model, fitted to block simulations of the extracted leaves |
| core_stability | at most 10 % | 5.231e-05 | 3.181e-05 | 0.007717 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| common_mode_stability | at most 25 % | 0.988 | 0.9351 | 1.111 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| power_up_start | at least 1 % | 12.38 | 11.36 | 12.62 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| supply_current_stretch | at most 0.5 uA | 0.4535 |  |  | stretch, gates nothing | transistors, every leaf extracted, estimated wire loads between the blocks |
| supply_shift | at most 2 ppm | 0.4037 | 0.1914 | 0.2355 | stretch, gates nothing | model, fitted to block simulations of the extracted leaves |
| logic_bench | at most 0 | 0 |  |  | pass | RTL, and a yosys netlist of the kit's cells, in Icarus |
| logic_reset | at most 0 | 0 |  |  | pass | RTL, and a yosys netlist of the kit's cells, in Icarus |
| logic_routed | at most 0 | 0 |  |  | pass | routed layout, OpenSTA |
| logic_setup_slow | at least 0 ns | 2.441e+04 |  |  | pass | routed layout, OpenSTA |
| logic_hold_slow | at least 0 ns | 0.9559 |  |  | pass | routed layout, OpenSTA |
| logic_setup_fast | at least 0 ns | 2.441e+04 |  |  | pass | routed layout, OpenSTA |
| logic_hold_fast | at least 0 ns | 0.2949 |  |  | pass | routed layout, OpenSTA |
| disabled_current | at most 10 nA | 0.1657 | 0.1096 | 4.199 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| disabled_clock | -0.1 to 0.18 V | 4.658e-09 | 3.254e-09 | 3.589e-08 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_grows_mismatch | at least 0 % | 0.6675 to 1.022 (10 samples) |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_decays_mismatch | at least 0 % | 0.437 to 0.5367 (10 samples) |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| core_stability_reference | at most 10 % | 5.838e-05 (iref_na=16), 4.593e-05 (iref_na=24) | 3.611e-05 (iref_na=16), 2.905e-05 (iref_na=24) | 0.008554 (iref_na=16), 0.007095 (iref_na=24) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| negative_resistance_with_crystal_reference | at least 350 kohm | 529.3 (iref_na=16), 790.9 (iref_na=24) | 455.7 (iref_na=16), 678.3 (iref_na=24) | 547.4 (iref_na=16), 799 (iref_na=24) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| trim_step | at most 1 ppm | 0.6283 | 0.603 | 0.9222 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| trim_step_least | at least 0 ppm | 0.162 | 0.05158 | 0.163 | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| trim_range | at least 80 ppm | 81.02 | 76.23 | 86.46 | pending | transistors, every leaf extracted, estimated wire loads between the blocks |
| trim_agreement_low | at most 5 % | 0.5061 |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| trim_agreement_high | at most 5 % | 0.2971 |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| negative_resistance_with_crystal_top | at least 350 kohm | 409.7 (drive=0 trim=255), 523.2 (drive=1 trim=255) | 366.3 (drive=0 trim=255), 488.3 (drive=1 trim=255) | 403 (drive=0 trim=255), 463.6 (drive=1 trim=255) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| negative_resistance_with_crystal_drive | at least 700 kohm | 987 (drive=1) | 844.9 (drive=1) | 947.1 (drive=1) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| core_stability_lowest | at most 10 % | 639.9 (trim=0) | 905.5 (trim=0) | 0.2776 (trim=0) | pending | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_grows_trim | at least 0 % | 1.776 (trim=0), 0.5149 (trim=255) | 1.667 (trim=0), 0.3832 (trim=255) | 1.666 (trim=0), 0.5593 (trim=255) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_decays_trim | at least 0 % | 0.343 (trim=0), 0.5336 (trim=255) | 0.3669 (trim=0), 0.5538 (trim=255) | 0.3692 (trim=0), 0.5321 (trim=255) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_grows_drive | at least 0 % | 1.203 (drive=1) | 1.178 (drive=1) | 1.072 (drive=1) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| amplitude_decays_drive | at least 0 % | 0.445 (drive=1) | 0.4817 (drive=1) | 0.4362 (drive=1) | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| drive_power_top | at most 0.1 uW | 0.06708 (trim=255) | 0.08207 (trim=255) | 0.0541 (trim=255) | stretch, gates nothing | transistors, every leaf extracted, estimated wire loads between the blocks |
| supply_current_drive | at most 0.8 uA | 0.6024 (drive=1) |  |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| retrim_edges_least | at least 1 |  | 1 |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| retrim_edges_most | at most 1 |  | 1 |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |
| retrim_amplitude | 0.3 to 0.7 V |  | 0.3918 |  | pass | transistors, every leaf extracted, estimated wire loads between the blocks |

**xo32k_macro** (verdict PASS, the whole macro extracted as one layout)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| negative_resistance_with_crystal | at least 350 kohm | 663.1 | 568.6 | 680.6 | pass | transistors, the whole macro extracted as one layout |
| amplitude_grows | at least 0 % | 0.8317 | 0.6974 | 0.8457 | pass | transistors, the whole macro extracted as one layout |
| amplitude_decays | at least 0 % | 0.4841 | 0.5077 | 0.4908 | pass | transistors, the whole macro extracted as one layout |
| clock | -100 to 100 ppm | -23.33 | -37.52 | 39.55 | pass | transistors, the whole macro extracted as one layout |
| supply_current | at most 0.8 uA | 0.4547 |  |  | pass | transistors, the whole macro extracted as one layout |

**xo_bias** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| tail_reference | 9 to 11 nA | 10.31 | 10.05 | 10.55 | pass | transistors, extracted layout |

**xo_core** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| core_impedance | at least 350 kohm | 1636 | 1197 | 2330 | pass | transistors, extracted layout |

**xo_load** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| pin_capacitance_xin | 11.64 to 12.36 pF | 12 |  |  | pass | transistors, extracted layout |
| pin_capacitance_xout | 11.64 to 12.36 pF | 12 |  |  | pass | transistors, extracted layout |
| pin_balance | -0.5 to 0.5 % | 0.003778 | 0.003403 | 0.004186 | pass | transistors, extracted layout |
| bank_step_least | at least 0 fF | 20.05 | 6.619 | 16.43 | pass | transistors, extracted layout |
| bank_carry_mismatch | at least 0 fF | 28.62 to 29.76 (10 samples) |  |  | pass | transistors, extracted layout |

**xo_reg** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| half_boost_amplitude | 0.3 to 0.7 V | 0.402 (drive=0), 0.4021 (drive=1) | 0.4478 (drive=0), 0.4476 (drive=1) | 0.3666 (drive=0), 0.3675 (drive=1) | pass | transistors, extracted layout |
| drive_boost_ratio | 1.8 to 2.2 | 1.985 | 1.986 | 1.981 | pass | transistors, extracted layout |

**xo_squarer** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status | Source |
|---|---|---|---|---|---|---|
| squarer_duty | 45 to 55 % | 50.75 | 50.76 | 50.59 | pass | transistors, extracted layout |
| squarer_edges | 4 to 4 | 4 | 4 | 4 | pass | transistors, extracted layout |

**Drawn wiring against the estimate**: each row of xo32k_macro (the whole macro extracted as one) beside the same row of xo32k (every leaf extracted, estimated wire loads between the blocks).

| Row | tt macro | tt estimate | ss_0C macro | ss_0C estimate | ff_70C macro | ff_70C estimate |
|---|---|---|---|---|---|---|
| negative_resistance_with_crystal | 663.1 | 662.4 | 568.6 | 568.1 | 680.6 | 679.7 |
| amplitude_grows | 0.8317 | 0.8365 | 0.6974 | 0.6964 | 0.8457 | 0.8482 |
| amplitude_decays | 0.4841 | 0.4862 | 0.5077 | 0.5074 | 0.4908 | 0.4929 |
| clock | -23.33 | -23.33 | -37.52 | -37.58 | 39.55 | 39.44 |
| supply_current | 0.4547 | 0.4535 |  |  |  |  |

<!-- results end -->

## Start-up and the model

Start-up to the settled amplitude takes tens of thousands of carrier cycles, far too long for transistors in CI, so it is judged on a Verilog-A model of the macro (model/xo32k_model.va, compiled by OpenVAF). The model bench (`make startup-model CORNER=...`, bench `model` in signoff/xo32k.toml) fits the model at its corner to block simulations of the same netlists that the transistor benches use, with every leaf extracted, and then runs it on the bench crystal. Nothing is carried between corners or from one run to the next.

The model keeps the nodes that set the negative resistance. A core reduced to its pins can't exceed 1/(2 omega C), and a shared tail would be a multivibrator, so the model has both gates, both sources and the common-mode node:

- each half of the pair is an EKV device, I = Is [F((Vg - Vt0 - n Vs)/m) - F((Vg - Vt0 - n Vd)/m)] (1 + lam Vds) with F(v) = ln^2(1 + e^(v/2UT)), so the source transconductance is exactly n gm while the gate slope m follows the kit's device into moderate inversion;
- each gate-bias resistor is a three-section RC line with its own capacitance, and Cc, the gate's capacitance to VSS, to its source and to its drain are kept apart;
- the two tail halves are current sources on the two sources, which are joined by Cs and Rs, and each source has its own capacitance and conductance;
- each pin carries its capacitance and loss (the load array, the squarer's and regulator's inputs, the wiring), and the pins see each other through a small capacitance and conductance;
- the averaging resistors are RC lines with their bypass, and the loads follow the common mode through an exponential pull, as the follower and the PMOS loads do;
- the regulator's hold node follows the exponential average of the pins, dh/dt = k [(e^((v1 - h)/(nf UT)) + e^((v2 - h)/(nf UT)))/2 - 1], the boost is a weak-inversion comparator, I = Ibase + Iboost / (1 + e^((h - h0)/(nc UT))), and the tail halves follow the mirrored reference through a first-order filter.

The fit uses the core's large-signal transfer, its capacitances and losses, and the regulator's transfer and filter, and never the impedance that it is compared with. At the corner's own supply and at 1.62 and 1.98 V, each at the corner's process and temperature, the bench simulates:

| Block simulation | What the fit takes from it |
|---|---|
| the macro's operating point at start-up bias, checked against a 200 us transient | the bias of every held node |
| M1 with its drain, gate and source held, the gate swept over 0.6 V and both sources over 0.5 V, the tail half read with M1 off | Is, Vt0, n and m (rms error 1.5 to 3% in log current) |
| 10 mV steps on the drain, a source and the common-mode node | lam, Rb, Rs, the averaging resistors and the loads' pull |
| the admittance matrix at 32.768 kHz with XIN, XOUT, both gates, both sources and cm held | every capacitance and loss, by least squares on its symmetric part |
| a 1 nA step into tail_ref with the core held | the tail filter's time constant and the mirror ratio |
| xo_bias and xo_reg with a staircase of differential sine on the pins (0 to 0.8 V peak), then the pins stopped | the boost against amplitude, and the hold's discharge rate |

The admittance matrix is symmetrised because the squarer's latch leaves one side of its input pair on at rest. That gives the pins a small difference and a non-reciprocal coupling which a symmetric core can't hold, and which cancels in the differential impedance.

The bench then compares the model with the extracted core on the impedance between XIN and XOUT at start-up bias, alone (row model_agreement) and with the crystal's 1.5 pF and the pads across the pins (printed as negres_with_crystal_error_pct). It runs the model from enable, with the bench crystal, 1 pF of pad on each pin and a 1 mV kick on the motional arm, at a step of T/100 for 0.8 s (or 4 s if the envelope has not settled by then). The envelope is the motional current's amplitude, sqrt(i^2 + (omega q)^2), sampled once a cycle. The frequency is fitted through the crossings of the last 50 cycles against a reference crystal on the same time steps. For the supply shift the model is fitted and run again at each end of the supply range, started from the settled motional current of the first run and run for 0.4 s.

| Figure | tt | ss_0C | ff_70C |
|---|---|---|---|
| core impedance at start-up bias, extracted / model (kohm) | 1464 / 1483 | 1064 / 1077 | 2032 / 2052 |
| model's error on it, row model_agreement (%) | 1.3 | 1.2 | 1.0 |
| with the crystal's C0 and the pads, extracted / model (kohm) | 663 / 659 | 569 / 569 | 684 / 667 |
| model's error on it (%) | 0.5 | 0.1 | 2.5 |
| time to 90% of the final amplitude, row startup_time (s) | 0.331 | 0.390 | 0.313 |
| READY's margin, 0.5 s less that time (s) | 0.169 | 0.110 | 0.187 |
| largest deviation once within 5%, row startup_settling (%) | 4.999 | 5.000 | 4.999 |
| highest point of the envelope above its final level (%) | 0.016 | 0.043 | 0.012 |
| peak-to-peak of the envelope over the last 0.2 s (%) | 0.41 | 1.01 | 0.30 |
| settled amplitude, peak differential (V) | 0.462 | 0.449 | 0.466 |
| frequency error at 1.62 V / 1.98 V (ppm) | -15.1 / -15.1 | -33.8 / -32.9 | +6.1 / +5.3 |
| supply shift, stretch row supply_shift (ppm) | 0.03 | 0.96 | 0.89 |
| tail half at start-up bias, 1.62 / 1.98 V (nA) | 169 / 183 | 166 / 181 | 171 / 185 |
| tail filter's time constant (ms) | 0.39 | 0.49 | 0.31 |

Source: the model bench in `make check` at commit 54250b4, fitted to block simulations with every leaf extracted. The final level is the envelope's mean over the last 0.05 s of the run.

The envelope approaches its final value from below at every corner, so the settling figure is the deviation at the first cycle inside the 5% band, just under 5%, and nothing after it is larger. The overshoot and the late peak-to-peak show the approach itself: the envelope never rises more than 0.05% above its final level, and over the last 0.2 s it still creeps up by 0.3 to 1.0%, most at ss_0C, where the amplitude loop is slowest. An envelope that squegged would leave the band again and read far above 5%. The supply shift is small against its 2 ppm bar, but it is resolved only to about half a ppm: a run at commit cca3ae1 that took both ends of the supply range from the 1 mV kick gave 0.10, 0.88 and 0.52 ppm.

The model carries the frequency's dependence on amplitude. Preset to 0.34, 0.46 and 0.59 V at tt it gave +8, -8 and -25 ppm, against +10 ppm at 0.3 V and -23 ppm at 0.7 V in the steady bench on transistors (model runs of 20 ms from a preset motional current, at commit b725278, outside CI). Over the supply range the model moves by under 1 ppm at every corner, because the amplitude's rise with VDD cancels most of the direct pushing. The crossing runs on transistors (doc/crossings.md, tt at 1.62 and 1.98 V) moved by 4.7 ppm at 0.3 V and 0.7 ppm at 0.7 V between the two supplies. They hold the amplitude near its preset for 100 cycles, while the model lets it settle, so the transistor figures bound the shift at a fixed amplitude rather than measure it at the regulated one.

The start-up envelopes below are the model's at each corner from the 1 mV kick (`make startup-model` at commit 1afb0bc), and the transistor run at tt from a 50 mV kick (`make startup-transistor` at commit 23d867c) beside the model's run from the same kick.

![Start-up envelope, model at each corner and transistors at tt](startup_envelope.png)

### Start-up on transistors

The whole macro was run once on transistors from enable to its settled amplitude at tt, which takes about 90 minutes of one core and is too long for CI. It starts from the operating point with EN high, and the crystal's motional current is preset for 50 mV peak differential, because ngspice devices make no noise in a transient to start from. The run lasts 0.8 s at a fixed step of T/200.

| Figure | tt |
|---|---|
| envelope growth rate from 1 to 20 ms (fitted exponential) | 32.1 per s |
| amplitude at enable, from the same fit | 52 mV |
| time to 90% of the settled amplitude | 227 ms |
| the same from a 1 mV kick, extrapolated at the fitted rate | 350 ms |
| settled amplitude (mean of the last 50 ms) | 0.482 V |
| change over the last 0.1 s | 0.02% |
| tail gate, at enable and settled | 0.465 V, 0.450 V |
| frequency error over the last 50 ms | -16.0 ppm |

The envelope settles inside the 0.3 to 0.7 V window with no squegging (its spread over the last 0.1 s is 0.04%), and reaches 90% well inside the specification's 1.5 s, which the model bench judges. The growth rate is below the 38.6 per second that (R - Rm)/(2 Lm) gives for the negative resistance with C0 of 678 kohm. We expect the pair to be slightly compressed already at 50 mV, in which case the rate from 1 mV is higher and the extrapolation errs on the long side. The frequency is taken from the pins' zero crossings and corrected for the trapezoidal rule's known phase lag at the run's own steps, and it lies between the steady bench's two runs at tt. The model, run from the same 50 mV kick at tt (`make startup-model CORNER=tt KICK_MV=50` at commit 6e4350f), grows at 31.3 per s against 31.9 per s on transistors over 2 to 20 ms (2% slower), reaches 90% at 226 ms against 227 ms, and settles at 0.480 V against 0.482 V (0.5% low). Both rates are below the small-signal 38.6 per s, so the pair is already compressed at 50 mV in the model as on transistors. The figures were printed by `make startup-plot`, which draws the plot above.

Source: `make startup-transistor` at commit 23d867c, which runs `signoff sim build/startup_transistor/startup.toml startup_transistor --corner tt --samples 0 -j 1 --out build/startup_transistor/run` (record: Start-up on transistors). Extracted xo_core and xo_reg.

## READY and xo_ctrl

xo_ctrl (rtl/xo_ctrl.sv) is clocked by CLK and reset only by EN. EN low clears a two-stage reset synchroniser at once, and the synchroniser's output clears the 14-bit count and READY, so every flip-flop is cleared in the same instant. When EN rises, the synchroniser releases the count on CLK. READY is the carry out of the count and rises on the 16386th rising edge of CLK after EN rises, after which the count stops. It has 17 flip-flops.

The figures are from `make check` (`signoff run signoff/xo32k.toml`) at commit cca3ae1. The logic and flow benches have no corners, so their rows are judged once, at tt.

| Figure | Value | Bench |
|---|---|---|
| failed checks of the logic bench | 0 | `make logic`: RTL in Icarus around a behavioural oscillator |
| unknown outputs after reset | 0 | `make logic`: a yosys netlist of sky130_fd_sc_hd cells with the kit's cell models in Icarus |
| route violations | 0 | `make flow`: stock OpenROAD flow for sky130hd, 80 x 80 um die, 976 um2 of cells |
| setup slack, slow and fast corner | 24411 ns, 24413 ns | the routed layout timed one corner at a time (ss_n40C_1v60, ff_n40C_1v95) with a 5% derate |
| hold slack, slow and fast corner | 0.956 ns, 0.295 ns | the same |

The logic bench drives EN from x to 0 after time zero, with every flip-flop first forced to a wrong state and READY high, because an edge-triggered reset never fires on a signal that starts at 0. It checks that every flip-flop is 0 before each rise of EN, that READY is still low on the 16385th edge and high on the 16386th, that READY falls in the same time step as an EN pulse in mid-run and then waits a full count again, and that the short CLK pulses left when EN falls just after an edge neither raise READY nor leave anything unknown. The planted 13-bit count, which raises READY on the 8194th edge, gives 8 failed checks.

The removal check from the synchroniser's output to the count's reset pins is the tightest hold path. With the flow's hold margin at 0.1 ns it kept only 0.098 ns of derated slack at the fast corner, because the flow repairs hold without the 5% derate, so the flow now runs with a hold margin of 0.3 ns.

![xo_ctrl as routed](xo_ctrl_layout.png)

## Crystal

The sections below come from ngspice on transistors, outside CI. Their runs predate the drawing of xo_load, xo_bias and xo_squarer, so unless a section says otherwise, xo_core and xo_reg are their extracted layouts (capacitance only) and the other blocks their schematics with estimated wire loads. Each section names the run behind its figures and the generated record that holds the full set.

The core is designed for a tuning fork of 70 kohm ESR, 3 fF motional capacitance and 1.5 pF shunt capacitance C0, cut for a 6 pF load. The shunt capacitance is what limits the crystals that it can start, because C0 sits across the pins in parallel with the core and cuts the negative resistance that the crystal's ESR meets. We keep a start-up margin of five, so the largest ESR is a fifth of the negative resistance with C0 and the pads across the pins, at start-up bias. At the nominal TRIM code and with DRIVE low:

| C0 (pF) | ESR max at tt (kohm) | ESR max at ss_0C (kohm) | ESR max at ff_70C (kohm) | ESR max at every corner (kohm) |
|---|---|---|---|---|
| 1.0 | 161 | 133 | 176 | 133 |
| 1.5 | 132 | 114 | 136 | 114 |
| 2.0 | 110 | 98 | 107 | 98 |

The bench crystal (70 kohm, 1.5 pF) therefore starts with a margin of 8.1 at the weakest corner, ss_0C. The curve below runs C0 from 0.5 to 3.0 pF in both modes. With DRIVE low the negative resistance with C0 stays above the specification's 350 kohm up to 3.0 pF at every corner (354 kohm at ff_70C, which falls fastest). With the reference 20% low the ss_0C figure falls to 306 kohm at 3.0 pF. The drive mode's table is under Load trim and drive.

![Negative resistance with C0 against C0 at tt, ss_0C and ff_70C, DRIVE low and high](negres_c0.png)

Source: `make crystal-table` at commit 557077f (its scripts then uncommitted), which runs `signoff sim signoff/xo32k.toml negres --corner tt,ss_0C,ff_70C --samples 0 -j 3 --out build/crystal_table/run --at c0_pf=0.5,...,3.0 --at drive=0,1` (record: Crystal shunt capacitance and ESR). Every leaf extracted, with estimated wire loads between the blocks.

## Load trim and drive

Each crystal pin carries a fixed part of six 26.4 x 22.2 um MIM plates and an 8-bit binary bank, and TRIM[7:0] switches the same bits on both pins. A higher code adds load, so the frequency falls as the code rises. Code 155 gives 12.00 pF a pin extracted at tt, the load that every other figure in this datasheet is taken at. Code 0 is 7.67 pF and code 255 is 14.69 pF at tt (8.55 and 16.45 pF at ss_0C, 6.85 and 13.02 pF at ff_70C, where the MIM corner moves every plate by about 11%).

| Bit | Plates a pin | Plate | Switch (W/L, um) |
|---|---|---|---|
| TRIM[7] | 8 | 14.36 um segment | 8/0.15 |
| TRIM[6] | 4 | segment | 4/0.15 |
| TRIM[5] | 2 | segment | 2/0.15 |
| TRIM[4] | 1 | segment | 1/0.15 |
| TRIM[3] | 8 | 3.47 um unit | 0.5/0.15 |
| TRIM[2] | 4 | unit | 0.42/0.15 |
| TRIM[1] | 2 | unit | 0.42/0.15 |
| TRIM[0] | 1 | unit | 0.42/0.15 |

Sixteen units add up to one segment in the kit's model, area and perimeter together, and the plates sit in common centroid with dummies round each array, so the carries hold over the MIM corners and mismatch. In xo_load's own run the smallest step between adjacent codes is 20.1, 6.6 and 16.4 fF a pin at tt, ss_0C and ff_70C, and over ten mismatch samples at tt the top carry (127 to 128) steps by 28.1 to 29.7 fF. Each plate has its bottom plate on the pin and its top plate on its bit's nfet switch to VSS. An open switch leaves that node floating, and a one-sided clamp on nb holds it up at the troughs of the swing, so no junction is forward biased. Each switch's gate rises through a 5 nA source from pb onto a MOS capacitor (4 pF for TRIM[7]), so a bit that turns on takes a few hundred microseconds and the core's common-mode loop follows it. Turn-off is fast. Once settled, the bank draws leakage only.

### Frequency against code

The trim bench fits the Verilog-A model at each corner, takes the bank's capacitance at every code from an AC run of extracted xo_load at the same corner, and runs the model to its settled amplitude at codes 0, 40, 96, 155 and 255. Every other code follows from the crystal's pulling, with the load it meets fitted to those five runs (within 0.03 ppm). On the bench crystal:

| | tt | ss_0C | ff_70C |
|---|---|---|---|
| frequency error at code 0 (ppm) | +42.2 | +21.6 | +67.5 |
| at code 64 (ppm) | +13.5 | -5.6 | +36.9 |
| at code 155 (ppm) | -15.9 | -33.3 | +5.5 |
| at code 255 (ppm) | -38.8 | -54.7 | -19.0 |
| span from code 0 to 255 (ppm), row trim_range, at least 80 | 81.0 | 76.2 (pending) | 86.5 |
| largest step (ppm), row trim_step, at most 1 | 0.63 | 0.60 | 0.92 |
| smallest step (ppm), row trim_step_least, at least 0 | 0.16 | 0.05 | 0.16 |
| settled amplitude at codes 0 and 255 (V) | 0.55, 0.41 | 0.55, 0.39 | 0.55, 0.42 |

![Frequency against TRIM at tt, ss_0C and ff_70C](trim_frequency.png)

![Step against TRIM at tt, ss_0C and ff_70C](trim_step.png)

The steps are largest near the bottom of the bank, where the crystal pulls most, and at the carry into the segments (code 15 to 16 and its multiples), where the units and the segments differ most over the MIM corners. The span misses its 80 ppm at ss_0C. The settled amplitude falls from 0.55 V at code 0 to 0.39 V at code 255 there, and the frequency falls with amplitude, which takes about 8 ppm off the span (design review F21). The model's span agrees with the transistors' at tt, span for span with both held at the same amplitude: 113.5 against 112.9 ppm at 0.3 V (0.5%) and 85.0 against 84.8 ppm at 0.7 V (0.3%), in `make check` at commit 9bac6c2.

Source: `make trim-record` at commit 557077f, which runs `signoff sim signoff/xo32k.toml trim --samples 0 -j 3 --out build/trim_record/run`. Model fitted to every leaf extracted, bank from extracted xo_load, transistors for the agreement. xo_load's figures are from `signoff run signoff/xo_load.toml` on the same sources.

### Codes to use

**Codes 0 to 63 must not be used.** With the pins that light, the core relaxes at about 11 kHz without the crystal at tt and ss_0C (core_stability_lowest, 640% at tt and 906% at ss_0C, pending, design review F20). At code 64 the stability bench decays at every corner with the reference at 16, 20 and 24 nA (`signoff sim signoff/xo32k.toml stability --at trim=64`, every leaf extracted), as it does at the nominal code, and heavier codes stand further from the relaxation. That leaves 52.3, 49.1 and 55.9 ppm of range at tt, ss_0C and ff_70C.

For a crystal cut for 6 pF on the bench's 1 pF of pad a pin, the model puts the frequency error at zero near code 102 at tt, 49 at ss_0C and 175 at ff_70C (`make trim-record`, as above). Board capacitance lowers the frequency by about 13 ppm for each pF on both pins, which takes about 30 codes off near code 100. With codes below 64 excluded, such a crystal can be brought to zero at tt on up to about 2 pF a pin of pad and board, and not at ss_0C. A crystal cut for a higher load runs lower and needs a higher code.

### Trimming in production

1. Power the board with the crystal fitted, write code 155 with DRIVE low, raise EN and wait for READY.
2. Measure CLK against a reference and compute its error in ppm.
3. Divide the error by the local slope to get the change of code: about 0.23 ppm a code above code 155 and 0.45 ppm a code below it at tt on the model (the table above gives the curve). A frequency that is high needs a higher code.
4. Write the new code, wait at least 0.1 s for the bank and the amplitude to settle, and measure again. One more step of a few codes is usually enough, because the steps are 0.05 to 0.92 ppm.
5. Store the code in the always-on domain's non-volatile copy, so that it is written before EN rises at every power-up.

The code can be written while the macro runs. The retrim bench at ss_0C steps the code from 127 to 128 and back while the macro oscillates at its settled amplitude, the largest common-mode step of the bank, then toggles DRIVE: CLK gives exactly one rising edge in each of 125 cycles and the amplitude ends at 0.39 V (`make check` at commit 9bac6c2, every leaf extracted). In an earlier run of the same bench with 1.2 ms between the writes, the pins' common mode dipped by 25 mV at most.

### Drive mode

DRIVE high switches in a second comparator tail and a second boost mirror in xo_reg, which doubles the regulator's boost (10.24 to 20.33 nA at zero amplitude at tt) and nothing else. The start-up tail rises by about half, and because the source coupling saturates much of the extra current turns into negative capacitance rather than negative resistance. At the nominal code the negative resistance with the crystal rises from 568 to 845 kohm at ss_0C, the weakest corner, and at the top code from 366 to 488 kohm (row negative_resistance_with_crystal_top in the results tables). The regulator still sets the amplitude, so the steady figures hold, and the supply rises by about 0.15 uA (0.60 uA at ss_0C and ff_70C). Use DRIVE for crystals of high ESR or high C0 at codes near the nominal. The boost figures are from `signoff run signoff/xo_reg.toml` (extracted xo_reg), the negative resistances at the nominal code from the crystal table's run below, and the supply from `make check` at commit 9bac6c2 (0.60 uA at tt, row supply_current_drive) and from `signoff sim signoff/xo32k.toml steady` at ss_0C and ff_70C on the sources of commit 557077f, every leaf extracted. At the nominal code with DRIVE high:

| C0 (pF) | ESR max at tt (kohm) | ESR max at ss_0C (kohm) | ESR max at ff_70C (kohm) | ESR max at every corner (kohm) |
|---|---|---|---|---|
| 1.0 | 257 | 205 | 274 | 205 |
| 1.5 | 197 | 169 | 189 | 169 |
| 2.0 | 154 | 140 | 136 | 136 |

Source: the same `make crystal-table` run as under Crystal.

## Standby

With EN low the macro draws leakage only. The off bench holds EN low for 1 ms from the operating point and averages the macro's own supply pin over the second half:

| Corner | Supply current with EN low (nA) | Highest level of CLK (V) |
|---|---|---|
| tt | 0.17 | 4.7e-9 |
| ss_0C | 0.11 | 3.3e-9 |
| ff_70C | 4.2 | 3.6e-8 |

Note that this current leaves out the reference. With EN low, xo_bias pulls IREF to VSS through a switch, so the 20 nA that the system sources into IREF is sunk to VSS and not switched off. If those 20 nA matter in standby, the system must disable its reference along with EN.

At code 155 the bank holds five bits on while EN is low, and its input inverters are long enough that they add no leakage that shows at ff_70C (see design failures). Source: `signoff sim signoff/xo32k.toml off` on the sources of commit c37b8ad, rows disabled_current and disabled_clock, every leaf extracted. The results tables give the same rows from the last `make check`.

## Reference current

The macro takes 20 nA into IREF. Every binding row holds with the reference 20% low and high (16 and 24 nA) at the slow and fast corners, and the project's own rows hold the start-up figures there at every corner:

| IREF (nA) | ss_0C, -R with C0 (kohm) | ss_0C supply (uA) | ff_70C, -R with C0 (kohm) | ff_70C supply (uA) | tt, -R with C0 (kohm) |
|---|---|---|---|---|---|
| 16 | 466 | 0.350 | 578 | 0.367 | 546 |
| 20 | 577 | 0.446 | 713 | 0.465 | 678 |
| 24 | 685 | 0.537 | 835 | 0.564 | 806 |

The supply current follows the reference at 23.3 nA per nA at ss_0C and 24.6 nA per nA at ff_70C, because the core's start-up tail and the squarer's bias are mirrored from it. At ff_70C with 24 nA the supply current is 0.564 uA, above the 0.5 uA stretch goal but well within the specification's 0.8 uA, which is judged at tt.

Source: the crossing runs ss_0C_iref16, ss_0C_iref24, ff_70C_iref16 and ff_70C_iref24 from `make crossings` at commit e02b27a (record: Crossing runs), the rows negative_resistance_with_crystal_reference and negative_resistance_with_crystal from `make check` at commit 9609d24 (gomquartzpierce, section Results), and the supply at 20 nA from `make supply-sweep` at commit 93b0432 at the corner's own supply. Extracted xo_core and xo_reg in all three.

## Frequency against supply

The steady bench starts two 100-cycle runs, one at 0.3 V and one at 0.7 V peak differential, which bracket the regulated amplitude. Each corner keeps its process and temperature while the supply takes 1.62, 1.8 and 1.98 V. The frequency errors (ppm against 32.768 kHz) are:

| Corner | Run | 1.62 V | 1.8 V | 1.98 V | Shift over the range |
|---|---|---|---|---|---|
| tt | from 0.3 V | 9.4 | 11.7 | 14.1 | 4.7 |
| tt | from 0.7 V | -23.2 | -23.0 | -22.5 | 0.6 |
| ss_0C | from 0.3 V | -15.8 | -14.1 | -12.6 | 3.3 |
| ss_0C | from 0.7 V | -38.0 | -37.6 | -37.5 | 0.5 |
| ff_70C | from 0.3 V | 39.6 | 42.1 | 45.0 | 5.4 |
| ff_70C | from 0.7 V | -5.7 | -4.5 | -4.0 | 1.8 |

The tt figures at 1.62 and 1.98 V are those of the crossings tt_1v62 (9.43 and -23.15 ppm) and tt_1v98 (14.12 and -22.54 ppm), run on the same netlists. The supply moves the frequency by at most 5.4 ppm at a fixed starting amplitude, while the amplitude itself moves it by 23 to 47 ppm between the two runs. So the clock's shift over the supply depends mostly on how the regulated amplitude follows the supply, which these runs do not settle. The model settles it, and its shift over the supply is in Start-up and the model.

![Frequency error against supply, both runs, at tt, ss_0C and ff_70C](frequency_supply.png)

Source: `make supply-sweep` at commit 93b0432, which runs `signoff sim signoff/xo32k.toml steady --corner tt,ss_0C,ff_70C --samples 0 -j 1 --out build/supply_sweep/run --at vdd=1.62,1.8,1.98` (record: Frequency against supply), and the crossing runs from `make crossings` at commit e02b27a. Extracted xo_core and xo_reg.

## Duty cycle

The duty cycle of CLK barely moves with the amplitude on the pins. From 0.15 to 0.75 V peak differential it stays between 50.2% and 50.7% at every corner:

| Amplitude (V) | tt (%) | ss_0C (%) | ff_70C (%) |
|---|---|---|---|
| 0.15 | 50.44 | 50.71 | 50.24 |
| 0.3 | 50.27 | 50.26 | 50.40 |
| 0.45 | 50.38 | 50.61 | 50.33 |
| 0.6 | 50.56 | 50.67 | 50.31 |
| 0.75 | 50.52 | 50.69 | 50.43 |

The small excess over 50% does not shrink as the amplitude grows, so it is not an input offset, which would move each edge by asin(Vos/A)/pi of a period. It fits a difference of 0.07 to 0.22 us between the squarer's rise and fall delays. Mismatch matters more than amplitude. At 0.3 V the 30 mismatch samples at tt range from 47.96% to 52.81%, and the steady bench's two runs give 50.65%, 50.80% and 50.47% at tt, ss_0C and ff_70C, all against the specification's 40 to 60%.

![Duty cycle of CLK against amplitude at tt, ss_0C and ff_70C](duty_amplitude.png)

Source: `make duty-sweep` at commit 1f77b75, which runs `signoff sim signoff/xo32k.toml duty --corner tt,ss_0C,ff_70C --samples 0 -j 1 --out build/duty_sweep/run --at amplitude_v=0.15,0.3,0.45,0.6,0.75` with no mismatch (record: Duty cycle against amplitude), and the rows duty_cycle and duty_cycle_mismatch from `make check` at commit 9609d24 (gomquartzpierce, section Results). Extracted xo_core and xo_reg.

## Clock noise

These figures are an estimate from .noise, not a periodic noise analysis, which ngspice does not have. The oscillating macro is stood for by its operating point at the steady bias (the tail filter held where 20 cycles at 0.45 V leave it) with the crystal reduced to its C0. The noise at the squarer's input, weighted by the squarer's own response (about 330 kHz wide), is divided by the slope of a 0.45 V sine at its crossing:

| Corner | Noise at the squarer's input (uV rms) | of which the squarer's own (uV rms) | Edge jitter (ns rms) | Period jitter (ns rms) |
|---|---|---|---|---|
| tt | 412 | 349 | 4.4 | 6.4 |
| ss_0C | 396 | 318 | 4.3 | 6.1 |
| ff_70C | 446 | 398 | 4.8 | 7.0 |

The squarer's own comparator dominates, at about 460 nV per root hertz of white noise, against about 280 nV per root hertz from the pins at 32.768 kHz. Far from the carrier that gives an additive phase-noise floor near -120 dBc/Hz (100 kHz off), while the crystal's own thermal noise sets Leeson's floor at -130 dBc/Hz at tt (0.019 uW in the crystal at 0.45 V) and rises below 0.7 Hz off the carrier. A few ns of jitter is small against the 30.5 us period of a real-time clock.

ngspice makes the res_xhigh_po bodies noiseless (they become B sources), so the noise bench puts their thermal noise back. Without them the estimate reads about 5% low.

Source: `make noise` at commit 0440770, which runs the noise bench through `signoff sim build/noise/noise.toml noise --corner tt,ss_0C,ff_70C --samples 0 -j 1 --out build/noise/run --at body_gain=0.0,1.0` (record: Clock noise). Extracted xo_core and xo_reg.

## Temperature coefficient of res_xhigh_po

ngspice drops the kit's temperature coefficients of res_xhigh_po (tc1 = -1.47e-3 - 5e-7 x rsheet per K, tc2 = 2.7e-6 per K2, from 25 C), because the body's voltage-dependent value turns it into a behavioural resistor. Every res_xhigh_po of the macro is therefore simulated about 6% low at 0 C and 12% high at 70 C against the kit's intent (the true values are 1.063 and 0.894 times the simulated ones). That covers the gate-bias resistors, the split tail's Rs, the common-mode resistors, the tail filter's Rf and the regulator's offset resistor. The CI corners ss_0C and ff_70C run with the simulated values.

The crossing runs ss_0C_true_res and ff_70C_true_res scale every res_xhigh_po to its true value by its length, on the schematics:

| Figure | ss_0C, CI | ss_0C_true_res | ff_70C, CI | ff_70C_true_res |
|---|---|---|---|---|
| core impedance (kohm) | 1083 | 1136 | 2157 | 2279 |
| negative resistance with C0 (kohm) | 577 | 584 | 713 | 593 |
| frequency from 0.3 V (ppm) | -15.8 | -12.6 | 45.0 | 48.1 |
| frequency from 0.7 V (ppm) | -38.0 | -36.7 | -4.0 | -2.6 |
| crystal drive (uW) | 0.061 | 0.060 | 0.040 | 0.039 |
| duty cycle (%) | 50.80 | 50.82 | 50.47 | 50.39 |

Every row holds at both. The largest effect is on the negative resistance with C0 at 70 C, where the true resistors give 593 kohm against 713 kohm on the extracted layout with simulated ones. Note that the two columns of each corner differ in netlist as well (schematic against extracted), so the difference is not the resistors' alone. The combination of slow process, 70 C and true resistors has not been run. At the kit's values slow process at 70 C and 1.62 V gives 560 kohm (crossing ss_70C_1v62).

Source: the crossing runs from `make crossings` at commit e02b27a (record: Crossing runs), schematics throughout for the true-value runs. The CI columns are from `make check` at commit 9609d24 (gomquartzpierce, section Results) and the frequency from `make supply-sweep` at commit 93b0432 at the corner's own supply, extracted xo_core and xo_reg.

## Layout

The hard macro is 218 x 540.96 um (0.118 mm2, the size in its LEF). Every leaf is drawn by a Magic script of its own (layout/) from the kit's device generators, and layout/xo32k.tcl places the five leaves, wires the nets between them and writes the GDS and an abstract LEF (`make layout`, build/layout/). The floorplan follows the signal. The two load arrays with their trim banks sit at the bottom, xo_core above them on the macro's axis, and the squarer, xo_reg and xo_bias in a row over the core, with the bias lines in a channel between the squarer and xo_reg. XIN and XOUT run up the left and right edges from the load arrays past the core's pins to two buses over the core. Each trunk is the mirror image of the other, and the buses are of equal length, the XOUT bus carrying a short stub past the squarer for that. CLK leaves the squarer at its top and goes straight to the top edge, clear of both pins. TRIM[7:0] drop straight from the bank's drivers to the bottom edge, DRIVE leaves xo_reg on the right, and nb and pb reach the bank from the bias channel round the top-left corner and down the left edge.

VSS is a ring on metal4 round the macro and VDD a ring on metal5 over it. Straps on the same metals reach every block: the core's first-metal frame from both side rings, the load arrays' bottom plates from the bottom ring, and a metal4 VSS strap and a metal5 VDD strap down the bias channel for xo_reg, xo_bias and the core's VDD. Every leaf taps its own substrate and wells.

The pins as the abstract LEF gives them (build/layout/xo32k.lef, written by `make layout`):

| Pin | Metal | Place (um, origin at the lower left) |
|---|---|---|
| VDD | metal5 | right edge, x 215 to 218 over the full height, one side of the VDD ring |
| VSS | metal4 | left edge, x 0 to 3 over the full height, one side of the VSS ring |
| XIN | metal3 | left edge, y 330.56 to 331.36 |
| XOUT | metal3 | right edge, y 330.56 to 331.36 |
| IREF | metal3 | right edge, y 528.46 to 528.86 |
| EN | metal3 | right edge, y 530.86 to 531.26 |
| DRIVE | metal3 | right edge, y 478.08 to 478.48 |
| CLK | metal3 | top edge, x 115.09 to 115.69 |
| TRIM[7] to TRIM[0] | metal2 | bottom edge, 0.4 um wide, 4.1 um apart, TRIM[7] at x 92.75 to 93.15 and TRIM[0] at x 121.45 to 121.85 |

In xo_core the pair and the two tail halves are interdigitated with dummies at both ends, the mirror diode sits at the centre of the tail row, and the gate-bias snakes lie apart with VSS between them. In xo_reg the detector and reference followers share one row in common centroid. xo_load's two halves are mirror images about the axis: on each the fixed plates at the top, the bank's segments in a common-centroid array with dummies round it, the units in a row with a dummy at each end, and under them the switches and clamps of each bit. The gate drivers and their MOS capacitors, shared by both pins, sit in the middle column. Magic's extraction adds the metal4-over-metal3 fringe to every MIM, which the plate sizes allow for (12.00 pF a pin extracted at code 155). xo_bias keeps its nfet mirror units in one row with the IREF diode at the centre, and xo_squarer interdigitates its comparator pair and places the kit's own sky130_fd_sc_hd__buf_2. Each leaf and the whole macro pass DRC in Magic and KLayout and LVS in Netgen under `signoff run`, and each leaf holds a row of its own (results tables above). Extracted flat, the macro costs the benches little: in `make check` at commit 54250b4, before the trim bank, its steady bench took 101 to 108 s a corner, against 89 to 94 s with the leaves extracted apart.

![xo32k layout](xo32k_layout.png)

![xo_core layout](xo_core_layout.png)

![xo_reg layout](xo_reg_layout.png)

![xo_load layout](xo_load_layout.png)

![xo_bias layout](xo_bias_layout.png)

![xo_squarer layout](xo_squarer_layout.png)
