# cmbias design notes

`cmbias` is a beta multiplier regulated by an amplifier. M1 is a diode-connected NMOS and M2, an equal NMOS, carries RS in its source. The PMOS mirror sets K as the ratio of M3 units to M4 units, so M1 runs at K times the current density of M2 (Voltage Reference Circuits, "Addition of RS to Define the Currents"). A five-transistor OTA with an NMOS input pair holds the M2 drain `d2` equal to VBN and drives the PMOS gates `pg`. MOUT copies the M4 branch into IOUT.

The sizes below are written by `longem size cmbias` and `longem compensate cmbias` into `designs/cmbias.params.toml`, from the target in `designs/cmbias.toml`. They replaced a hand-written sizing, whose figures close the section "Sizing".

## Ports

| Port | Function |
|---|---|
| VDD | supply, 1.08 to 1.32 V |
| VSS | ground and substrate |
| IOUT | copy of the M2 branch current, sourced into the user's load. The specification's rows are measured into a 0.6 V sink. Other sink voltages are not characterised. |
| VBN | gate of M1, for NMOS mirrors |

## Devices

| Device | Type | W/L (um) | Units | Nets (d g s) |
|---|---|---|---|---|
| M1 | nfet_01v8_lvt | 2/1 | 6 | VBN VBN VSS |
| M2 | nfet_01v8_lvt | 2/1 | 6 | d2 VBN s2 |
| M3 | pfet_01v8_lvt | 2/4 | 4 (K = 4) | VBN pg VDD |
| M4 | pfet_01v8_lvt | 2/4 | 1 | d2 pg VDD |
| MOUT | pfet_01v8_lvt | 2/4 | 1 | IOUT pg VDD |
| MA1, MA2 | nfet_01v8_lvt | 4/0.75 | 4 each | da d2 tail, pg VBN tail |
| MA3, MA4 | pfet_01v8_lvt | 2/2 | 2 each | da da VDD, pg da VDD |
| MA5 | nfet_01v8_lvt | 0.42/1 | 1 | tail VBN VSS |
| MS1 | nfet_01v8_lvt | 1/0.5 | 1 | su VBN VSS |
| MS2 | pfet_01v8_lvt | 0.42/6 | 1 | su VBN VDD |
| MS3 | nfet_01v8_lvt | 1/1 | 1 | pg su VSS |
| RS | res_xhigh_po | 0.69 x 10.1 | 1 segment | s2 to VSS |
| RZ | res_xhigh_po | 0.69 x 9.65 | 17 segments | cz to d2 |
| CC | cap_mim_m3_1 | 20.5 x 20.5 | 1 | pg (top plate) to cz |

`d2` feeds the input device on the diode side of the OTA load, so it is the non-inverting input. A rise of `d2` raises `pg` and cuts the M4 current, which is the negative feedback that regulates the core.

## Schematic

The topology is drawn once in `designs/cmbias.sch`, a hand-written xschem file, with the beta multiplier, the OTA, the start-up and the compensation each in its own labelled frame. `longem views cmbias` reads that drawing and writes the sized copy, `xschem/cmbias.sch`, in which every device takes its W and L from the parameters and its unit count as an instance array (`M1[5:0]`, `M4[0:0]`). xschem netlists an array as separate devices, so no instance carries m=.

RS and RZ are arrays too. Their M and P pins carry comma-separated bus labels (on RZ, `rz_6,...,rz_1,cz` and `d2,rz_6,...,rz_1`), so that the segments run in series from `cz` to `d2`. The two labels are named `RZ_M` and `RZ_P` (`RS_M` and `RS_P` for RS), and `longem views` rewrites them for the segment count. No wire may touch those pins, because it would take the whole bus.

`longem views` refuses a drawing that lacks a device of the core, draws one twice or with another model, adds a device, source or ideal element that is not in the kit's library, puts a multiplier on a device, or lacks a port pin or a chain's end label. The ends of a chain are the nets that its drawn labels name.

The netlist that LVS reads, `netlist/cmbias.spice`, is xschem's netlist of the sized schematic, in the kit's LVS format and with the cell as a `.subckt`, under a first line that names the generator. `longem views` reads it back, groups the units of each array (`XM1[0]`, `XM1[1]`) into one device and refuses it unless every device carries exactly the sizes and unit counts of the parameters, which the layout parameters also carry. The model reads the same netlist for its devices and their nets. A drawing with the OTA's input labels swapped (MA1's gate on VBN, MA2's on `d2`) therefore gives a netlist and a model with the swap. `longem predict` then finds the loop in the positive-feedback sense, and at typical and 27 C its power-up path leaves the tables at 0.087 uA, which misses the IOUT row. LVS against the unchanged layout fails. `tests/test_topology.py` holds all three.

## Sizing

The target file gives gm1 at typical and 27 C (131.1 uS, the hand core's predicted figure), K = 4, the search's seed (1) and trial count (120), the unit grid of each device, and the wiring capacitance of `pg`, `d2` and `da` (37.1, 35.4 and 18.8 fF). The wiring is the sum of the extracted capacitors on each net of the hand core, read from `signoff extract signoff/cmbias.toml cmbias` at commit d2abe77, less the 79.1 fF from `pg` to `cz` that lies across CC and scales with it. The extraction of an earlier sized core gave 30.8, 24.6 and 14.9 fF, so the committed figures, which the search and the compensation read, are the larger ones.

Each trial of the search draws a width, a length and a unit count for every device group from the grid. M1 and M2 share one size and an even count, so the pair can be placed in common centroid, and M3 is K units of M4. RS's length is then solved, not drawn. gm1 falls as RS grows at fixed device sizes, so one batched solve at typical and 27 C over a ladder of lengths 0.5 um apart, from 3 to 20 um, finds the interval in which gm1 crosses the target, and `brentq` of scipy solves within it to a hundredth of the 0.05 um step, each solve seeded from the ladder. The root is put on the nearest step. Where gm1 crosses the target more than once, the crossing at the longest RS, where the current is least, is taken. Where the range holds no crossing, the trial records the gm1 of both ends and keeps the nearer end, which counts as at the target when it lies within 2%. Such a trial is often one whose start-up helper never lets go: its gm1 stops falling as RS grows and stays well above the target. The trial is then solved from the tables at the fifteen points, compensated as the section "Compensation" describes, and solved again with its RZ and CC. It meets its constraints when

- gm1 at typical and 27 C is within 2% of the target,
- IOUT is at least 1 uA at slow and -40 C, and the supply at most 45 uA at fast and 125 C, both as ngspice simulates the resistors and with the kit's temperature coefficients applied (section "Resistor temperature coefficient"),
- the OTA tail VDS is at least 0.12 V at slow and -40 C (1.08 V),
- the start-up margins of the bias core model note ("Start-up conditions") are positive, on at every temperature of the slow corner and off at every temperature of the fast corner,
- the phase margin of the full small-signal model, with the wiring capacitance, is at least 50° at every point,
- and the supply sweep from 0 V reaches the intended operating point at every point.

The objective is the gm1 error plus the gm1·RS spread (largest over least, less one). A trial without an operating point never ranks ahead of a solved one, and a trial off the gm1 target never ahead of one at it, and then the smaller sum of the shortfalls, each as a share of its limit, wins. TPE is given the same order in its constraint values: it ranks the trials that miss by the sum of those values, so a trial off the target carries 100 on top of its shortfall. Without that offset, seed 1 on the committed target found no feasible trial in 300, because the trials held by their start-up helper, off the target by 0.1 to 0.4 of it, ranked ahead of every trial at the target that missed by more, and TPE drew 162 of them. With it the same seed found 140 feasible trials in 300 (`longem size cmbias --verbose` with 300 trials at commit 7db35f3, without the offset and with it added). The power-up path costs as much as about sixty evaluations, so it is followed after the search, on the feasible trials in the order of their objective, until one reaches the intended state at every point or five have not.

`make size` at this commit ran 120 trials, of which 46 met every constraint but the power-up. The best, trial 73, powered up as intended at every point on the first path followed, with gm1 of 130.88 uS (0.17% below the target) and a predicted spread of 1.015, against 1.068 for the core of the previous search. It has M1 and M2 of six 2/1 um units, PMOS units of 2/4 um, an OTA pair of four 4/0.75 um units with two 2/2 um loads and a 0.42/1 um tail, a helper of 1/0.5, 0.42/6 and 1/1 um, and RS of 10.1 um, and `longem compensate` gave RZ of seventeen 9.65 um segments and CC of one 20.5 x 20.5 um unit. The search's pick does not move with the trial count as long as trial 73 is within it, because TPE draws each trial from the trials before it only.

### Search time

The architecture asks for a sizing of about a minute, and the issue that solved RS for at most 60 s of CPU on one core. We timed `.venv/bin/longem size cmbias --out DIR` as a whole process on one pinned core, three runs after a warm-up, at commit 5b10283, while `make test` ran on other cores. The median was 46.7 s of CPU (46.3 to 50.8 s) and 46.7 s of wall time, with a peak of 2.09 GB. In a profile of an 80-trial run under cProfile, reading the tables and fitting the stacked splines of the 42 transistor sizes took about 8 s, and the power-up path of the pick about 11 s; the profiler slowed that run by about 1.4 times (56 s against 40 s of CPU without it). With the imports and the proofs at about 5 s, the 120 trials take about 0.2 s each. That fixes the trial count at 120: a count of 150 took 58.6 s of user time in a run beside four others, too near the budget.

The time per trial grows with the share of trials at the gm1 target, which are compensated and solved three times, while a trial off the target costs one batched solve of the RS ladder. The other targets of `tests/cases/` took 54 to 73 s of CPU for 150 trials each, in runs beside one another.

With the charge matrix in the loop, at commit 376882d, `longem size cmbias --out DIR` ran in alternation with the same command in a checkout of commit aa1a195, three counted runs of each after a warm-up on one pinned core of an otherwise idle machine. The whole process took a median of 75.6 s of CPU against 80.2 s, a pair-by-pair ratio of 0.94 (0.92 to 1.11), and peaked at 3.65 GB against 2.09 GB, as the tables are larger. The loop's solve is a small part of a trial, and the Newton solves of the operating points, which now evaluate the DC splines alone, take most of it. Both runs are above the 60 s that the RS issue set and the 46.7 s quoted above. We did not trace that difference, which lies before this change, because commit aa1a195 shows it too.

### Other targets

`tests/test_targets.py` sizes six targets, each the committed one with another gm1 and K, from the target files of `tests/cases/`. The figures below are from `longem size cmbias --target tests/cases/NAME/cmbias.toml`, `longem compensate` and `longem predict` of each, run one at a time outside the tests at commit 665a7dc with the target's 120 trials (the test runs the two that do not size with 20). All four that size meet gm1 within 2%, predict no miss of the specification at any of the fifteen points, and power up into the intended state at every point.

| Case | Target | Feasible trials | Pick | gm1 reached | Spread | RZ | CC | Least predicted margin |
|---|---|---|---|---|---|---|---|---|
| `target_100us` | 100 uS, K = 4 | 33 | 23 | 99.85 uS | 1.080 | 10 x 9.4 um | 20.5 x 20.5 um | 59.6° (fast, 125 C) |
| `target_160us` | 160 uS, K = 4 | 56 | 113 | 159.97 uS | 1.012 | 9 x 9.75 um | 9.5 x 9.5 um | 61.7° (fast, -40 C) |
| `target_70us_k2` | 70 uS, K = 2 | 31 | 107 | 69.79 uS | 1.005 | 13 x 9.35 um | 16.5 x 16.5 um | 56.7° (fast, 27 C) |
| `target_300us_k8` | 300 uS, K = 8 | 35 | 116 | 300.01 uS | 1.020 | 9 x 9.9 um | 13.5 x 13.5 um | 71.8° (fast, 125 C) |

K = 2 and K = 8 both size on the committed grid, at 70 and 300 uS. At the committed 131.1 uS neither does, and `size` exits with 2 and names the range. At K = 2 the square law's gm1·RS is 1.17, so RS of 3 um, the grid's shortest at 9.46 kohm, gives about 124 uS at most in strong inversion. The nearest trial of the 120, trial 108, reached 135.2 uS with RS at its longest, 20 um, because its start-up helper holds its current. At K = 8 gm1·RS is 10.3, and the least gm1 of any trial was 164.9 uS, with RS at 20 um. Neither figure changed with the CC bound: no target here needed more than one MIM unit, and the two-unit drawing was laid out from the parameters of `tests/cases/cc_units2` (section "Layout").

The 100 uS core was laid out and signed off in a scratch copy of commit 665a7dc whose `designs/cmbias.toml` was the target of `tests/cases/target_100us`, after `make size`, `make views` and the copy of the `[[rebuilt]]` files. `signoff run signoff/cmbias.toml` ended in SIGNOFF OPEN with drc, lvs, pex, lock and rebuilt passed and every failed item on its pending row, as on the committed core. Its worst figures on the extracted netlist were IOUT of 1.232 uA at slow and -40 C, a supply of 17.53 uA at fast and 125 C, a settling of 2.05 us, a margin of 53.9° at fast and 125 C, and over mismatch 1.360 uA, 12.54 uA, 0.68 us and 61.5°. The prediction rows gave ratios of 0.999 to 1.002 for IOUT and gm1, and the margin lay 5.6 to 5.7° below the predicted one. Its cell is 73.55 x 57.63 um, 4238.7 um².

`python benches/cmbias/wiring.py build/extracted/cmbias.spice`, on the netlist of `signoff extract signoff/cmbias.toml cmbias`, sums the extracted capacitance on each net of the target's wiring, less the capacitors from `pg` to `cz`, and predicts the margin with both wirings. Its sums were compared with a hand count on `tests/cases/wiring/extracted.spice`, and its margin with the target's wiring with that of `longem predict`.

| Core | pg | d2 | da | Least margin, target's wiring | Least margin, extracted wiring | Extracted, loop bench |
|---|---|---|---|---|---|---|
| Target's wiring | 37.1 fF | 35.4 fF | 18.8 fF | | | |
| 100 uS core | 46.7 fF | 42.5 fF | 32.6 fF | 59.6° | 56.9° | 53.9° |
| Committed core | 50.1 fF | 44.1 fF | 31.2 fF | 91.4° (88.6°) | 88.1° (85.3°) | 85.0° |

Both layouts carry more wiring than the target gives, most of it on `da` (1.7 times), and the predicted margin falls by 2.7° and 3.3° when the extracted wiring is used. The rest of the gap to the loop bench, about 3°, was the loop model's, which stamped one reciprocal Cgd and left out the resistors' capacitance to the substrate. The figures in parentheses are the present model's, from the same script at commit 7f5e0b1 on the extracted netlist of the CI run at that commit, and with the extracted wiring the committed core now lies 0.3° from the loop bench. The 100 uS core was not run again. The target's wiring was read off the hand core, whose passive block was smaller; it is not raised here, because the search and every case would move with it.

### The hand core

The hand core had M1 and M2 of four 1/1 um units, PMOS units of 4/2 um, an OTA pair of two 4/1 um units with 2/2 um loads and a 1/2 um tail, a helper of 1/1, 0.42/10 and 1/0.5 um, RS of 9 um, RZ of seven 10 um segments and CC of 30 x 30 um. We sized it for three bounds and checked each on the schematic with the sign-off command.

| Bound | Figure | Run |
|---|---|---|
| IOUT at least 1 uA at the slow corner | 1.90 uA at slow, -40 C, the least of the 15 corner and temperature points | `signoff sim signoff/cmbias.toml dc --schematic`, commit 968af9b |
| Supply at most 45 uA at the fast corner | 28.8 uA at fast, 125 C, the most of the 15 points | same run |
| OTA tail VDS at least 0.12 V at slow, -40 C and 1.08 V | 0.133 V | `signoff sim signoff/cmbias.toml op --schematic --corner slow`, commit 8cb8764 |

The same `dc` run gave IOUT from 2.17 to 3.66 uA and a supply of 14.6 to 23.5 uA over its 30 mismatch samples at typical. The tail is the tightest node. With an input pair of 4/1 um and a tail of 1/1 um it was 0.10 V at slow and -40 C, so we doubled the input pair to two units and lengthened the tail to 2 um, which halves the tail current to about a quarter of the M2 branch current.

RS is one straight segment. With three segments of 3 um in series, 13 of 30 mismatch samples of the `dc` sweep stopped with an ngspice error in the kit's resistor expression (`out of range for ^`) at some sweep point, and the run was void. One segment of 9 um gave none in 30 samples.

The same error came back later, on the hand core with M4 and MOUT at 0.8 um, and the `dc` bench no longer sweeps (section "Testbenches").

The start-up inverter holds `su` below 6 mV in the running core at every corner of the `op` run, so the pull-down MS3 is off. With VBN at 0 V, `su` is at VDD and MS3 pulls `pg` down.

## Layout

`layout/cmbias.tcl` is a Magic script that reads the parameter dict written by `longem views` and places the kit's device generators, one finger a unit. Three blocks stand in a column, each in its own closed tap ring:

- the NMOS pair, M1 and M2 in two rows, ABBA over BAAB, with a dummy at each end of each row, in a p+ ring on VSS;
- the OTA pair, tail and start-up NMOS, the pair interleaved with a dummy at each end, in a p+ ring on VSS;
- the PMOS mirror (M3 units split on both sides of M4 and MOUT, with end dummies) and the OTA loads and MS2, in an n-well with an n+ ring on VDD.

RS (one segment) and RZ (its segments joined in metal1) lie side by side in a fourth p+ ring, with a dummy segment at each end of each group, and the MIM capacitor stands over them, its units stacked in one column when CC has more than one. Each net runs in a metal2 track beside its row to a metal3 spine west of the blocks, and the ports VDD, VSS, IOUT and VBN are labelled on metal3 at the foot of their spines. The metal4 line from the `pg` spine ends on the capacitor's top contact, and where a small capacitor's contact lies below the line, the line turns down onto it. The committed core's cell is 86.88 x 55.63 um, for which sign-off reports 4840.1 um² (`signoff run signoff/cmbias.toml` at commit 665a7dc), against 53.98 x 53.63 um and 2901.7 um² for the core of the previous search and 71.95 x 55.63 um for the hand core. Its RZ of seventeen segments makes the passive block the widest.

Two sizings of this issue broke DRC where the earlier ones had passed, and the script was changed for both. A spine was 0.4 um wide and a via2's metal3 pad 0.5 um, so two tracks of one net less than 0.8 um apart left a notch of 0.24 um between their pads (met3.2 on the committed core); spines are now 0.5 um wide. The metal3 strap from RZ's `cz` exit to CC's bottom plate ran 1.0 um below the capacitor on the 100 uS core, inside capm.11's 1.34 um from metal3 that does not touch the capacitor; such a strap is now widened up to the capacitor's edge, clear of the exit column's pads. With both changes `signoff run signoff/cmbias.toml --only drc,lvs` passed at commit 665a7dc on three sizings: the committed core, the 100 uS core of the section "Other targets", and the parameters of `tests/cases/cc_units2`, whose CC is two 12 x 12 um units. The layouts of the 160 uS, 70 uS and 300 uS cores were not drawn.

The kit's generators draw their contacts wrongly while Magic's units are microns. The metal1 and mcon of a device shrink to one grid step, and every source and drain is left open. The script reads sizes in microns and returns to the default units after each reading.

## Sign-off on the extracted netlist

`signoff run signoff/cmbias.toml` at commit 665a7dc ended in SIGNOFF OPEN: drc, lvs, pex, lock and rebuilt passed, the sized and compensated parameters equal the ones that `make designs` wrote, and every item that failed stands on its own row of `signoff/pending` (the `line`, `line_mc` and `restart` benches, the gm1·RS goal, and the faults `startup_shrunk`, `guard_ring` and `ring_strap`). Every row that the core of the previous search met is still met. The second column is that core's run at commit 0a23fab, and the third the hand core's at commit 9a73657.

| Row | Committed core, extracted | Previous search's core | Hand core |
|---|---|---|---|
| iout | 1.247 uA least (slow, -40 C), 2.573 uA most | 1.919 uA least, 4.269 uA most | 1.900 uA least, 4.364 uA most |
| supply | 16.54 uA most (fast, 125 C), 7.63 uA least | 26.46 uA most, 11.72 uA least | 28.81 uA most, 12.51 uA least |
| startup | 4.87 us longest (slow, -40 C, 1 us ramp) | 3.28 us longest | not run |
| pm | 85.0° least (fast, 125 C), 112.9° most | 61.4° least, 83.5° most | 65.8° least, 97.3° most |
| iout_mc | 1.581 to 1.932 uA over 30 samples | 1.886 to 4.602 uA | 2.140 to 3.209 uA |
| supply_mc | 9.82 to 11.86 uA over 30 samples | 11.99 to 26.18 uA | 14.48 to 21.04 uA |
| startup_mc | 2.16 us longest over 60 runs | not recorded here | not run |
| pm_mc | 87.0° to 101.7° over 30 samples | 57.6° to 87.9° | 55.5° to 90.6° |
| pred_pm | −6.4° to −2.1° (simulated less predicted) | +1.7° to +2.3° | not run |

The committed core runs at about 0.6 of the previous core's current for the same gm1: its pair is six 2/1 um units a side, against two of 1/0.5 um, so M1 sits deeper in weak inversion, and RS is 10.1 um against 9.05 um. That leaves IOUT at slow and -40 C 0.25 uA above its row, against 0.92 uA before, and halves the mismatch spread of IOUT, as the pair's gate area is twelve times larger. The predicted margin then lay 2 to 6° above the simulated one, where it had lain 1 to 3° below it.

The loop model now carries BSIM4's charge matrix, the drawn junctions where a netlist gives them, and the kit's substrate capacitance at both ends of every resistor segment ("cmbias predictions", section "Loop gain"). On the schematic with the target's wiring it lies within 0.15° and 0.05 dB of Tian's probe at all fifteen points. `make designs` at commit 7f5e0b1 picked trial 73 again and compensated it to the same RZ and CC, so the committed parameters did not change (38 of the 120 trials met every constraint but the power-up, against 46 with the old model). `signoff run signoff/cmbias.toml` in `.ci/run` at that commit ended in SIGNOFF OPEN on the same pending rows as before, with `pred_pm` (simulated less predicted) as follows.

| Point | Predicted | Extracted, loop bench | `pred_pm` | `pred_pm`, model of commit aa1a195 |
|---|---|---|---|---|
| tt, 27 C | 101.33° | 98.00° | -3.34° | -5.3° |
| slow, -40 C | 114.18° | 112.90° | -1.28° | -2.1° |
| fast, 125 C | 88.61° | 85.02° | -3.58° | -6.4° |

The row holds with room inside its 15°, but the prediction does not yet track the layout within 3° at typical and at fast. The cause is the target's wiring, which lies below the committed layout's on every net (37.1, 35.4 and 18.8 fF on `pg`, `d2` and `da` against 50.1, 44.1 and 31.2 fF). With the extracted sums the model gives 85.28° at fast and 125 C, 0.26° from the loop bench (section "Other targets"). The drawn junctions, which the schematic netlist does not give, take another 1.0 to 1.6° off the margin on the schematic ("cmbias predictions", section "Loop gain"). Raising the target's wiring would move the search and every case with it, so it is left for its own change.

## Predictions on the extracted netlist

The `predict` bench, `benches/cmbias/predict.py`, holds the tool's prediction to ngspice at the corners of the `pred_iout`, `pred_gm1` and `pred_pm` rows. For the corner and temperature that sign-off passes it runs `longem predict cmbias --corner C --temp T` and reads `iout_ua`, `gm1_us` and `pm_deg`, whose margin carries the target's wiring. On the netlist that sign-off hands it, it then

- sweeps VDD up from 0 V in the `dc` bench's 10 mV steps and reads IOUT, VBN and `pg` at the corner supply,
- solves the operating point again with a replica of M1 outside the cell, seeded at that VBN and `pg` by `.nodeset`, and sums the replica's gm,
- and measures the margin with the `loop` bench's probe.

The replica has M1's size and unit count and the kit's device. Its gate is on VBN and its drain on a voltage-controlled source that copies VBN, so the core feeds it no current (DR-18). The bench prints `iout_ratio` and `gm1_ratio` (simulated over predicted) and `pm_error_deg` (simulated less predicted). It exits non-zero when either side gives no figure or a garbled one, and when the replica moves VBN or IOUT by more than 0.1%.

The figures below are of the core of the previous search, from `signoff sim signoff/cmbias.toml predict --corner tt,slow,fast` on the extracted netlist of commit a1a2875, with the bench uncommitted. The replica moved neither VBN nor IOUT in the printed digits. The committed core's `pred_pm` figures are in the section "Sign-off on the extracted netlist".

| Corner | IOUT predicted / simulated (uA) | `iout_ratio` | gm1 predicted / simulated (uS) | `gm1_ratio` | Margin predicted / simulated | `pm_error_deg` |
|---|---|---|---|---|---|---|
| tt, 27 C | 2.731 / 2.731 | 1.000 | 132.74 / 132.74 | 1.000 | 69.7° / 71.7° | +1.97 |
| slow, -40 C | 1.920 / 1.919 | 0.999 | 119.18 / 119.18 | 1.000 | 81.8° / 83.5° | +1.70 |
| fast, 125 C | 4.274 / 4.269 | 0.999 | 151.12 / 151.32 | 1.001 | 59.1° / 61.4° | +2.33 |

At typical and 27 C on the schematic, `test_replica_gm_against_m1_own_gm` reads M1's own gm as the sum of `@m.xdut.xm1_N...[gm]` over its units (ngspice cannot address a name with brackets, so the test renames `XM1[N]` to `XM1_N`) in the same operating point as the replica. On the core of the previous search, at commit a798d27, both gave 132.743 uS and the prediction was 132.742 uS. `tests/test_predict_bench.py` also fails the bench with the replica of DR-18 (its drain on VBN), with a prediction that lacks a figure, and with a corner that `longem predict` does not know.

## A search without the start-up and loop constraints

To see what the tool's constraints are worth, we ran the same TPE search (seed 1, 300 trials, the same target and grid) with the start-up margins, the power-up path and the phase-margin constraint taken out, and the gm1, IOUT, supply and tail constraints kept. The run used a script outside the repository that wraps `longem.search` at commit a1a2875, and the script is not committed. Each trial was still compensated by the rule of the section "Compensation", and the model's margin and start-up margins were kept for the count below.

The search happened to land on a good point. Its pick (trial 178) has M1 and M2 of two 2/0.75 um units, PMOS units of 4/2 um, RS of 9.65 um, RZ of nine 9.05 um segments and a predicted least margin of 63.1°, and it powers up into its intended point at every point. Only one other trial (129, 58.0°) met every constraint that the search kept, and it powers up as intended too. Of the 225 trials whose operating point and compensation could be solved, 37 (16%) have a predicted margin below 45° at some point and would oscillate, and 10 of those also miss a start-up margin. The power-up path was followed only on the two trials that met every kept constraint, so the count of trials that would stall at zero is not known.

The two picks on the schematic, with `signoff sim signoff/cmbias.toml dc --schematic` and `loop --schematic` at the five corners and three temperatures without mismatch (the study's pick in a scratch copy of the repository with its parameters, the tool's at commit a1a2875):

| Pick | IOUT after the sweep from 0 V | Supply | Phase margin |
|---|---|---|---|
| Tool, trial 284 | 1.919 to 4.269 uA | 11.73 to 26.46 uA | 70.8 to 91.0° |
| Without the constraints, trial 178 | 1.554 to 3.411 uA | 9.45 to 21.50 uA | 72.6 to 90.6° |

With this target and grid, a search with a compensation rule and the gm1 target alone gives a working core, because the rule holds the margin for most sizings near the target. Still, one trial in six that solves would oscillate, and nothing in that search keeps its pick away from them. We did not try other seeds or trial counts.

## Start-up

The `startup` bench, `benches/cmbias/startup.sch`, ramps VDD from 0 V to the corner supply in `tramp`, which sign-off sets to each of the row's values (1 us, 10 us, 100 us and 1 ms), with IOUT into 0.6 V. The transient runs to 30 us after the end of the ramp, where the ramp's corner sets a breakpoint, with a largest step of tramp/500 but no less than 10 ns, and writes IOUT to `ramp.txt`. The started DC value comes from the same deck after `alterparam` stretches the ramp to 0.3 s, at most 10 mV a step as in the `dc` bench, so that it cannot rest at the zero state, and its last point goes to `dc.txt`. A post script, `benches/cmbias/settle.py`, reads both files and prints `settle_us`, `iout_final_ua` and `iout_dc_ua`. It fails when a file is missing or garbled and when the DC value is below 1 uA.

`settle_us` is the time from the end of the ramp to the last instant in the window at which IOUT lies outside the band of 1% around the DC value, with the crossing interpolated between samples. It is 0 only when IOUT is inside the band from the end of the ramp on, and it is the window length (30 us) when IOUT ends the window outside the band or below 1 uA. A core that is still rising at the end of the ramp therefore reads the time it takes to enter the band (DR-21). `tests/test_settle.py` holds the function to waveforms whose figures were worked out on paper, the DR-21 case of 14 us among them, and runs an RC low-pass through ngspice whose settling into 1% after a 1 us ramp (8.731 us) follows from its time constant.

On the core of the previous search, `signoff sim signoff/cmbias.toml startup` on the extracted netlist of commit 3a6c142, with the bench uncommitted, met both rows with the figures below. The committed core's figures are in the section "Sign-off on the extracted netlist". The 120 runs took 25 s of wall time and 136 s of CPU on six cores.

| Row | Worst | Where | Range |
|---|---|---|---|
| startup | 3.29 us | slow, -40 C, 1 us ramp | 0 to 3.29 us over 60 runs |
| startup_mc | 0.28 us | typical, 1 us ramp, sample 9 | 0 to 0.28 us over 60 runs |

On that core the second-worst figure at slow and -40 C is 2.60 us after a 10 us ramp, and every other point settles within 1.1 us. `doc/plot_startup.py` drew its worst run (`doc/startup_slow_m40_1us.png`). While VDD is below the 0.6 V sink, MOUT conducts backwards into VDD, so IOUT starts negative. The core then sits near zero for about 2.5 us after the ramp, until the helper pulls `pg` down, overshoots to 2.7 uA and enters the band at 3.29 us.

On the same core, the start-up fault (`tests/faults/startup_shrunk.patch`) first shrank the helper to the smallest sizes of the search grid, MS2 and MS3 of 0.42 x 10 um. On a patched copy, `signoff sim signoff/cmbias.toml startup --schematic --corner tt,slow,fast --at tramp=1u` still gave 0.13 to 2.39 us, worst at slow and -40 C, so the row does not break and the fault stands on the pending list as a miss. With MS3 taken out of the netlist altogether, the same run stalled at 0.86 pA at slow and -40 C (30 us), and the other eight points started from the OTA alone within 18 us. The helper is therefore needed at the slow corner, but even an MS3 about 48 times weaker than that core's 2/1 um (by W/L) does its work. The design was not weakened to catch the fault.

The `restart` row now stands for the helper, and the fault names it. We ran `signoff sim signoff/cmbias.toml restart --corner tt,slow,fast,sf,fs --at temp=-40,27,125 --samples 0` on patched copies of commit 54f38f1, each with its layout drawn and extracted again, in three attempts.

| Attempt | Worst restart | Where |
|---|---|---|
| MS2 and MS3 of 0.42 x 10 um | 4.51 us | slow, -40 C |
| MS2 and MS3 of 0.42 x 20 um, the longest bin of the kit's nfet models | 4.65 us | slow, -40 C |
| MS3 deleted from the extracted netlist of the second attempt | stalls at 0.76 pA (30 us) | slow, -40 C |

The committed helper restarts within 4.91 us there. A single unit at the longest bin is about 48 times weaker than the committed MS3 (1/1 um) by W/L and still restarts the core, while a core without MS3 stays at zero, so the row catches a missing helper but no legal shrink of one unit. A series stack of units would need a new topology in the schematic and the layout, and was not tried. The patch now draws the 20 um sizes, and the fault stays on the pending list as a miss. While the `restart` row fails without the fault at fast and fs and 125 C (section "Restart"), sign-off also reports that the fault can catch nothing (`signoff run signoff/cmbias.toml` in `.ci/run` at commit 90b0e9d).

### Restart

The `restart` bench, `benches/cmbias/restart.sch`, checks that the core leaves the zero-current state when it is held there for 2 us right after the supply ramp, while `d2` and `cz` still carry charge from the ramp. Released from the zero state settled at full supply, the core fails the restart row at slow -40 C, slow 27 C and sf -40 C. VDD ramps from 0 V to the corner supply in 1 us. Two ngspice switches (`hold_switch`, 1 ohm on) hold VBN at VSS and `pg` at VDD from the start until 2 us after the end of the ramp. They are testbench elements in a code block, not part of the cell. `pg` lies inside the cell, so its switch names the flattened node `xdut.pg` on a top-level element line. ngspice 45 accepts this, and the same line works on the extracted netlist, where `pg` keeps its name. The hold control falls over 1 ns, so the switches open at 3.0005 us, and the run goes on to 34 us to cover the 30 us window. The started DC value comes from a second run with the switches open and a 0.3 s ramp, as in the `startup` bench.

`benches/cmbias/restart.py` finds the release where the hold control falls through the switches' threshold and hands `restart.txt` to the settling code of `settle.py`, timed from the release. It prints `settle_us`, `iout_final_ua`, `iout_dc_ua`, `release_us` and `iout_release_na`, the IOUT at the last time point with the switches closed. It exits 1, so the run gives no figure, when that IOUT is 1 nA or more, because a core that still conducts when held was never in the zero-current state.

`signoff sim signoff/cmbias.toml restart --corner tt,slow,fast,sf,fs --at temp=-40,27,125 --samples 0` on the extracted netlist of commit d3882fa gave the figures below. The row has no mismatch samples.

| Corner | -40 C (us) | 27 C (us) | 125 C (us) |
|---|---|---|---|
| tt | 2.471 | 1.921 | 1.317 |
| slow | 4.905 | 3.696 | 2.752 |
| fast | 1.085 | 0.409 | (0.978) |
| sf | 2.626 | 2.154 | 1.696 |
| fs | 2.158 | 1.506 | (1.079) |

| Corner | -40 C (nA) | 27 C (nA) | 125 C (nA) |
|---|---|---|---|
| tt | 0.0020 | 0.0049 | 0.509 |
| slow | 0.0003 | 0.0027 | 0.098 |
| fast | 0.0029 | 0.024 | 2.469 |
| sf | 0.0003 | 0.0022 | 0.034 |
| fs | 0.0033 | 0.103 | 6.798 |

The first table gives `settle_us` and the second the held IOUT. Restart takes from 0.409 us (fast, 27 C) to 4.905 us (slow, -40 C), against the limit of 10 us. At fast and fs at 125 C the held IOUT is above 1 nA, so those two runs fail and the row stays on the pending list. The figures in parentheses are what their post scripts printed before failing. A lone MOUT (W/L 2/4) with its gate, source and bulk at VDD and its drain at 0.6 V draws 2.46 nA at fast and 6.78 nA at fs at 125 C in ngspice, the same current as the held core. The hold is therefore as deep as the off current of MOUT allows, and no switch can bring IOUT below 1 nA at those points.

### Integration method

Both settling benches integrate with gear (`option method=gear` in their control blocks). On an older core, the trapezoidal rule at a 10 ns largest step gave 12.05 us at slow, -40 C and 1.2 V after a 1 us ramp, with IOUT alternating between 1.890 and 1.939 uA from one step to the next, while gear gave 0.687 us and a 1 ns step 0.662 us. We ran both benches at the same point on the schematic netlist, with the benches of commit 6f8830c on the work tree just before it was committed, and with the trapezoidal rule as well:

| Bench | Gear, 10 ns | Gear, 1 ns | Trapezoidal, 10 ns |
|---|---|---|---|
| startup | 3.097 us | 3.084 us | 3.093 us |
| restart | 3.612 us | 3.560 us | 30 us |

With the trapezoidal rule the restart bench ends its window at 1.298 uA against a DC value of 1.254 uA, outside the band. `test_bench_settles_as_with_a_fine_step` in `tests/test_settle.py` holds each bench at this point within 0.1 us of the same deck with a 1 ns largest step. It runs on the views of `designs/cmbias.params.toml` built into a temporary folder, whose netlist equals `netlist/cmbias.spice`. After the change to gear, `signoff sim signoff/cmbias.toml startup --samples 0` on the extracted netlist of commit 6f8830c met the `startup` row, with 60 values from 0 to 4.862 us, worst at slow and -40 C after a 1 us ramp.

## Testbenches

The `dc` and `op` benches are xschem schematics in `benches/cmbias/`. Each places the `cmbias` symbol as XDUT with its sources and the 0.6 V sink, and carries its ngspice control script in a code block. `make benches` netlists them into `build/benches/cmbias/`, and sign-off reads those decks. `longem views` also writes `build/benches/cmbias/params.spice`, with the sizes and unit counts of every device group, which the benches include.

The `dc` bench ramps VDD from 0 V at 1 V/s in a transient, at most 10 mV a step, and reads IOUT and the supply after 0.3 s at the corner supply. It used to sweep VDD with a dc analysis. In HSPICE mode, which sign-off sets, ngspice 45 solves every point of a dc sweep afresh, with gmin and source stepping. On the hand core with M4 and MOUT at 0.8 um (`tests/cases/dc_pmos_l0p8`), such a solve drove an RZ segment past the voltage at which the kit's voltage term makes the body resistance negative (about 73 V on a 9 um segment), and the term `(bq2*abs(v(t1,t2))*Efac)**2` overflowed with "out of range for ^", which voids the run. The ramp starts each step from the last. On the extracted committed core every figure that sign-off prints is unchanged, and one six-digit value in its table moved by one count (IOUT at slow and 125 C, 2.9353 to 2.93529 uA).

The `op` bench prints `gm1_us` from one unit of M1 placed outside the core, its gate on VBN and its drain on a voltage-controlled copy of VBN, times the unit count of `params.spice`. It reads no device of the core by name, because xschem names the units `XM1[0]` and up, which ngspice cannot address, and extraction renames them again. `test_op_bench_sums_every_m1_unit` holds it to the sum of the six units' own gm of a core with six M1 units. No row reads it.

The `op` bench reads every figure at the last point of a dc sweep of VDD up from 0 V in 10 mV steps, and not from a bare `op`, which can converge to a point far outside the rails. Before it prints, its control script checks the ports and the labelled nodes (`pg`, `d2`, `s2`, `da`, `tail`, `su` and `cz`) against -0.1 V to VDD + 0.1 V and IOUT against 1 uA. A miss prints an `Error:` line naming the node and its voltage and quits with status 1, so sign-off voids the run and the row fails. On the extracted committed core at tt, slow and fast and at -40, 27 and 125 C, `signoff sim signoff/cmbias.toml op` printed the same figures at commit dba03b6 as at its parent.

They replaced two hand-written decks. Before the hand decks were deleted, both kinds ran side by side from a temporary configuration outside the repository, with `signoff sim CONFIG BENCH --corner tt` on the hand core's extracted netlist and again with `--schematic`, on the work tree of the change that replaced the decks (parent commit e93dd41). Every figure agreed to the printed digit.

| Bench | Figure | Extracted, hand deck | Extracted, xschem deck | Schematic, hand deck | Schematic, xschem deck |
|---|---|---|---|---|---|
| dc | iout_ua | 2.7385 | 2.7385 | 2.7385 | 2.7385 |
| dc | isupply_ua | 18.042 | 18.042 | 18.042 | 18.042 |
| op | tail_vds_v | 0.16306 | 0.16306 | 0.16306 | 0.16306 |

## Compensation

The first compensation of the architecture, 1 pF from `pg` to the M2 drain with no resistor, oscillates. The capacitor feeds `pg` forward into `d2`, the OTA's non-inverting input, and above gm4/C that path is faster than the inverting one through M4. RZ in series with the capacitor keeps that path inverting up to the unity crossing.

The loop gain was found with Tian's method, the probe in series with the OTA output so that the capacitor stays on the `pg` side, and the phase unwrapped from DC. With an ideal 1 pF and no RZ, the loop crossed unity at 15 to 17 MHz with a phase of -258.5° to -265.5° (typical at 27 C, slow at -40 C, fast at 125 C). A transient at typical after a 1 us ramp did not settle, and IOUT swung between 0.79 and 10.7 uA with a period of 0.96 us.

The hand core put RZ (seven 10 um segments) in series with CC (30 x 30 um), and the `loop` bench, described in the next section, gave it at least 65.8° of margin on the extracted netlist.

### The compensation step

`longem compensate cmbias` chooses RZ and CC after the search, from the sized file, the target's wiring and the tables. It solves the sized core at the fifteen points and reads the values of the regulated loop of the bias core model note ("Regulated loop") from the devices.

| Value | Taken from |
|---|---|
| GM | gm of MA1 |
| gme | gm of M4 |
| go | gds of MA2, MA4 and MS3, the drains on `pg` |
| gd | gds of M4, and gds of M2 degenerated by RS, gds2 / (1 + RS (gm2 + gmb2 + gds2)) |
| Cg | cgg of M3, M4 and MOUT, cdd of MA2, MA4 and MS3, and the wiring of `pg` |
| Cd | cdd of M4 and M2, cgg of MA1, and the wiring of `d2` |

RZ must be at least 3.6 times the largest 1/gme over the points. It is drawn in res_xhigh_po segments of 0.69 um width, as few as reach that value at 10 um, each then shortened on a 0.05 um grid while the least resistance over the points still reaches it. CC must be at least twice the largest bound of the regulated loop for 60° of margin, taken at each point with the drawn RZ. It is drawn as the fewest equal square cap_mim_m3_1 units in parallel, at most four, each of the least side on a 0.5 um grid from 2 to 30 um for which the units' least capacitance over the points meets that value. One unit is kept while one is enough, and the step refuses a core that needs more than four units of 30 x 30 um (7.27 pF at typical and 27 C). `longem views` writes the units as an instance array, `CC[N-1:0]`, and the layout stacks them in one column. One comparison in `pick_side` applies the bound, and the compensation fault swaps it. The step then solves the compensated core with the full small-signal model and the wiring, and prints the margin at every point.

The factors were set on the hand core's devices, with the step uncommitted on top of commit 58aab68. The bound reads the loop as two poles on `pg` and `d2` only, and the full model asks for more. With CC at the bound the full model gave 36.3° least margin, and at twice the bound 64.4°. The full model is also sensitive to RZ. Above about 3.9 times 1/gme the zero keeps the loop gain above unity up to the poles near 10 MHz, and below about 3.3 the margin falls again. With CC at twice the bound:

| RZ over the largest 1/gme | 3.0 | 3.2 | 3.3 | 3.4 | 3.5 | 3.6 | 3.7 | 3.8 | 3.9 | 4.0 | 4.2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Least margin | 33.8° | 45.4° | 51.1° | 55.5° | 60.4° | 64.4° | 64.8° | 56.7° | 50.1° | 45.0° | 36.2° |

This window was found on one core only. The search keeps its own 50° constraint on the full model's margin, so a sizing for which the rule lands outside the window is rejected there.

On the core of the previous search the step gave RZ of seven 9 um segments and CC of 12 x 12 um, with a predicted least margin of 59.1° at fast and 125 C and 61.4° on the extracted netlist at commit 0a23fab. On the committed core it gives RZ of seventeen 9.65 um segments (439.4 to 595.0 kohm, for 3.6 times 122.1 kohm at slow and 125 C) and one CC unit of 20.5 x 20.5 um (0.752 to 0.960 pF, for twice 0.370 pF at fast and 125 C), and a predicted least margin of 91.4° at fast and 125 C (`make size` at this commit). Its M4 is 4 um long against 2 um before, so gme is lower and RZ longer.

On the extracted netlist, IOUT settled to 1% of its final value within 3.3 us of the ramp's end after ramps of 1 us, 100 us and 1 ms. The longest settling was 3.28 us, after the 1 us ramp at slow and -40 C. The points were typical at 27 C, slow at -40 C, fast at 125 C, sf at -40 C, fs at 125 C, fast at -40 C and slow at 125 C, with gear integration and a largest step of tramp/500, but no less than 10 ns. A second simulation with trapezoidal integration gave the same figures.

| Figure | Gear | Trapezoidal |
|---|---|---|
| settling after a 1 us ramp, extracted | 0.655 us | 0.655 us |
| settling after a 100 us ramp, extracted | 0.060 us | 0.060 us |
| oscillation with 1 pF and no RZ | 0.96 us period, 0.79 to 10.7 uA | 0.96 us period, 0.79 to 10.7 uA |

The 1 pF probe runs and the ramp runs of this section, and the DC runs of the section "Resistor temperature coefficient", used prototype ngspice decks outside the repository at commit c056f77. They ran on the kit's models at the specification's corners, with the start-up file that sign-off writes, and they are not part of CI. They are of the hand core. The `startup` bench measures the settling of the sized core (section "Start-up").

## Loop gain

The `loop` bench, `benches/cmbias/loop.py`, is a command that sign-off runs once for each corner, temperature and mismatch sample, on the netlist that it hands the bench. It breaks the loop on `pg`, which every feedback path of the core crosses. Every MOS with a diffusion terminal on `pg` and its gate elsewhere has that terminal moved to a new net `pg_driver`, and Tian's probe (a 0 V source from `pg` to `pg_driver` and a current source into `pg`) joins the two. CC's top plate, the wiring capacitors and the gates of M3, M4 and MOUT stay on `pg`. On the extracted netlist the four terminals that move are the sources, as Magic names them, of the two MA2 units, of MA4 and of MS3, which is why the drivers are found by connection and not by drain position. The bench runs an operating point and two AC analyses from 1 Hz to 1 GHz at 20 points a decade, IOUT held at 0.6 V as in the `dc` bench, and forms the loop gain from the two runs.

It prints `moved_terminals`, the probe's DC current `probe_dc_na`, `pm_deg`, `ugf_mhz` and `gain_margin_db`. The phase is unwrapped from 1 Hz, the margin is the least over every unity crossing and keeps its sign, and the crossing is interpolated between points in log f. The bench exits non-zero, so that the row fails, when the probe carries more than 1 nA at DC (a driver left on the load side), when the loop gain at 1 Hz is not in the negative-feedback sense, when it never crosses unity, or when ngspice reports an error or drops an element line.

The operating point starts from the powered-up core. A dc sweep of VDD from 0 V in 10 mV steps, as in `predict.py`, gives VBN and `pg`, and the deck of the two AC runs holds them as a `.nodeset`. After its `op` the deck writes every net of the netlist it was handed (the ports and the cell's own nets, which differ between the schematic and the extracted netlist) and IOUT. The bench exits non-zero when a node lies outside -0.1 V to VDD + 0.1 V, naming the node furthest out and its voltage, or when IOUT is below 1 uA. VDD is taken from `SIGNOFF_VDD` or else from the header's `.param vdd`.

We added this after a bare `op` on the schematic at commit 6d034d5 converged at slow, -40 C and 1.08 V, and at tt, -40 C and 1.32 V, to a point with `s2` at 16.6 kV, `d2` above VDD and IOUT at 2 nA, and the bench printed -156.5° and -166.0°. The committed core does not show that point. At commit dba03b6 `signoff sim signoff/cmbias.toml loop --schematic` gave these figures at the two points, and `tests/test_loop_bench.py` holds them to a physical point.

| Point | Margin | Crossing | Gain margin |
|---|---|---|---|
| slow, -40 C, 1.08 V | 118.26° | 0.429 MHz | 25.1 dB |
| tt, -40 C, 1.32 V | 112.11° | 0.850 MHz | 16.3 dB |

On the extracted netlist at tt, slow and fast and at -40, 27 and 125 C (`--samples 0`) the figures are unchanged from the parent commit, except the crossing at slow and -40 C, which moved from 0.41695 to 0.41693 MHz. The margins run from 85.0° (fast, 125 C) to 112.9° (slow, -40 C). The sweep raised the wall time of those nine runs from 3.4 s to 14.5 s on three cores.

On the hand core, `signoff run signoff/cmbias.toml` at commit 9a73657 met both rows on the extracted netlist. Its least margin is 65.8° at fast and 125 C, where the loop crosses unity at 2.07 MHz with 7.3 dB of gain margin. The least gain margin over the corners is 5.4 dB, at slow and -40 C.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 89.9° at 3.13 MHz, 6.0 dB | 89.0° at 2.15 MHz, 6.7 dB | 82.9° at 1.74 MHz, 7.3 dB |
| slow | 81.5° at 3.98 MHz, 5.4 dB | 97.3° at 2.17 MHz, 6.1 dB | 95.5° at 1.48 MHz, 7.1 dB |
| fast | 84.3° at 2.65 MHz, 6.9 dB | 74.8° at 2.29 MHz, 7.2 dB | 65.8° at 2.07 MHz, 7.3 dB |
| sf | 84.0° at 4.25 MHz, 5.6 dB | 93.0° at 2.56 MHz, 6.3 dB | 89.2° at 1.94 MHz, 7.0 dB |
| fs | 88.4° at 2.22 MHz, 6.6 dB | 80.8° at 1.81 MHz, 7.1 dB | 73.8° at 1.54 MHz, 7.6 dB |

Over the 30 mismatch samples at typical the margin runs from 55.5° to 90.6°, the crossing from 1.27 to 5.94 MHz and the gain margin from 4.8 to 7.8 dB. The least margin, 55.5° at 5.94 MHz with 4.8 dB of gain margin, falls on sample 21, which also gives the largest IOUT of the `iout_mc` row (3.21 uA). In that sample the OTA output sits 74 mV below the mirror node `da` (an operating point of the bench's own deck), so the OTA runs unbalanced and the loop crosses unity at almost three times the typical frequency.

`signoff sim signoff/cmbias.toml loop --schematic`, at the same commit, gave 75.7° to 117.7° over the corners (least at fast and 125 C) and 70.2° to 108.4° over the mismatch samples, with gain margins of 9.0 to 13.9 dB. The extraction therefore costs up to 36° of margin (slow, -40 C) and about 5 dB of gain margin. Note that a mismatch sample of the schematic is not the same draw as the sample of the same number on the extracted netlist, because the extracted devices come in another order and include the dummies. The gain margin is not a row of the specification, but it is the figure to watch when the search moves CC and RZ.

### Second simulation

`test_bench_against_current_injection` in `tests/test_loop_bench.py` runs the bench at typical and 27 C on the schematic and on the layout extracted by `signoff extract`, and holds it within 5°, 20% and 2 dB of current injection alone. That second method uses its own deck, which drives only the probe's current source and reads how the injected current splits between the drivers and `pg`. It is close to the loop gain where the drivers' output impedance is far above that of `pg`, which holds near the crossing but not at DC. The test printed these figures on the hand core at commit 4bd5ced.

| Netlist | Tian, loop bench | Current injection alone |
|---|---|---|
| extracted | 89.0° at 2.15 MHz, gain margin 6.7 dB | 88.6° at 2.36 MHz, gain margin 7.0 dB |
| schematic | 102.6° at 1.91 MHz, gain margin 11.7 dB | 104.2° at 2.09 MHz, gain margin 12.4 dB |

A probe whose two sides are swapped in the voltage run, or whose current is read in the wrong sense, is refused by the bench (the first fails the check that the 0 V source carried 1 V, the second the negative-feedback check), as a trial on a patched copy in memory showed.

### Run time

One run of the bench at typical and 27 C on the extracted netlist took a median of 0.62 s of CPU and of wall time (five runs timed as whole processes after a warm-up, at commit 9a73657). Importing numpy with OpenBLAS's default of one thread a core had cost 0.93 s of CPU alone, so `longem` now keeps OpenBLAS to one thread wherever it is imported. The whole row set, `signoff sim signoff/cmbias.toml loop` over 15 corner and temperature points and 30 samples, took 29.9 s of user and 3.9 s of system time, extraction included.

## Resistor temperature coefficient

The res_xhigh_po body in the kit is a behavioural resistor, and ngspice applies no temperature coefficient to it, although its model text gives tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about 25 C. One 0.69 x 9 um segment carrying 1 uA read 28.38 kohm at -40 C and 28.39 kohm at 25 C, and 28.36 kohm at 125 C. The hand value is 28.4 kohm: 2000 ohm/sq over (9 - 0.06)/0.63 squares is 28.2 kohm, and the heads add 0.18 kohm.

A DC sweep of the committed netlist scaled the lengths of RS and RZ by the coefficients' factor (0.780 at 125 C, 1.172 at -40 C). The schematic and extracted netlists agreed to 0.01%. The fast corner at 125 C and 1.32 V then drew 43.4 uA, typical, sf and fs at 125 C drew 34.1 to 34.4 uA, and the slow corner at -40 C and 1.08 V gave 1.54 uA of IOUT. All are inside their rows.

A hand check brackets both. The core current scales as 1/RS in weak inversion and as 1/RS² in strong inversion. From 28.8 uA unscaled, the fast supply at 125 C should lie between 28.8/0.780 = 36.9 uA and 28.8/0.780² = 47.3 uA. From 1.90 uA, the slow IOUT at -40 C should lie between 1.90/1.172² = 1.38 uA and 1.90/1.172 = 1.62 uA.

## Faults

| Fault | Schematic run | Sign-off run, extracted | Row that fails |
|---|---|---|---|
| K = 1 (`tests/faults/k_one.patch`, on the parameters) | IOUT 0.012 to 0.97 uA over 14 points, and one run (fast, 125 C) void with an ngspice error in the resistor expression | IOUT 0.0118 to 1.53 uA, 14 of 15 points below 1 uA | iout |
| RS shorted (`tests/faults/rs_short.patch`, a metal1 strap from the s2 end of RS to its ring) | Supply 68 to 256 uA over the 15 points, netlist with M2's source on VSS | Supply 67.8 to 256.3 uA, all 15 points above 50 uA | supply |
| Compensation sign swapped (`tests/faults/compensation_sign.patch`, on `longem/compensate.py`) | Predicted margin -17.7 to -4.1°, with CC of 2 x 2 um | Margin -16.6 to -3.5°, all 15 points below 45° | pm |

The first two rows are of the hand core. Their schematic runs used `signoff sim signoff/cmbias.toml dc --schematic` on a patched copy of commit 8cb8764 (the RS short then as a netlist edit), and the sign-off figures are from a run of commit d3e9199. On the sized core, the run of commit 0a23fab with the layout change caught both again, with IOUT of 0.0083 to 1.70 uA (13 of 15 points below 1 uA) for K = 1 and a supply of 83.7 to 317.9 uA for the short. `k_one.patch` now edits the generated parameter file.

The compensation fault swaps the one comparison in `pick_side`, so the step takes the least MIM side, 2 x 2 um (7.5 to 11.2 fF), with RZ unchanged. Its entry builds with `longem compensate cmbias`, run from the copy's own source, and `make layout`. The predicted margins are from the patched step at commit 0a23fab's parent, and `signoff sim signoff/cmbias.toml loop --corner tt,slow,fast --at temp=-40,27,125 --samples 0` on a patched copy gave -16.6 to -3.5° on the extracted netlist, with the loop crossing unity at 7.5 to 12.7 MHz and gain margins of -1.3 to -8.1 dB. A 2 x 2 um capacitor first left the top plate unconnected, because the `pg` line missed its contact, so LVS failed and the loop bench found no `pg`. The layout now turns the line down onto a small contact (section "Layout"). The guard-ring fault has a `[[fault]]` entry whose patch and check are not written yet, so it fails and stands on the pending list. The start-up fault stands there as a listed miss (section "Start-up").

A seeded draw of single-line mutations of `layout/cmbias.tcl`, made when the first core was reviewed, dropped the via3 that joins the passive block's p+ ring to its VSS line on metal4, and no check failed. `tests/faults/ring_strap.patch` plants that mutation. On a patched copy of commit e93dd41, `signoff run signoff/cmbias.toml --only drc,lvs,pex,spec` passed DRC, LVS and extraction, and the four measured rows gave the clean hand core's figures (IOUT 1.900 uA least, supply 28.81 uA most, IOUT 2.140 to 3.209 uA and supply 14.48 to 21.04 uA over the 30 samples). The ring still reaches VSS through the substrate, which is why nothing fails. A throwaway KLayout script outside the repository joined the tap, contact and metal layers of both GDS files without the substrate. The three p+ rings formed one net in the clean layout, and the passive block's ring was a net of its own in the patched one. A designer would reject a guard ring that is not strapped in metal to its rail, so the `ring_strap` entry runs `longem layoutcheck cmbias` and expects it to name the unstrapped ring. The check is not written yet, so the entry fails and stands on the pending list.
