# cmbias predictions

`longem predict cmbias` predicts the committed core from the device tables at the fifteen corner and temperature points of the specification. It solves the operating point of every node of the netlist, forms the loop gain from the small-signal node equations, and prints `iout_ua`, `gm1_us`, `gm1rs`, `tail_vds_v`, `isupply_ua` and `pm_deg` for each point. It also follows VDD up from 0 V as the `dc` bench does, prints the IOUT and supply of the point that power-up reaches, counts the operating points, and marks every figure that misses the specification. `--corner` and `--temp` pick one point. `longem startup cmbias` prints the start-up conditions at the same points. Both run the proofs of the bias core model first and refuse to run when one fails.

## Operating point

The core is solved as ngspice would solve it, with the devices and nets of `netlist/cmbias.spice` and the sizes of the parameters. Each transistor draws its current from its table at its own width, length and terminal voltages, RS and RZ take their resistance from the resistor tables at the point's corner, and CC is open. VDD is the corner's supply and IOUT is held at 0.6 V, as in the `dc` bench. Newton's method solves the KCL of every inner node at all fifteen points at once, with the Jacobian from the tables' gm, gds and gmb, steps of at most 0.1 V and at most 200 iterations. It stops when no node moves by more than 0.1 uV. The square law only seeds it: VBN is set where M1's table gm equals 2√K(√K − 1)/RS, which the model derives for our core, and the other nodes follow from that current.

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

The 40 mV column was read with the code and tables of commit bd6ef16, and the other two at bd6ef16 with the uncommitted changes that brought in the new VDS axis (committed as a191f6a). The tests still pass within their bounds with the tables of the present grid, whose VSB axis reaches 0.6 V.

Below the tables' least VGS of 0 V, which a device on the off side of the OTA pair reaches while VDD rises, the current falls on exponentially at the gm/ID of the table's edge, as in weak inversion, instead of holding at its value there.

## Power-up path

ngspice's `dc` bench ramps VDD up from 0 V in steps of at most 10 mV and starts each step from the last, so it ends in the operating point that the chip powers up into. (Until the ramp replaced it, the bench swept VDD with a dc analysis, which sign-off's HSPICE mode solves afresh at every point with gmin and source stepping. The table of the section "Power-up against the dc bench" was made with that sweep, and the ramp gives the short-mirror case's nine values of tt, slow and fast again.) `longem predict` follows the same path at all fifteen points at once. It starts with every node at 0 V and VDD at 0 V, steps VDD through every multiple of 10 mV up to the corner supply, and solves each step by Newton's method from the last solution, with at most 20 iterations a step. A step that does not converge is tried again from the last solution in halves, down to 10 mV/16, as a simulator steps its sources. IOUT is held at 0.6 V throughout, so MOUT conducts backwards into VDD while VDD is below 0.6 V. Its body is then forward-biased, below the tables' VSB axis, and its current rises there at the edge's gmb/ID, as it falls below the VGS axis at the edge's gm/ID.

Some sizings have a fold on the path. The branch that starts at the near-zero state ends at a supply where the start-up helper takes over, and no nearby state exists above it, so every halving fails. (A damping of steps that turn back and a looser current tolerance were tried against this first and did not help, so neither was kept.) The simulator jumps there to whatever state lies beyond. The path does the same when the cut of the section "Other operating points", run at that supply, finds exactly one operating point, and it goes on from there. With two or more it is lost, because which one a simulator lands on is not known. The stuck points are cut together, once the others have reached their supply or stuck too. `tests/cases/powerup_fold`, a sizing from the search, folds at 12 of the 15 points near 0.4 V. At typical and 27 C its power-up IOUT is held to ngspice's sweep in `test_path_jumps_a_fold_to_the_one_state_beyond`.

Each point prints `iout_powerup_ua` and `isupply_powerup_ua` at the end of the path, and `powerup`, which is `intended` when the power-up IOUT lies within 1% of `iout_ua`, and `other` when it does not. The path is lost at a point, and `powerup` reads `lost` with NaN figures and a line that gives the reason, when a step does not converge even at the finest step and the cut there does not give exactly one state, when a step's solution lies next to flagged points of a table (the lookup's own refusal), or when the end of the path falls outside the tables. A lost point is never given the intended figures.

The committed core powers up into its intended point at all fifteen points. The short-mirror case (`tests/cases/powerup_short_mirror`, the committed core with M4 and MOUT at L = 0.4 um, so that M3 follows) powers up elsewhere at 14 of the 15 points, into a point of 52 to 165 uA. Only at fs and 125 C does it reach its intended point. Newton's method from the square-law seed gives 2.82 uA at typical and 27 C, which is why the prediction alone accepted the case before the path existed.

## Other operating points

The model also solves from three fixed seeds, each at the corner supply: the zero state (`pg` at VDD, VBN and the other NMOS gates at VSS), the square-law seed of the intended point, and a high-current seed with `pg` at 0.1 V and VBN 0.1 V below VDD. Seeds alone can miss a point whose basin none of them lies in, so the model also cuts the loop at `pg`. With `pg` held, every other node follows from it alone (VBN from M3 into the diode M1, `d2` from M4 against M2 and RS, the OTA's inner nodes and `su` from those), so the core's operating points are exactly the zeros of the current that the rest of the circuit draws from `pg`. `pg` is swept from VDD down to 0 V in 10 mV steps, each solve seeded from the last, and the state on either side of every sign change seeds a full Newton solve. Two solutions are distinct when a node differs by more than 1 mV. Each point prints `operating_points`, the number of distinct solutions, and `iout_points_ua`, the IOUT of each in ascending order, and names any fixed seed that did not converge. A point where the cut does not converge counts as a miss, because its count could be short.

The committed core has one operating point at every point. The zero seed never converges, because there is no zero state to converge to. With `pg` held anywhere from VDD down to the intended point, the current drawn from `pg` stays positive, so `pg` keeps falling. It comes closest to zero at about 79 nA at typical and 27 C, with `pg` near 0.79 V, where the start-up inverter trips and MS3 lets go of `pg`. Below that point MA2 alone pulls `pg` down with the OTA's tail current, while MA1 and the loads are still off. Newton's method cycles around that near-zero instead of converging. An ngspice run outside the repository at commit bd6ef16 agreed: from every zero seed it tried (`pg` at VDD and VBN at 0 V, every node seeded, MS3's gate tied to VSS, and a sweep with MS3 removed) it landed on the intended point, because the OTA alone starts the loop at DC in these models.

The short-mirror case has three operating points at every point. At typical and 27 C the model gives 2.82, 22.2 and 93.3 uA at commit 494c7c3, and ngspice, run from `.nodeset` at each of the model's solutions, holds them at 2.825, 22.22 and 92.80 uA (`test_case_operating_points_hold_in_ngspice`).

- The intended point at 2.8 uA has every device saturated and the OTA input pair in weak inversion, with a differential gain of about 47 and a loop gain of 261 at 1 Hz.
- The middle point at 22 uA is unstable. MA1, whose gate is `d2` at 1.11 V, has left saturation, and so has M4. The loop gain there is -60, in positive feedback, so the point has a pole in the right half plane and separates the basins of the other two.
- The high-current point at 93 uA is stable. VBN at 1.06 V asks the tail MA5 for more than the 2/2 um PMOS loads can give, so MA5 falls into triode with the tail at 0.233 V, and the input pair sits in triode 8 to 10 mV above it. The OTA's gain falls from about 47 to 0.012 from `d2` and 0.036 from VBN, more than 60 dB lost, and `pg` rests at the OTA's lowest output of 0.244 V. With a fixed gate drive of about 0.96 V, the short PMOS (five times the W/L of the committed 4/2 um unit, and 72 mV lower VTH) drive M3 and M4 into triode, which holds VBN high and the OTA stuck. The loop gain is -0.083, so 1 + T stays positive and the point holds.

These device figures come from ngspice operating points of the schematic at typical and 27 C, run outside the repository at commit bd6ef16. The same runs showed that the intended point cannot be reached from the sweep at all. On the way up the core follows the high branch from 0.40 V on. The intended and middle points appear together at a fold between 0.82 and 0.84 V, unconnected to it, and a sweep up to 1.32 V and back down stays on the high branch both ways. A core brought to the intended point and swept down drops to the high branch at 0.82 V. A transient ramp of VDD over 10 us and over 1 ms also settles at 92.77 uA.

## Loop gain

Every transistor of the netlist enters the node equations with its gm, gds and gmb and its charge matrix from the tables, at its operating point. The matrix is BSIM4's own, with the bulk as reference, so the drain and source rows are not the transposes of the gate row ("Device tables", section "Transistors"). In saturation the gate hardly sees the drain (Cgd is little more than the overlap) while the drain follows the gate, and a model that stamps one Cgd both ways misses that. Each row is stamped as a capacitive current from its terminal to the bulk, controlled by the other terminals' voltages to the bulk, and the bulk carries what the other three draw.

The junctions come from the geometry that the netlist gives. The schematic netlist that `longem predict`, `longem compensate` and the search read gives no drain or source area, so their junctions are the tables' own, which is only the gate-edge part. A netlist that gives `AD`, `AS`, `PD` and `PS` on a transistor gets the junctions of that geometry, from the tables' coefficients of area and perimeter at the junction's reverse bias. The extracted netlist carries the drawn diffusion, 0.29 um past the gate on both sides of every unit.

RS and RZ are drawn segment by segment. Each segment is its share of the resistor's table resistance, with the kit's capacitance to the substrate at both of its ends (0.41 fF for a 0.69 x 10.1 um segment at nominal capacitance), read from the kit's model text ("Device tables", section "Passives"). The 34 ends of RZ's 17 segments of 9.65 um put about 13 fF along the zero resistor. CC comes from the MIM table. The wiring of the target is a capacitance to VSS on `pg`, `d2` and `da`.

The loop is broken as the `loop` bench breaks it, by Tian's probe in series with the OTA output. Every transistor with a diffusion on `pg` and its gate elsewhere (MA2, MA4 and MS3) has that terminal moved to the probe's driver side, and CC stays on `pg`. The two probe runs are solved with numpy at 20 points a decade from 1 Hz to 1 GHz, and the phase margin is taken as the specification defines `pm_deg`.

### Against Tian's probe

`benches/cmbias/loopmodel.py` solves a design with the model and runs Tian's probe in ngspice on the same schematic netlist with the same wiring, each point started by `.nodeset` at the model's solution so that both sides measure the same operating point. `--diffusions` gives every transistor its drawn junctions on both sides. The table holds the committed core with the target's wiring (`python benches/cmbias/loopmodel.py`, run at commit 7f5e0b1). The old model's column is the model of commit aa1a195, which stamped one reciprocal Cgd, took Cgb and Cdb as differences and left the resistors' substrate capacitance out, run with the same script in a checkout of that commit.

| Point | Tian's probe | Gain margin | Model | Error | Gain margin error | Old model error | Old gain margin error |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 104.12° at 0.828 MHz | 13.49 dB | 104.19° at 0.831 MHz | +0.07° | -0.01 dB | +2.03° | +3.89 dB |
| tt, 27 C | 101.26° at 0.829 MHz | 13.57 dB | 101.33° at 0.832 MHz | +0.07° | -0.01 dB | +2.05° | +3.67 dB |
| tt, 125 C | 99.89° at 0.850 MHz | 13.39 dB | 99.97° at 0.852 MHz | +0.08° | -0.01 dB | +2.10° | +3.58 dB |
| slow, -40 C | 114.07° at 0.426 MHz | 18.26 dB | 114.18° at 0.427 MHz | +0.11° | +0.01 dB | +0.95° | +9.34 dB |
| slow, 27 C | 110.13° at 0.469 MHz | 16.02 dB | 110.28° at 0.473 MHz | +0.15° | -0.04 dB | +1.12° | +4.83 dB |
| slow, 125 C | 108.39° at 0.502 MHz | 15.21 dB | 108.54° at 0.508 MHz | +0.15° | -0.05 dB | +1.25° | +4.16 dB |
| fast, -40 C | 91.78° at 1.334 MHz | 12.80 dB | 91.84° at 1.338 MHz | +0.06° | -0.01 dB | +3.15° | +3.53 dB |
| fast, 27 C | 89.56° at 1.272 MHz | 12.87 dB | 89.66° at 1.272 MHz | +0.10° | 0.00 dB | +2.95° | +3.43 dB |
| fast, 125 C | 88.48° at 1.265 MHz | 12.66 dB | 88.61° at 1.263 MHz | +0.13° | +0.01 dB | +2.94° | +3.39 dB |
| sf, -40 C | 99.24° at 1.434 MHz | 11.94 dB | 99.11° at 1.442 MHz | -0.13° | -0.02 dB | +4.38° | +3.54 dB |
| sf, 27 C | 99.02° at 1.250 MHz | 12.32 dB | 98.99° at 1.257 MHz | -0.03° | -0.02 dB | +3.51° | +3.41 dB |
| sf, 125 C | 98.65° at 1.169 MHz | 12.47 dB | 98.65° at 1.174 MHz | 0.00° | -0.01 dB | +3.30° | +3.40 dB |
| fs, -40 C | 99.57° at 0.539 MHz | 15.79 dB | 99.66° at 0.540 MHz | +0.09° | -0.01 dB | +1.31° | +4.37 dB |
| fs, 27 C | 97.89° at 0.583 MHz | 15.32 dB | 97.99° at 0.584 MHz | +0.10° | -0.01 dB | +1.43° | +3.98 dB |
| fs, 125 C | 96.79° at 0.606 MHz | 14.74 dB | 96.89° at 0.607 MHz | +0.10° | -0.01 dB | +1.52° | +3.77 dB |

The model is now within 0.15° and 0.05 dB of the probe at all fifteen points, where the old one read 1 to 4.4° and 3.4 to 9.3 dB high. Without the wiring (`--wiring none`) the errors are -0.08 to +0.21° and -0.06 to +0.05 dB. With `--diffusions` they are -0.14 to +0.15° and -0.04 to +0.01 dB, and the drawn junctions take 0.96 to 1.62° off the margin, most at sf and fast, whose OTA is fastest. The three cases of the issue on the charge matrix:

| Case | Tian's probe | Model | Error | Old model |
|---|---|---|---|---|
| Short mirror (`tests/cases/powerup_short_mirror`), tt, 27 C, no wiring | 66.67° at 23.16 MHz, 1.68 dB | 64.08° at 23.74 MHz, 1.71 dB | -2.59°, +0.02 dB | 124.84° at 10.99 MHz, 6.20 dB |
| K = 8 (`tests/cases/k8`), slow, -40 C, no wiring | 122.85° at 0.304 MHz, 20.77 dB | 122.52° at 0.300 MHz, 20.46 dB | -0.33°, -0.31 dB | 122.66°, 22.89 dB |
| K = 8, slow, -40 C, target's wiring | 121.74° at 0.302 MHz, 14.67 dB | 121.42° at 0.299 MHz, 14.48 dB | -0.33°, -0.19 dB | 121.55°, 15.27 dB |

All three lie within 3° and 1 dB. The short mirror is the hard case. Its loop stays within about 1 dB of unity from 3 to 23 MHz (the ngspice study at commit 6d034d5 that found the case), so a small error in the non-dominant poles moves the crossing far, and the 2.6° that is left is what such an error costs there. We have not traced it further. The kit's drain and source series resistance, which the tables' operating-point capacitances do not see, is one candidate ("Device tables", section "Accuracy").

`test_short_mirror_loop_against_ngspice_tian`, `test_loop_against_ngspice_tian` and `test_triode_loop_against_ngspice_tian` in `tests/test_predict.py` hold the three schematic cases within 3° and 1 dB, and `test_drawn_diffusions_against_ngspice_tian` the committed core with drawn diffusions at typical within 0.5° and 0.2 dB. `tests/test_loopmodel.py` runs the K = 8 case with the target's wiring through the script.

## Marks against the specification

`longem predict` reads the rows of `signoff/cmbias.limits.toml` (or of the file given with `--limits`) that hold over corners and temperature, which are the rows without `samples`. Each predicted figure below is marked against every such row of its figure.

| Predicted figure | Row | Figure of the row |
|---|---|---|
| `iout_ua` | `iout` | `dc.iout_ua` |
| `isupply_ua` | `supply` | `dc.isupply_ua` |
| `pm_deg` | `pm` | `loop.pm_deg` |
| `iout_powerup_ua` | `iout` | `dc.iout_ua` |
| `isupply_powerup_ua` | `supply` | `dc.isupply_ua` |

A point whose `powerup` is not `intended` is a miss of its own, named `powerup`.

A row marks a point only when the point's corner is among the row's `corners` and its temperature among its `at.temp`, where the row gives them. A value exactly at a limit meets it, as sign-off reads `min` and `max`, and a figure that is NaN or absent misses. A figure that misses gets a mark at the end of its line (`iout_ua = 0.845073  # miss: iout needs at least 1 uA`), and the last line names every miss by row, figure and point, or reads `# no misses`. The command exits with 1 when there is a miss and with 2 when it refuses its input. It refuses a limits file that is missing or not TOML, a row without a name or a figure, a limit that is not a number, a row with neither `min` nor `max`, and a marked figure that has no row over corners and temperature.

The dc rows read the core after VDD is swept up from 0 V, so the power-up figures are the ones that the rows will see, and the solved figures are marked too, so that a design whose intended point misses is named even where it powers up elsewhere.

The committed core has no miss. We ran the two variants in `tests/cases` through the command at commit bd6ef16, before the power-up path existed, and again at commit 494c7c3, and both exit with 1. Both power up into their intended point at all fifteen points, so the power-up figures miss exactly where the solved ones do. The counts are of the run at 494c7c3.

| Variant | Least IOUT (uA) | Least phase margin | `iout` misses (solved, power-up) | `pm` misses | `supply` misses |
|---|---|---|---|---|---|
| K = 2 (`tests/cases/k2`) | 0.728 at slow, -40 C | 12.6° at fs, 27 C | 8, 8 | 14 | 0 |
| RS of two segments (`tests/cases/rs_double`) | 0.784 at slow, -40 C | 17.7° at fast, 125 C | 5, 5 | 9 | 0 |

RS drawn as one segment of twice the length gives the same misses. The short-mirror case misses `powerup` at 14 points and `supply` at every one of them.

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

The `loop` bench now measures the margin on the extracted netlist ("cmbias design notes", section "Loop gain"), but the `predict` bench that holds the prediction against it is not built yet, so the `pred_pm` row stands on the pending list. One comparison exists. `test_loop_against_ngspice_tian` in `tests/test_predict.py` runs Tian's probe in ngspice on the committed netlist at typical and 27 C, with MA2, MA4 and MS3 moved to the driver side as above, and holds the prediction to it within 5° and 20%. Its deck, run once outside the test at commit dabb8f9 to print the figures, gave 102.6° at 1.91 MHz and a gain margin of 11.7 dB. The prediction is 104.9° at 1.89 MHz and 15.6 dB. The phase margin and the crossing agree within 2.3° and 1.2%, and the gain margin does not. The gain margin is not a figure of the prediction. Its 3.9 dB came from the reciprocal Cgd and the missing substrate capacitance of the resistors, which the model now carries (section "Loop gain").

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 115.8° at 2.53 MHz | 104.9° at 1.89 MHz | 95.1° at 1.60 MHz |
| slow | 121.8° at 3.19 MHz | 117.0° at 1.79 MHz | 107.0° at 1.34 MHz |
| fast | 100.7° at 2.38 MHz | 88.7° at 2.11 MHz | 78.2° at 1.94 MHz |
| sf | 120.3° at 3.36 MHz | 112.5° at 2.15 MHz | 102.8° at 1.74 MHz |
| fs | 105.3° at 1.94 MHz | 94.0° at 1.65 MHz | 84.5° at 1.45 MHz |

The predicted margins run from 78.2° to 121.8°, with the crossing between 1.34 and 3.36 MHz. The design notes give 75.8° to 117.7° and 1.35 to 3.42 MHz for the schematic from their prototype probe decks ("cmbias design notes", section "Compensation").

The figures in the two tables above were predicted with the 40 mV floor. With the present tables, at bd6ef16 with the changes of the new VDS axis, they move by at most one in their last printed digit. The supply moves by up to 0.008% and the phase margin by up to 0.05°.

## Power-up against the dc bench

We held `iout_powerup_ua` and `isupply_powerup_ua` to the `dc` bench on the schematic for the committed core and the short-mirror case, at tt, slow and fast and every temperature. The bench ran as `signoff sim signoff/cmbias.toml dc --schematic --corner tt,slow,fast --at temp=-40,27,125 --samples 0` in a copy of commit bd6ef16, with each design's parameters in `designs/cmbias.params.toml` and its views written again. The predictions were made by `longem predict cmbias` at commit 494c7c3. The ratio is the simulated figure over the predicted one.

| Design | Point | `powerup` | IOUT predicted (uA) | IOUT simulated (uA) | Ratio | Supply predicted (uA) | Supply simulated (uA) | Ratio |
|---|---|---|---|---|---|---|---|---|
| committed | tt, -40 C | intended | 2.2383 | 2.2384 | 1.0000 | 14.738 | 14.738 | 1.0000 |
| committed | tt, 27 C | intended | 2.7385 | 2.7385 | 1.0000 | 18.042 | 18.042 | 1.0000 |
| committed | tt, 125 C | intended | 3.5061 | 3.5062 | 1.0000 | 23.127 | 23.127 | 1.0000 |
| committed | slow, -40 C | intended | 1.8995 | 1.9001 | 1.0003 | 12.504 | 12.510 | 1.0005 |
| committed | slow, 27 C | intended | 2.3099 | 2.3089 | 0.9996 | 15.206 | 15.204 | 0.9999 |
| committed | slow, 125 C | intended | 2.9428 | 2.9399 | 0.9990 | 19.372 | 19.359 | 0.9993 |
| committed | fast, -40 C | intended | 2.7384 | 2.7366 | 0.9994 | 18.049 | 18.035 | 0.9992 |
| committed | fast, 27 C | intended | 3.3790 | 3.3797 | 1.0002 | 22.300 | 22.300 | 1.0000 |
| committed | fast, 125 C | intended | 4.3591 | 4.3639 | 1.0011 | 28.783 | 28.811 | 1.0010 |
| short mirror | tt, -40 C | other | 101.00 | 100.38 | 0.9939 | 300.21 | 299.21 | 0.9967 |
| short mirror | tt, 27 C | other | 93.319 | 92.695 | 0.9933 | 268.10 | 267.15 | 0.9965 |
| short mirror | tt, 125 C | other | 83.412 | 82.818 | 0.9929 | 234.10 | 233.25 | 0.9963 |
| short mirror | slow, -40 C | other | 51.382 | 50.689 | 0.9865 | 163.44 | 161.72 | 0.9895 |
| short mirror | slow, 27 C | other | 53.060 | 52.407 | 0.9877 | 158.61 | 157.18 | 0.9910 |
| short mirror | slow, 125 C | other | 52.209 | 51.621 | 0.9887 | 149.66 | 148.56 | 0.9927 |
| short mirror | fast, -40 C | other | 164.92 | 165.16 | 1.0015 | 475.10 | 476.60 | 1.0032 |
| short mirror | fast, 27 C | other | 144.23 | 144.14 | 0.9994 | 406.93 | 407.66 | 1.0018 |
| short mirror | fast, 125 C | other | 121.75 | 121.68 | 0.9994 | 338.86 | 339.28 | 1.0012 |

Every power-up figure lies within 1.4% of the bench, inside the 2% that the path must meet. The committed core powers up into the point of the comparison above, to the same digits. The case's high-current point is predicted up to 1.4% high, most at the slow corner. We have not traced that residue. `test_case_powers_up_as_the_dc_sweep` and `test_committed_core_powers_up_as_the_dc_sweep` in `tests/test_powerup.py` repeat the comparison at typical and 27 C against an ngspice sweep of VDD from 0 V in the same steps, within 2%.

The case's intended point also showed a limit of the loop prediction. At typical and 27 C the model gave 124.8° at 11.0 MHz, while Tian's probe gave 66.7° at 23.2 MHz. The model now gives 64.1° at 23.7 MHz (section "Loop gain").

## Start-up

The notes' helper ("Voltage Reference Circuits", section "Start-up Circuit") must conduct from VDD through a diode-connected PMOS, the helper M5 and M1, so it needs VTH1 + VTH5 + |VTH3| below VDD. We take the thresholds from the tables with each device diode-connected at its threshold: VTH1 of M1's unit, VTH3 of the M3 unit, and VTH5 of M1's unit with its source at VTH1. VTH1 is at most 0.59 V, inside the tables' VSB axis of 0.6 V, so VTH5 is read at its own source voltage. Until that axis was widened from 0.4 V, VTH5 was read at 0.4 V and the sum was a lower bound, up to 27 mV short. The sum is above VDD at 12 of the 15 points, by up to 0.83 V at the slow corner and -40 C, so the tool rejects that helper. It is below VDD only at 125 C at the tt, fast and fs corners.

Our helper senses VBN with the inverter MS1 and MS2 and pulls `pg` down with MS3. With VBN at 0 V the inverter output `su` must stand at least 0.2 V above the threshold of MS3, read with `pg` where the mirror starts to conduct (VDD less the threshold of M4). In the running core `su` must stay at least 0.1 V below that threshold. Both hold at every point.

| Point | VTH1 + VTH5 + \|VTH3\| (V) | VDD (V) | Notes' helper, on (V) | Sensed helper, on (V) | `su` running (mV) | Sensed helper, off (V) |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.763 | 1.2 | -0.563 | +0.407 | 0.08 | +0.491 |
| tt, 27 C | 1.507 | 1.2 | -0.307 | +0.467 | 0.64 | +0.431 |
| tt, 125 C | 1.130 | 1.2 | +0.070 | +0.555 | 2.37 | +0.341 |
| slow, -40 C | 1.906 | 1.08 | -0.826 | +0.260 | 0.00 | +0.519 |
| slow, 27 C | 1.650 | 1.08 | -0.570 | +0.320 | 0.02 | +0.459 |
| slow, 125 C | 1.274 | 1.08 | -0.194 | +0.408 | 0.40 | +0.371 |
| fast, -40 C | 1.620 | 1.32 | -0.300 | +0.554 | 1.45 | +0.462 |
| fast, 27 C | 1.363 | 1.32 | -0.043 | +0.614 | 3.10 | +0.400 |
| fast, 125 C | 0.986 | 1.32 | +0.334 | +0.702 | 5.84 | +0.310 |
| sf, -40 C | 1.840 | 1.2 | -0.640 | +0.449 | 0.01 | +0.449 |
| sf, 27 C | 1.583 | 1.2 | -0.383 | +0.509 | 0.14 | +0.389 |
| sf, 125 C | 1.206 | 1.2 | -0.006 | +0.597 | 1.18 | +0.301 |
| fs, -40 C | 1.680 | 1.2 | -0.480 | +0.366 | 0.52 | +0.532 |
| fs, 27 C | 1.424 | 1.2 | -0.224 | +0.426 | 1.63 | +0.471 |
| fs, 125 C | 1.048 | 1.2 | +0.152 | +0.513 | 3.85 | +0.382 |

The table was printed by `longem startup cmbias` at commit 494c7c3. A margin is positive when its condition is met. The least margins of our helper are +0.260 V on (slow, -40 C) and +0.301 V off (sf, 125 C). The `op` bench gave `su` of 0.63 mV at typical and 27 C and 5.8 mV at fast and 125 C, against 0.64 and 5.84 mV here. With the 40 mV floor the prediction was 0.74 and 6.34 mV. At typical and 27 C `su` still lies below the tables' 2.5 mV, where the linear triode model stands in. The inverter's static current is part of the predicted supply, as MS2 is in the device list.

## Evaluation time

The sizing will evaluate the model thousands of times, so the evaluation is built to run once per trial at all fifteen points. Building the model costs about 2 s for the proofs and a few seconds more to read the tables and fit one stacked spline for each transistor size, once per process. After that, one evaluation solves the operating point, the loop gain and the figures at the fifteen points.

We timed the whole command `longem predict cmbias` with one core pinned, five runs after a warm-up, at commit b3c64a8. The median was 8.00 s of wall time and 8.00 s of CPU, with a peak of 378 MB. Of that, the proofs take about 2.2 s and the rest goes to reading the thirty transistor tables and fitting the stacked splines of the seven transistor sizes. `longem predict cmbias --repeat 20` then times twenty more evaluations of the fifteen points in the same process. Three such calls gave medians of 0.096, 0.098 and 0.102 s of CPU for one evaluation. A search of 1000 trials at fixed sizes would therefore spend about two minutes evaluating, and each new transistor size costs one more spline fit, about 0.5 s, once per process.

With the finer VDS axis (bd6ef16 with its uncommitted changes) the whole command took a median of 8.96 s and peaked at 447 MB, 1.18 times the 7.59 s of bd6ef16 itself, in alternate runs on one pinned core of a machine that other jobs shared. The difference is the larger tables, whose splines have 43 points along VDS instead of 34.

With the power-up path and the count of operating points (commit d2abe77 with the notes' uncommitted edits, tables of commit 494c7c3), the whole command took a median of 20.8 s of wall time and CPU over five runs on one pinned core, with a peak of 594 MB. `longem predict cmbias --repeat 5`, called three times on one pinned core, gave medians of 0.077, 0.080 and 0.081 s of CPU for one evaluation of the fifteen points without the path, and 5.03, 5.16 and 5.68 s with it, so the path costs about 65 times an evaluation. The path's solves take most of the difference, because every one of them evaluates every query in all fifteen tables of a stacked spline.

At that cost the path cannot run on every trial of a search. `longem size` runs it only on a trial that meets every other constraint and would improve on the best trial found so far, since no other trial can become the search's pick (cmbias design notes, "Sizing"). The fold handling of the section "Power-up path" came later, and one path of the fold case took 12 to 16 s of CPU in single calls at commit 0a23fab's parent, against 4 to 5 s for the committed core.

The resistor segments make the loop network larger, 25 nodes where it had 9 (RZ's 16 inner nodes), and each transistor now stamps nine transcapacitances where it stamped four capacitors. One factorisation of the network now serves both probe runs, and the conductances and capacitances are summed into two matrices before the frequencies are applied. We ran `longem predict cmbias --repeat 3` in alternation with the same command in a checkout of commit aa1a195, which has the old model and its format 4 tables, three counted runs of each after a warm-up on one pinned core, at commit 376882d. One evaluation of the fifteen points without the path took a median of 0.157 s of CPU against 0.108 s, and the pair-by-pair ratios were 1.12, 1.45 and 1.52. Before the single factorisation (commit 7f5e0b1) the same comparison gave 0.214 s against 0.134 s while CI ran on two other cores. The whole command took a median of 68.6 s of CPU for both, a ratio of 0.94, because the Newton solves of the power-up path now evaluate the DC splines alone, and it peaked at 933 MB against 580 MB with the larger tables. The absolute times are above those quoted earlier in this section (0.08 s for one evaluation), because other jobs shared the machine, so only the ratios carry over.
