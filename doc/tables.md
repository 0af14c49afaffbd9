# Device tables

The sizing works from tables that `longem tables` builds with ngspice from the kit's own models. Each table covers one device at one corner and one temperature. The corners and temperatures are those of the cmbias specification, read from its limits file, so there are fifteen tables of each device: the five process corners tt, slow, fast, sf and fs, each paired with the resistor and capacitor corner that the specification gives it, at -40, 27 and 125 C. The deck of each run includes the kit's parameter and model files for that pairing, in the order of the kit's own library sections.

The grid is fixed in `designs/tables.toml`. The tables are written to `build/tables/` and are not committed, because they take about 190 MB and rebuild in under a minute.

## Transistors

nfet_01v8_lvt and pfet_01v8_lvt are tabulated at a width of 1 um and eight lengths, swept over the gate and drain voltages at five body biases. All eight lengths sit in one deck, share the terminal sources, and are read through their own operating-point vectors.

| Axis | Values |
|---|---|
| L | 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um |
| \|VGS\| | 0 to 1.32 V in 66 steps of 20 mV |
| \|VDS\| | 0 to 1.32 V in 33 steps of 40 mV |
| \|VSB\| | 0 to 0.4 V in 4 steps of 0.1 V |

Every quantity is stored per metre of width, with pfet voltages and currents as magnitudes.

| Quantity | Unit | Taken from the model |
|---|---|---|
| ID | A/m | `id` |
| gm, gds, gmb | S/m | `gm`, `gds`, `gmbs` |
| VTH | V | `vth` |
| Cgg | F/m | `cgg` plus the three gate overlaps |
| Cgs, Cgd | F/m | the intrinsic transcapacitance with its sign turned, plus the overlap on that side |
| Cdd | F/m | `cdd` plus the gate-drain overlap and the drain junction |

ngspice reports `id` and `vth` of a pfet with the signs of an nfet, so both devices are stored without a sign change. BSIM4's `cgg` leaves out the overlap capacitances, which is why they are added. With them, Cgg at 27 C agrees with the gate current of a small-signal run within 0.2%.

The lookup fits a cubic spline, at each length, over |VGS|, |VDS| and |VSB|, of log ID and of gm/ID, gds/ID, gmb/ID, VTH and the capacitances. Between two lengths, capacitances are interpolated linearly in L and the other quantities linearly in log L. The VDS = 0 column is kept in the table but left out of the spline, because ID vanishes there, so a query needs |VDS| of at least 40 mV. The lookup also solves for |VGS| at a given ID/W, and for ID/W at a given gm/ID on the falling side of gm/ID.

## Passives

res_xhigh_po is tabulated at each of the kit's five widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) and six lengths from 1 to 50 um, with 50 mV across each resistor, which is near what RS carries in the core. A straight-line fit in length gives the resistance per um of the body and a length-independent part per segment. That part is the two heads less the body of the 0.0592 um that the kit trims from the drawn length, so it comes out within about 45 ohm of zero. The resistance at a length between two tabulated ones is read off that line.

| Corner | Body at 0.69 um, 27 C | RS segment (0.69 x 9 um), 27 C |
|---|---|---|
| tt, sf, fs (nominal resistance) | 3155 ohm/um | 28.39 kohm |
| slow (high resistance) | 3628 ohm/um | 32.64 kohm |
| fast (low resistance) | 2681 ohm/um | 24.13 kohm |

In ngspice 45 the body does not change with temperature and only the heads do, so a 9 um segment moves by about 0.1% between -40 and 125 C. The kit's body model carries a temperature coefficient (tc1), which has no effect in these runs, while that of the heads has. The tables hold what ngspice simulates, which is also what sign-off simulates.

cap_mim_m3_1 is measured at 1 MHz at six sizes, from 2 x 2 to 30 x 30 um, and fitted as an area term, a perimeter term and a constant.

| Corner | Area | Perimeter | 30 x 30 um |
|---|---|---|---|
| tt, sf, fs | 2.00 fF/um² | 0.150 fF/um | 1.818 pF |
| slow (high capacitance) | 2.23 fF/um² | 0.273 fF/um | 2.040 pF |
| fast (low capacitance) | 1.78 fF/um² | 0.049 fF/um | 1.608 pF |

## Sanity bounds

A transistor table is checked when it is built and again when it is opened, with the bounds in `designs/tables.toml`. Points at VDS = 0 are not checked.

- A point is flagged when its ID is not positive, or when its gm/ID exceeds q/kT at the table's temperature.
- An interval between two neighbouring lengths is flagged when VTH changes across it by more than 35 mV. The largest change over a neighbouring pair of nfet lengths is 30 mV, while a pfet bin edge shows up as a step of up to 40 mV between 1.5 and 2 um with almost none from 2 to 3 um.
- An interval between two neighbouring |VGS| points is flagged when gm/ID changes across it by more than 4 1/V. The largest change in the present tables is 2.7 1/V, at -40 C in moderate inversion.

The lookup refuses a query whose spline cell touches a flagged point or a flagged |VGS| interval, and a query between two lengths whose interval is flagged. A query exactly at a tabulated length never crosses a length interval. The resistor and capacitor fits are flagged when a measured value departs from its line by more than 0.2%, and the lookup then refuses that width or that capacitor.

The present tables flag only pfet length intervals:

| Interval | Tables flagged |
|---|---|
| 0.35 to 0.5 um | all 15 |
| 0.5 to 0.75 um | 14 (all but sf at -40 C) |
| 1.5 to 2 um | tt, fast and fs at 125 C |

The first two are the steep short-channel rise of the pfet threshold, and the third is a bin edge of the kit's model at 2 um. The sizing should therefore give the pfets a tabulated length.

## Accuracy

`make test` compares the lookup with a direct operating point of one device in ngspice, with the same kit files. At a tabulated length the two agree within 0.05% for ID and gm at tt and 27 C and at slow and -40 C, for both device types, against a test bound of 1%. At L = 1.25 um, between two tabulated lengths, ID and gm are within 2.2% and Cgg within 0.1%. The 0.69 x 9 um resistor at the fast corner agrees with its own operating point within 1%, and its body agrees with the kit's sheet resistance over the effective width (1700/0.634 ohm/um) within 0.2%. A 12 x 17 um MIM capacitor, a size not in the table, agrees with a small-signal run within 1%.

## Build time

A full build is 60 ngspice runs: 30 transistor runs of about 2 s each and 30 passive runs of about half a second or less. Runs that are complete and match the grid, the kit's model files and the table format are kept, so a second `longem tables` runs nothing.

The build was timed from an empty folder at commit 4cb97a5, with `longem tables --out /tmp/bench-tables --jobs 2`, as a whole process over three runs after a warm-up. The medians were:

| Cores | Workers | Wall | CPU |
|---|---|---|---|
| 2 (pinned) | 2 | 26.7 s | 52.7 s |
| 8 | 8 (the default here) | 9.4 s | 68.4 s |

One `longem lookup` of a transistor took 0.97 s of CPU (median of five runs), most of it the spline fit of one length.
