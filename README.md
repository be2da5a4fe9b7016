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

From `make check` (`signoff run` on every configuration in signoff/) at commit 54250b4, written on 2026-12-23. Extraction is capacitance only. In xo32k every leaf is its extracted layout and the nets between the blocks carry estimated wire loads, while xo32k_macro is the drawn macro extracted as one, wiring and all. An empty cell is a row that is not run at that corner, and a pending row is on signoff/pending.

**xo32k** (verdict PASS, every leaf extracted, estimated wire loads between the blocks)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| clock_typical | -100 to 100 ppm | -23.09 |  |  | pass |
| clock | -100 to 100 ppm | -23.09 | -37.45 | 39.82 | pass |
| supply_current | at most 0.8 uA | 0.4536 |  |  | pass |
| negative_resistance | at least 350 kohm | 1464 | 1064 | 2032 | pass |
| negative_resistance_with_crystal | at least 350 kohm | 662.8 | 568.7 | 684 | pass |
| amplitude_grows | at least 0 % | 0.8358 | 0.6946 | 0.8492 | pass |
| amplitude_decays | at least 0 % | 0.4896 | 0.5095 | 0.4936 | pass |
| drive_power | at most 0.1 uW | 0.05008 | 0.06074 | 0.04076 | pass |
| duty_cycle | 40 to 60 % | 50.68 | 50.86 | 50.45 | pass |
| duty_cycle_mismatch | 40 to 60 % | 47.39 to 53.06 (30 samples) |  |  | pass |
| startup_time | at most 1.5 s | 0.3313 | 0.3899 | 0.3134 | pass |
| startup_settling | at most 5 % | 4.999 | 5 | 4.999 | pass |
| model_agreement | at most 10 % | 1.31 |  |  | pass |
| core_stability | at most 10 % | 8.081e-05 | 7.928e-07 | 0.00802 | pass |
| common_mode_stability | at most 25 % | 0.9463 | 0.9196 | 1.055 | pass |
| power_up_start | at least 1 % | 12.38 | 11.36 | 12.63 | pass |
| supply_current_stretch | at most 0.5 uA | 0.4536 |  |  | stretch, gates nothing |
| supply_shift | at most 2 ppm | 0.03002 | 0.9586 | 0.8949 | stretch, gates nothing |
| logic_bench | at most 0 | 0 |  |  | pass |
| logic_reset | at most 0 | 0 |  |  | pass |
| logic_routed | at most 0 | 0 |  |  | pass |
| logic_setup_slow | at least 0 ns | 2.441e+04 |  |  | pass |
| logic_hold_slow | at least 0 ns | 0.9559 |  |  | pass |
| logic_setup_fast | at least 0 ns | 2.441e+04 |  |  | pass |
| logic_hold_fast | at least 0 ns | 0.2949 |  |  | pass |
| disabled_current | at most 10 nA | 0.1178 | 0.07041 | 4.118 | pass |
| disabled_clock | -0.1 to 0.18 V | 4.658e-09 | 3.254e-09 | 3.589e-08 | pass |
| amplitude_grows_mismatch | at least 0 % | 0.633 to 0.8763 (10 samples) |  |  | pass |
| amplitude_decays_mismatch | at least 0 % | 0.4458 to 0.5316 (10 samples) |  |  | pass |
| core_stability_reference | at most 10 % | 8.973e-05 (iref_na=16), 7.309e-05 (iref_na=24) | 1.683e-06 (iref_na=16), 1.017e-06 (iref_na=24) | 0.008904 (iref_na=16), 0.007391 (iref_na=24) | pass |
| negative_resistance_with_crystal_reference | at least 350 kohm | 529.6 (iref_na=16), 791.4 (iref_na=24) | 456.2 (iref_na=16), 679.1 (iref_na=24) | 549.7 (iref_na=16), 804.8 (iref_na=24) | pass |

**xo32k_macro** (verdict PASS, the whole macro extracted as one layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| negative_resistance_with_crystal | at least 350 kohm | 663.6 | 568.7 | 685.2 | pass |
| amplitude_grows | at least 0 % | 0.8372 | 0.6954 | 0.8549 | pass |
| amplitude_decays | at least 0 % | 0.4901 | 0.509 | 0.4925 | pass |
| clock | -100 to 100 ppm | -22.97 | -37.4 | 39.86 | pass |
| supply_current | at most 0.8 uA | 0.454 |  |  | pass |

**xo_bias** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| tail_reference | 9 to 11 nA | 10.31 | 10.05 | 10.55 | pass |

**xo_core** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| core_impedance | at least 350 kohm | 1573 | 1158 | 2215 | pass |

**xo_load** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| pin_capacitance_xin | 11.64 to 12.36 pF | 12 |  |  | pass |
| pin_capacitance_xout | 11.64 to 12.36 pF | 12 |  |  | pass |
| pin_balance | -0.5 to 0.5 % | 0 | 0 | 0 | pass |

**xo_reg** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| half_boost_amplitude | 0.3 to 0.7 V | 0.402 | 0.4478 | 0.3666 | pass |

**xo_squarer** (verdict PASS, extracted layout)

| Row | Limit | tt | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| squarer_duty | 45 to 55 % | 50.75 | 50.76 | 50.59 | pass |
| squarer_edges | 4 to 4 | 4 | 4 | 4 | pass |

**Drawn wiring against the estimate**: each row of xo32k_macro (the whole macro extracted as one) beside the same row of xo32k (every leaf extracted, estimated wire loads between the blocks).

| Row | tt macro | tt estimate | ss_0C macro | ss_0C estimate | ff_70C macro | ff_70C estimate |
|---|---|---|---|---|---|---|
| negative_resistance_with_crystal | 663.6 | 662.8 | 568.7 | 568.7 | 685.2 | 684 |
| amplitude_grows | 0.8372 | 0.8358 | 0.6954 | 0.6946 | 0.8549 | 0.8492 |
| amplitude_decays | 0.4901 | 0.4896 | 0.509 | 0.5095 | 0.4925 | 0.4936 |
| clock | -22.97 | -23.09 | -37.4 | -37.45 | 39.86 | 39.82 |
| supply_current | 0.454 | 0.4536 |  |  |  |  |

<!-- results end -->

## Getting started

On a fresh machine of this project's kind, two commands do the set-up:

```
make steady     # the main job: the steady bench at typical (CORNER=ss_0C or ff_70C for the others)
make check      # the measurement tests, then the whole sign-off
```

`make steady` runs the nominal case alone and prints its figures. On a clean clone at commit c37af55 it took 119 s of wall time with an empty HOME. The bench itself runs on one core and took 88 s of that in a separate run (`signoff sim signoff/xo32k.toml steady --corner tt --samples 0`), so the virtual environment, the netlists and the layouts take about 30 s. `make steady SAMPLES=10` adds the ten fixed-seed mismatch samples of the steady rows, eleven runs in all.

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
