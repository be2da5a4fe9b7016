# gomquartzpierce

gomquartzpierce is a 32.768 kHz crystal oscillator hard macro for the real-time clock of a low-power microcontroller on SKY130. It is a balanced Pierce oscillator: an NMOS pair in weak inversion drives a quartz tuning fork that floats between the two drains (XIN and XOUT), each drain drives the opposite gate through a MIM capacitor, and each gate is biased from its own drain through 20 Mohm of res_xhigh_po. The tail is split in two halves joined by 12 pF in parallel with 4 Mohm. At 32.768 kHz that source coupling gives the phase lead that keeps the negative resistance above 350 kohm with the crystal's own shunt capacitance across the pins, while at low frequency it degenerates the pair so it can't latch or relax. An amplitude regulator trims the tail once the oscillation has grown, and a hysteretic comparator squares the pin signal into a CMOS clock.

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
        xo_load: 12 pF on each pin       drive xo_squarer)        +-------------+
        crystal off chip between XIN and XOUT
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| XIN, XOUT | analog | crystal pins |
| IREF | analog input | 20 nA reference current sourced into the pin |
| EN | input | enable, high to run. It is also the only reset of the clock qualifier that follows, so EN must be low whenever VDD is below 1.62 V (drive it from the power-on and brown-out reset, never tie it high). |
| CLK | output | 32.768 kHz clock from a sky130_fd_sc_hd__buf_2 |

READY, from the clock qualifier xo_ctrl, is not built yet.

## Results

Every figure below is from the schematics (no block is drawn yet), simulated by `signoff run signoff/xo32k.toml` on 2026-12-22. Corners are tt (1.8 V, 27 C), ss_0C (1.62 V, 0 C, resistors and capacitors high) and ff_70C (1.98 V, 70 C, low).

| Row | Limit | tt | ss_0C | ff_70C |
|---|---|---|---|---|
| clock_typical, clock (frequency error, ppm) | within 100 ppm | -22.6 | -38.0 | +43.0 |
| supply_current (uA) | at most 0.8 uA at tt | 0.461 | | |
| supply_current_stretch (uA) | at most 0.5 uA at tt | 0.461 | | |
| negative_resistance, core impedance (kohm) | at least 350 kohm | 1467 | 1091 | 2096 |
| negative_resistance_with_crystal (kohm) | at least 350 kohm | 862 | 697 | 1006 |
| amplitude_grows, from 0.3 V over the last 50 of 100 cycles (%) | at least 0 | 1.01 | 0.86 | 1.03 |
| amplitude_decays, from 0.7 V over the last 50 of 100 cycles (%) | at least 0 | 0.45 | 0.47 | 0.46 |
| drive_power (uW) | at most 0.1 uW | 0.050 | 0.061 | 0.040 |
| duty_cycle (%) | 40 to 60% | 50.6 | 50.6 | 50.6 |
| duty_cycle_mismatch, 30 samples (%) | 40 to 60% | 48.5 to 52.1 | | |
| core_stability, residual after a kick (%) | at most 10% | 0.000 | 0.14 | 0.000 |
| common_mode_stability, overshoot (%) | at most 25% | 0.84 | 0.77 | 0.91 |
| power_up_start, growth from a 1 mV kick (%) | at least 1% | 16.7 | 13.9 | 19.9 |
| startup_time, startup_settling, model_agreement, supply_shift | | not built | | |
| logic_bench, logic_reset, logic_routed, logic slack | | not built | | |

The negative-resistance rows ask for the extracted core. They are met on the schematic only, and stand on the pending list with the layout. The frequency error is the end farther from zero of two 100-cycle runs that bracket the regulated amplitude (0.3 V growing, 0.7 V decaying). It is fitted through the pin crossings once the clock is shown to have an edge for every cycle, and a reference crystal on the same time steps removes the integration error. The clock's own edges carry 17 to 25 ppm of numerical jitter over 50 cycles against the pins. Supply current is the larger of the two, which is the one near 0.3 V, where the regulator still gives the full tail. Everything not yet met or built is in signoff/pending, which `make check` prints.

## Getting started

On a fresh machine of this project's kind, two commands do the set-up:

```
make steady     # the main job: the steady bench at typical (CORNER=ss_0C or ff_70C for the others)
make check      # the measurement tests, then the whole sign-off
```

`make negres`, `make stability`, `make duty` and `make powerup` run the other benches at one corner, and `make squarer-tb` runs the squarer alone outside sign-off.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on signoff/pending. |
| ngspice | every bench |
| xschem | netlists the leaf cells into build/xschem |
| sky130A under $PDK_ROOT | devices, models and the hd standard cells |
| Python 3 with venv | measurement code; numpy, scipy and pytest come from PyPI into build/venv (requirements.txt) |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells xo_core, xo_load, xo_bias, xo_reg, xo_squarer |
| spice | the top, xo32k, with the estimated wire loads |
| benches | the bench fixture, one deck for each bench, their post scripts, and blocks/ for block testbenches |
| measure | measurement code of the benches |
| tests | tests of the measurement code, and the bare-crystal check of the benches' time steps |
| signoff | the configuration, the copy of the locked rows, and the pending list |
| doc | design review table and design failures |
