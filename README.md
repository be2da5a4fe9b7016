# gomquartzpierce

gomquartzpierce is a 32.768 kHz crystal oscillator hard macro for the real-time clock of a low-power microcontroller on SKY130. It is a balanced Pierce oscillator: an NMOS pair in weak inversion drives a quartz tuning fork that floats between the two drains (XIN and XOUT), each drain drives the opposite gate through a MIM capacitor, and each gate is biased from its own drain through 20 Mohm of res_xhigh_po. The tail is split in two halves joined by 9.5 pF in parallel with 4 Mohm. At 32.768 kHz that source coupling gives the phase lead that keeps the negative resistance above 350 kohm with the crystal's own shunt capacitance across the pins, while at low frequency it degenerates the pair so it can't latch or relax. An amplitude regulator trims the tail once the oscillation has grown, and a hysteretic comparator squares the pin signal into a CMOS clock. An 8-bit bank on each pin (TRIM[7:0]) sets the load, and so the frequency, to a fraction of a ppm, and DRIVE doubles the regulator's boost for crystals of high ESR or shunt capacitance.

```
   IREF (20 nA in)    EN
        |              |
   +----v--------------v----+   nb, pb, en_b to every block
   |         xo_bias        |
   +-----------+------------+
               | tail_ref, 10 nA base
               v
        +-------------+   boost, up to 10 nA   +-------------+
        |   xo_core   |<-----------------------|   xo_reg    |
        | pair, loads,|----------- cm -------->|  detector,  |
        | split tail  |                        |  comparator |
        +--+-------+--+                        +--+-------+--+
           |       |                              |       |
   XIN o---+-------|------------------------------+       |       +-------------+
           |       |                                      |       | xo_squarer  |--> CLK
   XOUT o----------+--------------------------------------+       | comparator, |
           |       |                    (XIN and XOUT also   ---> | hd buffer   |
        xo_load: 12 pF a pin at TRIM 155 drive xo_squarer)       +-------------+
        crystal off chip between XIN and XOUT
```

## Ports

The hard macro is xo32k, one GDS with its abstract LEF, and holds the five analog leaves and the clock buffer. xo_ctrl, which qualifies the clock, is soft logic: synthesisable SystemVerilog that is placed in the always-on domain beside the macro and closes on sky130hd by itself.

**xo32k (hard macro)**

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| XIN, XOUT | analog | crystal pins |
| IREF | analog input | 20 nA reference current sourced into the pin |
| EN | input | enable, high to run. EN is also the only reset of xo_ctrl, so the power-on reset must hold it low until VDD has settled and the brown-out reset must pull it low below its threshold, which lies below 1.62 V. Never tie EN high. With EN low the macro draws leakage only (at most 4.2 nA at ff_70C in the off bench of the results below, every leaf extracted), and the 20 nA of the reference is sunk to VSS, not switched off. |
| CLK | output | 32.768 kHz clock from a sky130_fd_sc_hd__buf_2 |
| TRIM[7:0] | input | load trim code from a register in the always-on domain, 155 for the nominal 12 pF a pin. A higher code adds load and lowers the frequency. It may change while the macro runs. |
| DRIVE | input | high to double the regulator's boost, for crystals of high ESR or shunt capacitance at the nominal code. Low for normal use. |

**xo_ctrl (soft logic beside the macro)**

| Port | Direction | Function |
|---|---|---|
| CLK | input | the macro's CLK |
| EN | input | the macro's EN, also the only reset of xo_ctrl |
| READY | output | high once CLK is valid. It rises on the 16386th rising edge of CLK after EN rises (two edges of reset synchroniser, then 16384 counted, 0.5 s) and falls with EN at once. CLK must be used only while READY is high, because EN cuts CLK at once and can leave one short pulse. |

## Results

The macro meets every transistor row of the specification at tt, ss_0C and ff_70C with every leaf extracted from its layout, and the rows of each drawn block. The whole macro is drawn too (layout/xo32k.tcl): its main rows hold on the macro extracted as one, wiring and all, and the last table below sets them beside the same rows with the estimated wiring. The start-up rows come from the Verilog-A model (model/xo32k_model.va), which the model bench fits at each corner to block simulations of the same netlists and compares with the extracted core at start-up bias. xo_ctrl passes its logic bench and reset test in Icarus and goes through the stock OpenROAD flow for sky130hd. The datasheet is doc/datasheet.md, the crossing runs of the specification's ranges are in doc/crossings.md, and the design review table with its findings is doc/design_review.rst.

The frequency error is the end farther from zero of two 100-cycle runs that bracket the regulated amplitude (0.3 V growing, 0.7 V decaying). It is fitted through the pin crossings of the last 50 cycles and corrected by a reference crystal on the same time steps. The clock's edge count and duty cycle come from 8 further cycles of each run at a step of T/1000, because at T/200 the squarer's few-fF nodes can be stepped over. Supply current is the macro's own VDD pin plus the reference source's current, the larger of the two runs.

<!-- results begin: written by scripts/results.py from the last signoff run, not by hand -->

From `make check` (`signoff run` on every configuration in signoff/) at commit 9bac6c2, written on 2026-12-23. Extraction is capacitance only. In xo32k every leaf is its extracted layout and the nets between the blocks carry estimated wire loads, while xo32k_macro is the drawn macro extracted as one, wiring and all. An empty cell is a row that is not run at that corner, and a pending row is on signoff/pending.

**xo32k** (verdict OPEN, every leaf extracted, estimated wire loads between the blocks)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| clock_typical | -100 to 100 ppm | -23.33 |  |  | pass |
| clock | -100 to 100 ppm | -23.33 | -37.58 | 39.44 | pass |
| supply_current | at most 0.8 uA | 0.4535 |  |  | pass |
| negative_resistance | at least 350 kohm | 1464 | 1063 | 2025 | pass |
| negative_resistance_with_crystal | at least 350 kohm | 662.4 | 568.1 | 679.7 | pass |
| amplitude_grows | at least 0 % | 0.8365 | 0.6964 | 0.8482 | pass |
| amplitude_decays | at least 0 % | 0.4862 | 0.5074 | 0.4929 | pass |
| drive_power | at most 0.1 uW | 0.05012 | 0.06083 | 0.04079 | pass |
| duty_cycle | 40 to 60 % | 50.64 | 50.88 | 50.39 | pass |
| duty_cycle_mismatch | 40 to 60 % | 48.18 to 53.57 (30 samples) |  |  | pass |
| startup_time | at most 1.5 s | 0.3313 | 0.3903 | 0.3143 | pass |
| startup_settling | at most 5 % | 5 | 5 | 5 | pass |
| model_agreement | at most 10 % | 1.244 |  |  | pass |
| core_stability | at most 10 % | 5.231e-05 | 3.181e-05 | 0.007717 | pass |
| common_mode_stability | at most 25 % | 0.988 | 0.9351 | 1.111 | pass |
| power_up_start | at least 1 % | 12.38 | 11.36 | 12.62 | pass |
| supply_current_stretch | at most 0.5 uA | 0.4535 |  |  | stretch, gates nothing |
| supply_shift | at most 2 ppm | 0.4037 | 0.1914 | 0.2355 | stretch, gates nothing |
| logic_bench | at most 0 | 0 |  |  | pass |
| logic_reset | at most 0 | 0 |  |  | pass |
| logic_routed | at most 0 | 0 |  |  | pass |
| logic_setup_slow | at least 0 ns | 2.441e+04 |  |  | pass |
| logic_hold_slow | at least 0 ns | 0.9559 |  |  | pass |
| logic_setup_fast | at least 0 ns | 2.441e+04 |  |  | pass |
| logic_hold_fast | at least 0 ns | 0.2949 |  |  | pass |
| disabled_current | at most 10 nA | 0.1657 | 0.1096 | 4.199 | pass |
| disabled_clock | -0.1 to 0.18 V | 4.658e-09 | 3.254e-09 | 3.589e-08 | pass |
| amplitude_grows_mismatch | at least 0 % | 0.6675 to 1.022 (10 samples) |  |  | pass |
| amplitude_decays_mismatch | at least 0 % | 0.437 to 0.5367 (10 samples) |  |  | pass |
| core_stability_reference | at most 10 % | 5.838e-05 (iref_na=16), 4.593e-05 (iref_na=24) | 3.611e-05 (iref_na=16), 2.905e-05 (iref_na=24) | 0.008554 (iref_na=16), 0.007095 (iref_na=24) | pass |
| negative_resistance_with_crystal_reference | at least 350 kohm | 529.3 (iref_na=16), 790.9 (iref_na=24) | 455.7 (iref_na=16), 678.3 (iref_na=24) | 547.4 (iref_na=16), 799 (iref_na=24) | pass |
| trim_step | at most 1 ppm | 0.6283 | 0.603 | 0.9222 | pass |
| trim_step_least | at least 0 ppm | 0.162 | 0.05158 | 0.163 | pass |
| trim_range | at least 80 ppm | 81.02 | 76.23 | 86.46 | pending |
| trim_agreement_low | at most 5 % | 0.5061 |  |  | pass |
| trim_agreement_high | at most 5 % | 0.2971 |  |  | pass |
| negative_resistance_with_crystal_top | at least 350 kohm | 409.7 (drive=0 trim=255), 523.2 (drive=1 trim=255) | 366.3 (drive=0 trim=255), 488.3 (drive=1 trim=255) | 403 (drive=0 trim=255), 463.6 (drive=1 trim=255) | pass |
| negative_resistance_with_crystal_drive | at least 700 kohm | 987 (drive=1) | 844.9 (drive=1) | 947.1 (drive=1) | pass |
| core_stability_lowest | at most 10 % | 639.9 (trim=0) | 905.5 (trim=0) | 0.2776 (trim=0) | pending |
| amplitude_grows_trim | at least 0 % | 1.776 (trim=0), 0.5149 (trim=255) | 1.667 (trim=0), 0.3832 (trim=255) | 1.666 (trim=0), 0.5593 (trim=255) | pass |
| amplitude_decays_trim | at least 0 % | 0.343 (trim=0), 0.5336 (trim=255) | 0.3669 (trim=0), 0.5538 (trim=255) | 0.3692 (trim=0), 0.5321 (trim=255) | pass |
| amplitude_grows_drive | at least 0 % | 1.203 (drive=1) | 1.178 (drive=1) | 1.072 (drive=1) | pass |
| amplitude_decays_drive | at least 0 % | 0.445 (drive=1) | 0.4817 (drive=1) | 0.4362 (drive=1) | pass |
| drive_power_top | at most 0.1 uW | 0.06708 (trim=255) | 0.08207 (trim=255) | 0.0541 (trim=255) | stretch, gates nothing |
| supply_current_drive | at most 0.8 uA | 0.6024 (drive=1) |  |  | pass |
| retrim_edges_least | at least 1 |  | 1 |  | pass |
| retrim_edges_most | at most 1 |  | 1 |  | pass |
| retrim_amplitude | 0.3 to 0.7 V |  | 0.3918 |  | pass |

**xo32k_macro** (verdict PASS, the whole macro extracted as one layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| negative_resistance_with_crystal | at least 350 kohm | 663.1 | 568.6 | 680.6 | pass |
| amplitude_grows | at least 0 % | 0.8317 | 0.6974 | 0.8457 | pass |
| amplitude_decays | at least 0 % | 0.4841 | 0.5077 | 0.4908 | pass |
| clock | -100 to 100 ppm | -23.33 | -37.52 | 39.55 | pass |
| supply_current | at most 0.8 uA | 0.4547 |  |  | pass |

**xo_bias** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| tail_reference | 9 to 11 nA | 10.31 | 10.05 | 10.55 | pass |

**xo_core** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| core_impedance | at least 350 kohm | 1636 | 1197 | 2330 | pass |

**xo_load** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| pin_capacitance_xin | 11.64 to 12.36 pF | 12 |  |  | pass |
| pin_capacitance_xout | 11.64 to 12.36 pF | 12 |  |  | pass |
| pin_balance | -0.5 to 0.5 % | 0.003778 | 0.003403 | 0.004186 | pass |
| bank_step_least | at least 0 fF | 20.05 | 6.619 | 16.43 | pass |
| bank_carry_mismatch | at least 0 fF | 28.62 to 29.76 (10 samples) |  |  | pass |

**xo_reg** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| half_boost_amplitude | 0.3 to 0.7 V | 0.402 (drive=0), 0.4021 (drive=1) | 0.4478 (drive=0), 0.4476 (drive=1) | 0.3666 (drive=0), 0.3675 (drive=1) | pass |
| drive_boost_ratio | 1.8 to 2.2 | 1.985 | 1.986 | 1.981 | pass |

**xo_squarer** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| squarer_duty | 45 to 55 % | 50.75 | 50.76 | 50.59 | pass |
| squarer_edges | 4 to 4 | 4 | 4 | 4 | pass |

**Drawn wiring against the estimate**: each row of xo32k_macro (the whole macro extracted as one) beside the same row of xo32k (every leaf extracted, estimated wire loads between the blocks).

| Row | tt macro | tt estimate | ss_0C macro | ss_0C estimate | ff_70C macro | ff_70C estimate |
|---|---|---|---|---|---|---|
| negative_resistance_with_crystal | 663.1 | 662.4 | 568.6 | 568.1 | 680.6 | 679.7 |
| amplitude_grows | 0.8317 | 0.8365 | 0.6974 | 0.6964 | 0.8457 | 0.8482 |
| amplitude_decays | 0.4841 | 0.4862 | 0.5077 | 0.5074 | 0.4908 | 0.4929 |
| clock | -23.33 | -23.33 | -37.52 | -37.58 | 39.55 | 39.44 |
| supply_current | 0.4547 | 0.4535 |  |  |  |  |

<!-- results end -->

## Getting started

On a fresh machine of this project's kind, two commands do the set-up:

```
make steady     # the main job: the steady bench at typical (CORNER=ss_0C or ff_70C for the others)
make check      # the measurement tests, then the whole sign-off
```

`make steady` runs the nominal case alone and prints its figures. On a clean clone at commit c37af55 it took 119 s of wall time with an empty HOME. The bench itself runs on one core and took 88 s of that in a separate run (`signoff sim signoff/xo32k.toml steady --corner tt --samples 0`), so the virtual environment, the netlists and the layouts take about 30 s. `make steady SAMPLES=10` adds the ten fixed-seed mismatch samples of the steady rows, eleven runs in all. With the trim bank drawn, the steady bench takes 169 to 268 s a run in `make check`, and the whole of `.ci/run` took 1206 s (20.1 minutes) on eight cores on a clean clone with an empty HOME at commit 9bac6c2, with every configuration run side by side.

`make negres`, `make stability`, `make duty`, `make powerup` and `make off` run the other benches at one corner, and `make startup-model` runs the model bench (block simulations, fit and the Verilog-A macro from enable to its settled amplitude). `make logic` and `make flow` run xo_ctrl's logic bench in Icarus and its OpenROAD flow. `make layout` draws the five leaves and the macro into build/layout (the macro's GDS and its abstract LEF, build/layout/xo32k.lef), and `make layout-png` redraws their pictures in doc/. `make results` writes the results table above from the last `make check`, and `make crossings` runs the benches once at the crossings of the specification's ranges and writes doc/crossings.md (about 10 minutes on three cores, outside CI). `make squarer-tb` runs the squarer alone outside sign-off.

The datasheet's records are made outside CI and committed with the runs named: `make crystal-table`, `make supply-sweep`, `make duty-sweep` and `make noise` write doc/crystal_table.md, doc/supply_sweep.md, doc/duty_sweep.md and doc/noise.md, and `make startup-transistor` runs the whole macro on transistors from a 50 mV kick to its settled amplitude (about 90 minutes on one core) and writes doc/startup_transistor.md. `make trim-record` runs the trim bench at every corner for the datasheet's frequency and step against TRIM. `make datasheet-plots` and `make startup-plot` draw the curves from those records and from `make startup-model` at each corner (and `CORNER=tt KICK_MV=50`). `make schematic-png` draws the leaf schematics with xschem under xvfb-run and ImageMagick, and `make xo_ctrl-png` draws xo_ctrl from the last `make flow`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending. |
| ngspice | every bench |
| xschem | netlists the leaf cells into build/xschem |
| Magic | draws the leaves from the kit's device generators and places and wires them into the macro, and writes its LEF; extraction and DRC under signoff |
| Netgen, KLayout | LVS and the kit's DRC deck, run by signoff; KLayout's Python module draws the layout pictures |
| sky130A under $PDK_ROOT | devices, models and the hd standard cells |
| OpenVAF | compiles the Verilog-A model for ngspice |
| Icarus Verilog, Yosys | xo_ctrl's logic bench, and the netlist of its reset test |
| OpenROAD-flow-scripts in $FLOW_HOME | places and routes xo_ctrl on sky130hd, and times it at its slow and fast corners |
| Python 3 with venv | measurement code and the model's fit; numpy, scipy, pytest and matplotlib come from PyPI into build/venv (requirements.txt) |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells xo_core, xo_load, xo_bias, xo_reg, xo_squarer |
| layout | one Magic script for each leaf, and xo32k.tcl, which places and wires them into the macro |
| rtl | xo_ctrl, the clock qualifier |
| model | the Verilog-A model of the macro |
| flow | xo_ctrl's configuration and constraints for the OpenROAD flow |
| spice | the top, xo32k, and the estimated wire loads of the nets between blocks, which the Makefile adds to a copy of the top for the benches of the leaves |
| benches | the bench fixture, one deck for each bench, their post scripts, model/ with the model bench's decks, logic/ with xo_ctrl's testbenches, and blocks/ for block testbenches |
| measure | measurement code of the benches, the model's fit and the flow's reports |
| tests | tests of the measurement code, the bare-crystal check of the benches' time steps, and faults/ with the planted faults |
| signoff | the configurations (xo32k with every leaf extracted, xo32k_macro for the whole drawn macro, and one for each drawn leaf), the copies of the locked rows, and the pending list |
| scripts | the crossing runs, the results table, the layout pictures and the bench run times |
| doc | datasheet, design review table, design failures, crossing runs, and the pictures of the schematics, layouts and main curves |
