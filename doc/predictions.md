# cmbias predictions

`longem predict cmbias` predicts the committed core from the device tables at the fifteen corner and temperature points of the specification. It solves the operating point of every node of the netlist, forms the loop gain from the small-signal node equations, and prints `iout_ua`, `gm1_us`, `gm1rs`, `tail_vds_v`, `isupply_ua` and `pm_deg` for each point. `--corner` and `--temp` pick one point. `longem startup cmbias` prints the start-up conditions at the same points. Both run the proofs of the bias core model first and refuse to run when one fails.

## Operating point

The core is solved as ngspice would solve it, from the device list that also writes `netlist/cmbias.spice`. Each transistor draws its current from its table at its own width, length and terminal voltages, RS and RZ take their resistance from the resistor tables at the point's corner, and CC is open. VDD is the corner's supply and IOUT is held at 0.6 V, as in the `dc` bench. Newton's method solves the KCL of every inner node at all fifteen points at once, with the Jacobian from the tables' gm, gds and gmb, steps of at most 0.1 V and at most 200 iterations. It stops when no node moves by more than 0.1 uV. The square law only seeds it: VBN is set where M1's table gm equals 2√K(√K − 1)/RS, which the model derives for our core, and the other nodes follow from that current.

Below the tables' least |VDS|, the first point of their VDS axis above 0 (2.5 mV), a transistor is taken as a resistor through the origin, with the current and gm that the table gives at that point scaled down linearly. In the committed core only the start-up inverter runs there (MS1 at the points where `su` stays within 2.5 mV of VSS in the running core, and MS2 with `su` near VDD while the core is off). The solution is then checked against the tables, and a transistor whose point the lookup refuses stops the command.

That floor was 40 mV until the tables were given fine VDS steps near 0 ("Device tables", section "Transistors"). With K = 8 at the slow corner and -40 C, the OTA input pair runs in triode at 32 mV (MA1) and 13 mV (MA2), and the straight line from 40 mV put the tail 2.2 mV low, the VDS of the pair 2.5 to 3.2 mV high and the loop gain 1.2 dB low. `test_triode_operating_point_against_ngspice` and `test_triode_loop_against_ngspice_tian` hold that point to an ngspice operating point and to Tian's probe, on the netlist that `longem views cmbias --designs tests/cases/k8` writes. Their bounds are 0.2% on IOUT, 0.5 mV on VBN, the tail and the VDS of MA1 and MA2, 0.3 dB on the loop gain at 1 Hz, 2° on the phase margin and 5% on the crossing.

| Figure | ngspice | 40 mV floor | 2.5 mV floor |
|---|---|---|---|
| VDS of MA1 | 31.59 mV | 34.83 mV | 31.59 mV |
| VDS of MA2 | 13.29 mV | 15.79 mV | 13.29 mV |
| IOUT | 4.3244 uA | 4.3140 uA | 4.3243 uA |
| VBN | 789.10 mV | 788.84 mV | 789.10 mV |
| tail | 153.52 mV | 151.34 mV | 153.53 mV |
| Loop gain at 1 Hz | 12.20 dB | 10.96 dB | 12.26 dB |
| Phase margin | 122.1° at 297 kHz | 116.6° at 233 kHz | 122.7° at 301 kHz |

The 40 mV column was read with the code and tables of commit bd6ef16, and the other two at bd6ef16 with the uncommitted changes that brought in the new VDS axis.

## Loop gain

Every transistor of the netlist enters the node equations with its gm, gds, gmb and capacitances from its table, at its operating point. Cgs and Cgd are the table's, Cgb is Cgg less both, and Cdb is Cdd less Cgd. RS, RZ (as one resistor of all its segments) and CC come from the passive tables. The loop is broken as the `loop` bench breaks it, by Tian's probe in series with the OTA output. Every transistor with a diffusion on `pg` and its gate elsewhere (MA2, MA4 and MS3) has that terminal moved to the probe's driver side, and CC stays on `pg`. The two probe runs are solved with numpy at 20 points a decade from 1 Hz to 1 GHz, and the phase margin is taken as the specification defines `pm_deg`.

The prediction leaves out the wiring capacitance of the layout, so it is the margin of the schematic. The sizing step will add the wiring capacitances of `pg`, `d2` and `da` from an extraction of the core. It also leaves out the source junctions, which the tables do not hold, and the resistors' capacitance to the substrate (the kit gives about 0.1 fF/um² of poly to substrate).

## Marks against the specification

`longem predict` reads the rows of `signoff/cmbias.limits.toml` (or of the file given with `--limits`) that hold over corners and temperature, which are the rows without `samples`. Each predicted figure below is marked against every such row of its figure.

| Predicted figure | Row | Figure of the row |
|---|---|---|
| `iout_ua` | `iout` | `dc.iout_ua` |
| `isupply_ua` | `supply` | `dc.isupply_ua` |
| `pm_deg` | `pm` | `loop.pm_deg` |

A row marks a point only when the point's corner is among the row's `corners` and its temperature among its `at.temp`, where the row gives them. A value exactly at a limit meets it, as sign-off reads `min` and `max`, and a figure that is NaN or absent misses. A figure that misses gets a mark at the end of its line (`iout_ua = 0.845073  # miss: iout needs at least 1 uA`), and the last line names every miss by row, figure and point, or reads `# no misses`. The command exits with 1 when there is a miss and with 2 when it refuses its input. It refuses a limits file that is missing or not TOML, a row without a name or a figure, a limit that is not a number, a row with neither `min` nor `max`, and a marked figure that has no row over corners and temperature.

Note that `iout_ua` and `isupply_ua` are the operating point that Newton's method reaches from the square-law seed, while the dc rows read the core after VDD is swept up from 0 V. The two agree only when the core starts into that point, which `longem startup cmbias` checks on its own.

The committed core has no miss. We ran the two variants in `tests/cases` through the command with the prediction of commit bd6ef16, and both exit with 1.

| Variant | Least IOUT (uA) | Least phase margin | `iout` misses | `pm` misses | `supply` misses |
|---|---|---|---|---|---|
| K = 2 (`tests/cases/k2`) | 0.728 at slow, -40 C | 12.7° at fs, 27 C | 8 | 14 | 0 |
| RS of two segments (`tests/cases/rs_double`) | 0.784 at slow, -40 C | 17.7° at fast, 125 C | 5 | 9 | 0 |

RS drawn as one segment of twice the length gives the same misses.

## Comparison with ngspice

We compared the prediction with `signoff sim signoff/cmbias.toml dc --schematic` for IOUT and the supply, and with `signoff sim signoff/cmbias.toml op --schematic --at temp=-40,27,125` for gm1, the sum of M1's four `@m[gm]` values that the `op` bench prints. Both simulations and `longem predict cmbias` ran at commit dabb8f9, and the prediction was the same to the printed digit at b3c64a8. The ratio is the simulated figure over the predicted one.

| Point | IOUT predicted (uA) | IOUT simulated (uA) | Ratio | Supply predicted (uA) | Supply simulated (uA) | Ratio | gm1 predicted (uS) | gm1 simulated (uS) | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.2383 | 2.2384 | 1.0000 | 14.737 | 14.738 | 1.0000 | 134.30 | 134.30 | 1.0000 |
| tt, 27 C | 2.7385 | 2.7385 | 1.0000 | 18.042 | 18.042 | 1.0000 | 131.14 | 131.14 | 1.0000 |
| tt, 125 C | 3.5061 | 3.5062 | 1.0000 | 23.126 | 23.127 | 1.0000 | 128.72 | 128.72 | 1.0000 |
| slow, -40 C | 1.8995 | 1.9001 | 1.0003 | 12.503 | 12.510 | 1.0006 | 117.74 | 117.63 | 0.9991 |
| slow, 27 C | 2.3099 | 2.3089 | 0.9996 | 15.206 | 15.204 | 0.9999 | 115.05 | 114.97 | 0.9993 |
| slow, 125 C | 2.9428 | 2.9399 | 0.9990 | 19.372 | 19.359 | 0.9993 | 113.14 | 113.11 | 0.9997 |
| fast, -40 C | 2.7384 | 2.7366 | 0.9994 | 18.048 | 18.035 | 0.9993 | 156.23 | 156.38 | 1.0010 |
| fast, 27 C | 3.3790 | 3.3797 | 1.0002 | 22.301 | 22.300 | 1.0000 | 152.39 | 152.50 | 1.0007 |
| fast, 125 C | 4.3591 | 4.3639 | 1.0011 | 28.783 | 28.811 | 1.0010 | 149.13 | 149.19 | 1.0004 |

Every ratio lies between 0.999 and 1.0011, far inside 0.8 to 1.25. The schematic and the tables use the same kit models. At the three corners of nominal resistance (tt, sf and fs) the `op` bench and the prediction give the same RS voltage to the printed digit at every temperature, and the residue of up to 0.11% comes only at the slow and fast corners, whose resistor and capacitor corners are high and low. We have not traced it. VBN differs by at most 1.2 mV (slow, -40 C). The extracted netlist adds wiring and junction capacitance, which moves no DC figure, so the `pred_iout` and `pred_gm1` rows should see similar ratios once the `predict` bench exists.

The `loop` bench now measures the margin on the extracted netlist ("cmbias design notes", section "Loop gain"), but the `predict` bench that holds the prediction against it is not built yet, so the `pred_pm` row stands on the pending list. One comparison exists. `test_loop_against_ngspice_tian` in `tests/test_predict.py` runs Tian's probe in ngspice on the committed netlist at typical and 27 C, with MA2, MA4 and MS3 moved to the driver side as above, and holds the prediction to it within 5° and 20%. Its deck, run once outside the test at commit dabb8f9 to print the figures, gave 102.6° at 1.91 MHz and a gain margin of 11.7 dB. The prediction is 104.9° at 1.89 MHz and 15.6 dB. The phase margin and the crossing agree within 2.3° and 1.2%, and the gain margin does not. We have not found the cause of the 3.9 dB. The gain margin is not a figure of the prediction, but the missing capacitances named above are where we will look first.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 115.8° at 2.53 MHz | 104.9° at 1.89 MHz | 95.1° at 1.60 MHz |
| slow | 121.8° at 3.19 MHz | 117.0° at 1.79 MHz | 107.0° at 1.34 MHz |
| fast | 100.7° at 2.38 MHz | 88.7° at 2.11 MHz | 78.2° at 1.94 MHz |
| sf | 120.3° at 3.36 MHz | 112.5° at 2.15 MHz | 102.8° at 1.74 MHz |
| fs | 105.3° at 1.94 MHz | 94.0° at 1.65 MHz | 84.5° at 1.45 MHz |

The predicted margins run from 78.2° to 121.8°, with the crossing between 1.34 and 3.36 MHz. The design notes give 75.8° to 117.7° and 1.35 to 3.42 MHz for the schematic from their prototype probe decks ("cmbias design notes", section "Compensation").

The figures in the two tables above were predicted with the 40 mV floor. With the present tables, at bd6ef16 with the changes of the new VDS axis, they move by at most one in their last printed digit. The supply moves by up to 0.008% and the phase margin by up to 0.05°.

## Start-up

The notes' helper ("Voltage Reference Circuits", section "Start-up Circuit") must conduct from VDD through a diode-connected PMOS, the helper M5 and M1, so it needs VTH1 + VTH5 + |VTH3| below VDD. We take the thresholds from the tables with each device diode-connected at its threshold: VTH1 of M1's unit, VTH3 of the M3 unit, and VTH5 of M1's unit with its source at VTH1. The tables stop at a VSB of 0.4 V, so VTH5 is read there and is a lower bound. The sum is above VDD at 12 of the 15 points, by up to 0.80 V at the slow corner and -40 C, so the tool rejects that helper. It is below VDD only at 125 C at the tt, fast and fs corners.

Our helper senses VBN with the inverter MS1 and MS2 and pulls `pg` down with MS3. With VBN at 0 V the inverter output `su` must stand at least 0.2 V above the threshold of MS3, read with `pg` where the mirror starts to conduct (VDD less the threshold of M4). In the running core `su` must stay at least 0.1 V below that threshold. Both hold at every point.

| Point | VTH1 + VTH5 + \|VTH3\| (V) | VDD (V) | Notes' helper, on (V) | Sensed helper, on (V) | `su` running (mV) | Sensed helper, off (V) |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.739 | 1.2 | -0.539 | +0.407 | 0.08 | +0.491 |
| tt, 27 C | 1.492 | 1.2 | -0.292 | +0.467 | 0.64 | +0.431 |
| tt, 125 C | 1.129 | 1.2 | +0.071 | +0.555 | 2.37 | +0.341 |
| slow, -40 C | 1.879 | 1.08 | -0.799 | +0.260 | 0.00 | +0.519 |
| slow, 27 C | 1.631 | 1.08 | -0.551 | +0.320 | 0.02 | +0.459 |
| slow, 125 C | 1.269 | 1.08 | -0.189 | +0.408 | 0.40 | +0.371 |
| fast, -40 C | 1.600 | 1.32 | -0.280 | +0.554 | 1.45 | +0.462 |
| fast, 27 C | 1.352 | 1.32 | -0.032 | +0.614 | 3.10 | +0.400 |
| fast, 125 C | 0.986 | 1.32 | +0.334 | +0.702 | 5.84 | +0.310 |
| sf, -40 C | 1.822 | 1.2 | -0.622 | +0.449 | 0.01 | +0.449 |
| sf, 27 C | 1.574 | 1.2 | -0.374 | +0.509 | 0.14 | +0.389 |
| sf, 125 C | 1.206 | 1.2 | -0.006 | +0.597 | 1.18 | +0.301 |
| fs, -40 C | 1.651 | 1.2 | -0.451 | +0.366 | 0.52 | +0.532 |
| fs, 27 C | 1.403 | 1.2 | -0.203 | +0.426 | 1.63 | +0.471 |
| fs, 125 C | 1.041 | 1.2 | +0.159 | +0.513 | 3.85 | +0.382 |

A margin is positive when its condition is met. The least margins of our helper are +0.260 V on (slow, -40 C) and +0.301 V off (sf, 125 C). The `op` bench gave `su` of 0.63 mV at typical and 27 C and 5.8 mV at fast and 125 C, against 0.64 and 5.84 mV here. With the 40 mV floor the prediction was 0.74 and 6.34 mV. At typical and 27 C `su` still lies below the tables' 2.5 mV, where the linear triode model stands in. The inverter's static current is part of the predicted supply, as MS2 is in the device list.

## Evaluation time

The sizing will evaluate the model thousands of times, so the evaluation is built to run once per trial at all fifteen points. Building the model costs about 2 s for the proofs and a few seconds more to read the tables and fit one stacked spline for each transistor size, once per process. After that, one evaluation solves the operating point, the loop gain and the figures at the fifteen points.

We timed the whole command `longem predict cmbias` with one core pinned, five runs after a warm-up, at commit b3c64a8. The median was 8.00 s of wall time and 8.00 s of CPU, with a peak of 378 MB. Of that, the proofs take about 2.2 s and the rest goes to reading the thirty transistor tables and fitting the stacked splines of the seven transistor sizes. `longem predict cmbias --repeat 20` then times twenty more evaluations of the fifteen points in the same process. Three such calls gave medians of 0.096, 0.098 and 0.102 s of CPU for one evaluation. A search of 1000 trials at fixed sizes would therefore spend about two minutes evaluating, and each new transistor size costs one more spline fit, about 0.5 s, once per process.

With the finer VDS axis (bd6ef16 with its uncommitted changes) the whole command took a median of 8.96 s and peaked at 447 MB, 1.18 times the 7.59 s of bd6ef16 itself, in alternate runs on one pinned core of a machine that other jobs shared. The difference is the larger tables, whose splines have 43 points along VDS instead of 34. We have not timed `--repeat` on the new tables.
