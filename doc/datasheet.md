# gomquartzpierce datasheet

Every figure below comes from ngspice on transistors. Unless a section says otherwise, xo_core and xo_reg are their extracted layouts (capacitance only) and the other blocks their schematics with estimated wire loads. Each section names the run behind its figures and the generated record that holds the full set.

## Crystal

The core is designed for a tuning fork of 70 kohm ESR, 3 fF motional capacitance and 1.5 pF shunt capacitance C0, cut for a 6 pF load. The shunt capacitance is what limits the crystals that it can start, because C0 sits across the pins in parallel with the core and cuts the negative resistance that the crystal's ESR meets. We keep a start-up margin of five, so the largest ESR is a fifth of the negative resistance with C0 and the pads across the pins, at start-up bias:

| C0 (pF) | ESR max at tt (kohm) | ESR max at ss_0C (kohm) | ESR max at ff_70C (kohm) | ESR max at every corner (kohm) |
|---|---|---|---|---|
| 1.0 | 166 | 135 | 186 | 135 |
| 1.5 | 136 | 115 | 143 | 115 |
| 2.0 | 112 | 99 | 112 | 99 |

The bench crystal (70 kohm, 1.5 pF) therefore starts with a margin of 8.2 at the weakest corner, ss_0C. The curve below runs C0 from 0.5 to 3.0 pF. The negative resistance with C0 stays above the specification's 350 kohm up to 3.0 pF at every corner. It falls fastest at ff_70C, which becomes the weakest corner at 3.0 pF. With the reference 20% low the ss_0C figure falls to 312 kohm at 3.0 pF.

![Negative resistance with C0 against C0 at tt, ss_0C and ff_70C](negres_c0.png)

Source: `make crystal-table` at commit 0440770, which runs `signoff sim signoff/xo32k.toml negres --corner tt,ss_0C,ff_70C --samples 0 -j 1 --out build/crystal_table/run --at c0_pf=0.5,...,3.0` (record: Crystal shunt capacitance and ESR). Extracted xo_core and xo_reg.

## Standby

With EN low the macro draws leakage only. The off bench holds EN low for 1 ms from the operating point and averages the macro's own supply pin over the second half:

| Corner | Supply current with EN low (nA) | Highest level of CLK (V) |
|---|---|---|
| tt | 0.11 | 4.7e-9 |
| ss_0C | 0.066 | 3.3e-9 |
| ff_70C | 4.1 | 3.6e-8 |

Note that this current leaves out the reference. With EN low, xo_bias pulls IREF to VSS through a switch, so the 20 nA that the system sources into IREF is sunk to VSS and not switched off. If those 20 nA matter in standby, the system must disable its reference along with EN.

Source: the results table (gomquartzpierce, section Results), from `make check` at commit 9609d24, rows disabled_current and disabled_clock. Extracted xo_core and xo_reg.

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

The tt figures at 1.62 and 1.98 V are those of the crossings tt_1v62 (9.43 and -23.15 ppm) and tt_1v98 (14.12 and -22.54 ppm), run on the same netlists. The supply moves the frequency by at most 5.4 ppm at a fixed starting amplitude, while the amplitude itself moves it by 23 to 47 ppm between the two runs. So the clock's shift over the supply depends mostly on how the regulated amplitude follows the supply, which these runs do not settle. The stretch row supply_shift (2 ppm) waits for the model bench.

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

## Start-up on transistors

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

The envelope settles inside the 0.3 to 0.7 V window with no squegging (its spread over the last 0.1 s is 0.04%), and reaches 90% well inside the specification's 1.5 s, which the model bench will judge. The growth rate is below the 38.6 per second that (R - Rm)/(2 Lm) gives for the negative resistance with C0 of 678 kohm. We expect the pair to be slightly compressed already at 50 mV, in which case the rate from 1 mV is higher and the extrapolation errs on the long side. The frequency is taken from the pins' zero crossings and corrected for the trapezoidal rule's known phase lag at the run's own steps, and it lies between the steady bench's two runs at tt. The model's start-up rows (startup_time, startup_settling) will be compared with this run.

Source: `make startup-transistor` at commit 23d867c, which runs `signoff sim build/startup_transistor/startup.toml startup_transistor --corner tt --samples 0 -j 1 --out build/startup_transistor/run` (record: Start-up on transistors). Extracted xo_core and xo_reg.
