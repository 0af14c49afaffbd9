# Device tables

The sizing works from tables that `longem tables` builds with ngspice from the kit's own models. Each table covers one device at one corner and one temperature. The corners and temperatures are those of the cmbias specification, read from its limits file, so there are fifteen tables of each device: the five process corners tt, slow, fast, sf and fs, each paired with the resistor and capacitor corner that the specification gives it, at -40, 27 and 125 C. The deck of each run includes the kit's parameter and model files for that pairing, in the order of the kit's own library sections.

The grid is fixed in `designs/tables.toml`. The tables are written to `build/tables/` and are not committed, because they take about 2.9 GB and rebuild in a few minutes.

## Transistors

nfet_01v8_lvt and pfet_01v8_lvt are tabulated at four widths and ten lengths, swept over the gate and drain voltages at seven body biases. All 40 devices sit in one deck, share the terminal sources, and are read through their own operating-point vectors.

| Axis | Values |
|---|---|
| W | 0.42, 1, 2 and 4 um |
| L | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6 and 10 um |
| \|VGS\| | 0 to 1.32 V in 66 steps of 20 mV |
| \|VDS\| | 0, then 2.5 to 120 mV in 11 geometric steps of a factor 1.42, then 120 mV to 1.32 V in 30 steps of 40 mV |
| \|VSB\| | 0 to 0.6 V in 6 steps of 0.1 V |

An axis in the grid file is one segment (`{start, stop, steps}`) or a list of segments, each of which must start where the one before stops. A segment is uniform unless it gives `spacing = "geometric"`, in which case it steps by a constant factor and must start above 0. The VDS axis must start at 0.

The VDS axis is dense near 0 because every transistor of the core passes through that region on power-up, and some sit there in a running core (the OTA input pair at 13 and 32 mV with K = 8 at the slow corner and -40 C). In weak inversion ID follows 1 - exp(-VDS/UT), and in deep triode it is nearly proportional to VDS, so log ID goes as log VDS and gds/ID as 1/VDS below about 100 mV. Geometric steps give the spline about the same relative error in every cell there, with 9 more points than the 40 mV axis had.

The VSB axis reaches 0.6 V because the power-up path must be able to follow a core into a high-current point. In the short-mirror case of the power-up tests, the source of M2 sits at 0.43 to 0.47 V at the fast corner, where the axis used to stop at 0.4 V.

The deck drives the gate and the drain through B sources whose voltage is a `pwl` of a swept index source, so one two-dimensional `dc` at each body bias covers an axis of any spacing. The build checks every gate, drain and body voltage in the raw files against the grid.

Every quantity is stored per metre of width, with pfet voltages and currents as magnitudes. The width is a table axis, because ID/W is not constant in this kit. At tt, 27 C and VGS = VDS = 0.6 V, ID/W of a 4 um nfet (L = 1 um) is 1.25 times that of a 1 um one, and that of a 4 um pfet (L = 2 um) is 0.82 times. The lookup refuses a width that is not tabulated, so the sizing must draw its units at one of the four (0.42, 1, 2 and 4 um).

| Quantity | Unit | Taken from the model |
|---|---|---|
| ID | A/m | `id` |
| gm, gds, gmb | S/m | `gm`, `gds`, `gmbs` |
| VTH | V | `vth` |
| Cgg | F/m | `cgg` plus the three gate overlaps (`cgso`, `cgdo`, `cgbo`) |
| Cgs, Cgd | F/m | `-cgs + cgso`, `-cgd + cgdo` |
| Cdg, Csg | F/m | `-cdg + cgdo`, `-csg + cgso` |
| Cds, Csd | F/m | `-cds`, `-csd` |
| Cdd | F/m | `cdd + cgdo + capbd` |
| Css | F/m | `css + cgso + capbs` |
| Cjd, Cjs | F/m | `capbd`, `capbs` |

ngspice reports `id` and `vth` of a pfet with the signs of an nfet, so both devices are stored without a sign change. BSIM4's intrinsic capacitances `cXY` are dQx/dVy and leave out the overlaps and the junctions, which is why these are added. BSIM4 gives the off-diagonal entries negative in most bias, so the table stores them with the sign turned. With the bulk as reference, the small-signal charge matrix of a transistor is then:

| | d/dVG | d/dVD | d/dVS |
|---|---|---|---|
| dQg | Cgg | -Cgd | -Cgs |
| dQd | -Cdg | Cdd | -Cds |
| dQs | -Csg | -Csd | Css |

The matrix is not reciprocal. For the 1/1 um nfet at tt, 27 C, VGS = 0.61 V and VDS = 0.53 V, Cgd is 0.26 fF/um and Cdg is 1.82 fF/um. Note that Cds is negative in saturation, because Qd follows VG - VS there, so dQd/dVS is positive (1.89 fF/um at the same point). Csd is close to 0 in saturation.

The decks give no drain or source area or perimeter, so Cjd and Cjs are only the gate-edge sidewall that the kit's subcircuit computes without them. They are already inside Cdd and Css and are stored apart so that a drawn junction can be added on top of them (below).

The lookup fits a not-a-knot cubic spline, at each length, over |VGS|, |VDS| and |VSB|, of log ID and of gm/ID, gds/ID, gmb/ID, VTH and the capacitances. It is fitted one axis at a time, with an exact banded solve along each, for all quantities of a spline at once. Between two lengths, capacitances are interpolated linearly in L and the other quantities linearly in log L. The VDS = 0 column is kept in the table but left out of the spline, because ID vanishes there, so a query needs |VDS| of at least 2.5 mV, the first point above 0. The lookup also solves for |VGS| at a given ID/W, and for ID/W at a given gm/ID on the falling side of gm/ID.

The DC quantities and the capacitances have a spline each, because the loop model evaluates the transistors inside Newton solves that need no capacitance. `MosTable.point` returns both. `MosStack` evaluates one size over several tables, with queries of shape (tables, n):

| Method | Returns |
|---|---|
| `evaluate(vgs, vds, vsb)` | `id_per_w` (A/m), `gm_id`, `gds_id`, `gmb_id` (1/V) and `vth` (V), each of the queries' shape |
| `charges(vgs, vds, vsb)` | `cgg_per_w`, `cgs_per_w`, `cgd_per_w`, `cdd_per_w`, `cdg_per_w`, `cds_per_w`, `csg_per_w`, `csd_per_w`, `css_per_w`, `cjd_per_w` and `cjs_per_w` (F/m), each of the queries' shape |
| `junction(reverse_bias, area, perimeter, width)` | the junction capacitance (F) of a drawn drain or source beyond Cjd W, shape (tables,) |

`junction` takes one reverse bias (V) for each row of the stack, the area in m² and the perimeter (pd or ps) and width in m, and follows the rows of `repeated`. The bias is held to the VDS axis and the coefficients are interpolated linearly along it. For 15 tables at a length between two tabulated ones, `evaluate` took 250 us against 340 us with the single spline, and `charges` 325 us (synthetic tables on the present grid, one core, median of five runs of 2000 calls).

### Drawn diffusion

An extracted netlist carries the drawn diffusion, for example `ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1` (um² and um). The kit's BSIM4 counts the gate edge inside the perimeter and takes it off again, so for PD > W the drain junction is

capbd(AD, PD) = capbd(0, 0) + a AD + p (PD - W)

and a perimeter up to W adds no sidewall. We checked this form with ngspice on the 2/1 um nfet and pfet at tt, 27 C and VD = 0.5 V, with eight drain geometries from AD = 0 to 3 um² and PD = 0 to 10 um. The pfet follows it within 0.01%. The nfet junction's own width is about 0.05 um below W, so its sidewall starts just below PD = W and the form is 0.0017 fF low at PD = W, which is 0.05% of a 3 um² drain.

Each transistor deck holds two more instances at the first tabulated size (0.42/0.35 um), on the same nodes and in the same sweep. The first has AD = 4 um² and PD = W + 4 um, and the second, which is mostly perimeter, has AD = 0.5 um² and PD = W + 40 um. At VGS = 0 and VSB = 0, their `capbd` less that of the plain instance of the same size is solved, at every |VDS|, for the two coefficients of the table:

| Array | Unit | Over | nfet, tt, 27 C, 0 / 0.5 V | pfet, tt, 27 C, 0 / 0.5 V |
|---|---|---|---|---|
| `junction_area` | F/m² | \|VDS\| | 1.21 / 0.974 fF/um² | 0.777 / 0.636 fF/um² |
| `junction_perimeter` | F/m | \|VDS\| | 0.0326 / 0.0323 fF/um | 0.0927 / 0.0801 fF/um |

The VSB axis of the grid must start at 0, so |VDS| is the reverse bias of the drain junction there. The source junction is read with the same coefficients, which `test_junction_against_operating_point` holds against `capbs` (see Accuracy). The junction of a drawn drain is then Cjd W plus `MosStack.junction` at its reverse bias VDB, and that of a drawn source is Cjs W plus `MosStack.junction` at VSB.

## Passives

res_xhigh_po is tabulated at each of the kit's five widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) and six lengths from 1 to 50 um, with 50 mV across each resistor, which is near what RS carries in the core. A straight-line fit in length gives the resistance per um of the body and a length-independent part per segment. That part is the two heads less the body of the 0.0592 um that the kit trims from the drawn length, so it comes out within about 45 ohm of zero. The resistance at a length between two tabulated ones is read off that line.

| Corner | Body at 0.69 um, 27 C | RS segment (0.69 x 9 um), 27 C |
|---|---|---|
| tt, sf, fs (nominal resistance) | 3155 ohm/um | 28.39 kohm |
| slow (high resistance) | 3628 ohm/um | 32.64 kohm |
| fast (low resistance) | 2681 ohm/um | 24.13 kohm |

In ngspice 45 the body does not change with temperature and only the heads do, so a 9 um segment moves by about 0.1% between -40 and 125 C. The kit's body model carries a temperature coefficient (tc1), which has no effect in these runs, while that of the heads has. The tables hold what ngspice simulates, which is also what sign-off simulates.

The resistor tables hold the resistance alone. The kit places a poly-to-substrate capacitor (`sky130_fd_pr__model__parasitic__cap_p2ps`) at each end of every res_xhigh_po segment, from r0 and from r1 to sub. Each is half of the area of the effective width by the drawn length plus 2.08 um, at 0.106 fF/um² times the corner's `sw_fox_poly_cap`. `kit.resistor_end_capacitance` reads these from the kit's model text: the two instance lines, the resistor's `.param` block, the capacitor's subcircuit and its `.param`, and the corner's FET and capacitor parameter files. A kit in which any of them is missing or cannot be evaluated is refused.

| Capacitor corner | `sw_fox_poly_cap` | Each end of a 0.69 x 10.1 um segment |
|---|---|---|
| nominal (tt, sf, fs) | 1.00 | 0.409 fF |
| high (slow) | 1.19 | 0.487 fF |
| low (fast) | 0.81 | 0.332 fF |

`test_ends_against_ngspice` drives one segment at r0 and another at r1 with 1 V at 1 MHz, with the other end and the substrate at ground, and takes each end's capacitance from the imaginary part of the source current. At tt, slow and fast and 27 C the read values agree with ngspice within 1.1e-9 of their value at both ends, against a test bound of 2%. These figures were read at commit a29e1e7.

cap_mim_m3_1 is measured at 1 MHz at six sizes, from 2 x 2 to 30 x 30 um, and fitted as an area term, a perimeter term and a constant.

| Corner | Area | Perimeter | 30 x 30 um |
|---|---|---|---|
| tt, sf, fs | 2.00 fF/um² | 0.150 fF/um | 1.818 pF |
| slow (high capacitance) | 2.23 fF/um² | 0.273 fF/um | 2.040 pF |
| fast (low capacitance) | 1.78 fF/um² | 0.049 fF/um | 1.608 pF |

## Sanity bounds

A transistor table is checked when it is built and again when it is opened, with the bounds in `designs/tables.toml`. Points at VDS = 0 are not checked.

- A point is flagged when its ID is not positive, or when its gm/ID exceeds q/kT at the table's temperature. The largest gm/ID in the present tables is 43.4 1/V, at -40 C where q/kT is 49.8 1/V.
- An interval between two neighbouring lengths is flagged when VTH changes across it by more than 0.1 V.
- An interval between two neighbouring |VGS| points is flagged when gm/ID changes across it by more than 4 1/V. The largest change in the present tables is 2.7 1/V, at -40 C in moderate inversion.

The points below 120 mV raised no new flag. None of them is flagged for its ID, its gm/ID or a step of gm/ID, and the largest gm/ID and its largest step are those of the 40 mV axis. The length check flags the same pfet intervals, at the same widths, corners and body biases, as with the 40 mV axis (see below).

The lookup refuses a query whose spline cell, widened by one cell on each side, touches a flagged point or a flagged |VGS| interval, and a query between two lengths whose interval is flagged. A query exactly at a tabulated length never crosses a length interval. Before a spline is fitted, each flagged point takes a value interpolated along |VGS| from its good neighbours, so that it cannot bend the spline in the cells that are not refused. The resistor and capacitor fits are flagged when a measured value departs from its line by more than 0.2%, and the lookup then refuses that width or that capacitor.

At the end of every run, `longem tables` prints one line for each device that has flagged tables. The line gives how many tables are flagged, for which check, at which lengths and widths, and what the lookup does there. The first flagged point of each check and its count are kept in each table's `.json` file. With the present grid the only line is that of the pfet, whose VTH step between L = 0.35 and 0.5 um (below) flags 13 of its 15 tables. The lookup then refuses a length between 0.35 and 0.5 um and reads both tabulated lengths as usual, so nothing needs to be done while every pfet is drawn at a tabulated length.

The kit's models are continuous at their bin edges. At tt and 125 C, a pfet of W = 1 um just below and just above each edge from 0.5 to 4 um differs by less than 0.07% in ID. The length check therefore finds no bin edge in the present tables. It flags only the steep short-channel rise of the pfet threshold between 0.35 and 0.5 um. At W = 0.42 um that interval is flagged in 13 of the 15 pfet tables, and at W = 2 and 4 um at some body biases of the fast, fs and sf corners. Note that a neighbour check cannot tell a bin edge from a steep but smooth change of VTH with length, and that VTH of the pfet is not monotonic in length either (at tt and 125 C it rises 36 mV from 1.5 to 2 um and then falls slightly), so the sizing should give every transistor a tabulated length.

## Accuracy

`make test` compares the lookup with a direct operating point and a small-signal run of one device in ngspice, with the same kit files. At a tabulated width and length, ID, gm, gds, gmb and the four capacitances agree within 0.6% and VTH within 1 mV, at tt and 27 C and at slow and -40 C, for the nfet at W = 1 and 4 um and the pfet at W = 4 um, against test bounds of 1 to 3%. At L = 1.25 um, between two tabulated lengths, ID and gm are 2.1% and 1.9% low and the capacitances within 0.1%. The 0.69 x 9 um resistor at the fast corner agrees with its own operating point within 1%, and its body agrees with the kit's sheet resistance over the effective width (1700/0.634 ohm/um) within 0.2%. A 12 x 17 um MIM capacitor, a size not in the table, agrees with a small-signal run within 0.01%. These figures were read at commit 5bb4355, before the spline was fitted one axis at a time and the narrow width was added. At b3c64a8 the same tests pass within their bounds, and we have not read the figures again.

Below 40 mV, `test_small_vds_against_operating_point` compares the lookup with a direct operating point at 5, 15 and 30 mV, between tabulated points of VDS and VGS. The nfet is taken at W = 4 um and L = 1 um at slow and -40 C in weak inversion (gm/ID of 33 1/V), and at W = 1 um and L = 1 um at tt and 27 C in strong inversion (2.3 1/V). The pfet is taken at L = 2 um at tt and 27 C, at W = 4 um in weak inversion (21 1/V) and at W = 2 um in strong inversion (2.7 1/V).

| Quantity | Largest difference | Test bound |
|---|---|---|
| ID, gm | 0.01% | 0.5% |
| gds/ID | 0.04% | 1% |
| gmb/ID | 0.01% | 1% |
| VTH | 0.01 mV | 1 mV |
| Cgg, Cgs, Cgd | 0.64% | 2% |
| Cdd | 1.1% | 2% |

The bounds of ID and of the ratios are tighter than those above, because the spline along VDS was checked separately before the axis was chosen. We compared it with an ngspice sweep at 0.25 mV steps up to 240 mV, at |VGS| from 0.2 V up, for three sizes of each device (nfet 4/1, 1/2 and 1/0.35 um, pfet 4/2, 2/2 and 0.42/10 um) at slow and -40 C (VSB of 0 and 0.2 V), tt and 27 C, fast and 125 C and fs and 125 C. The table gives the largest error of the spline through the tabulated VDS points of each axis.

| \|VDS\| | ID, 40 mV axis | gds/ID, 40 mV axis | ID, present axis | gds/ID, present axis |
|---|---|---|---|---|
| 2.5 to 10 mV | not tabulated | not tabulated | 0.17% | 0.61% |
| 10 to 40 mV | not tabulated | not tabulated | 0.03% | 0.38% |
| 40 to 120 mV | 1.7% | 27% | 0.06% | 2.3% |
| 120 to 240 mV | 0.13% | 13% | 0.03% | 1.6% |

gm/ID was within 0.08% on the present axis and 0.71% on the 40 mV one. Note that the finer steps below 120 mV also cut the error of gds/ID above 120 mV. Cdd of the nfet in strong inversion reads 1.2% above the small-signal drain current at a tabulated point too, so that difference lies in what Cdd is made of and not in the spline. It falls to 0.7% at 120 mV and to 0.1% at 0.6 V. These figures were read at commit bd6ef16 with the uncommitted changes that brought in the present VDS axis.

The charge matrix is compared with an AC run at 1 kHz that drives the gate, the drain and the source in turn, and reads the imaginary current of every terminal over omega. Note that the kit's subcircuit puts a drain and source resistance (rsh times nrd, about 34 ohm at W = 2 um) in series with the device, which the AC run sees and the operating-point capacitances do not. In triode, where gds is large, this shifts the drain and source rows of the AC run. At the tabulated point VGS = 0.92 V, VDS = 0.24 V, VSB = 0.1 V of the 2/1 um nfet, Cds differs by 1.8%, and at VDS = 70 mV by up to 4.5%. With nrd = nrs = 0 on the instance, the AC run and `cds` agree within 0.01%, so this is not an error of the table. `test_charges_against_ac` therefore takes its points in saturation. The drawn junctions are compared with `capbd` and `capbs` of one instance with `ad`, `pd`, `as` and `ps` as an extraction gives them (0.29 um of diffusion beyond the gate), with the gate at 0.6 V.

| Check | Largest difference | Test bound |
|---|---|---|
| Charge matrix, nfet 1/1 um (VGS 0.61 V, VDS 0.53 V, VSB 0.05 V) and pfet 4/2 um (0.63, 0.47, 0.17 V), tt, 27 C | 0.46% (Csg and Css of the nfet) | 2% |
| Csd at the same points, near 0 | 0.002% of Cgg | 0.1% of Cgg |
| Charge matrix, nfet 4/1 um (0.43, 0.33, 0 V) and pfet 4/2 um (0.63, 0.47, 0 V), slow, -40 C, Csd aside | 0.03% | not tested |
| Drain and source junction, nfet 2/1 um (VDS 0.5 V, VSB 0.2 V) and pfet 4/2 um (0.9, 0.1 V), tt, 27 C | 0.16% | 2% |
| Drain and source junction, nfet 1/0.5 um, AD = AS = 3 um², PD = PS = 9 um, VDS 1.1 V | 0.26% | not tested |

These figures were read at commit aa1a195 with the uncommitted changes that brought in the charge matrix.

## Build time

A full build is 60 ngspice runs: 30 transistor runs of about 8 s each and 30 passive runs of about half a second or less. Runs that are complete and match the grid, every kit model file that the deck reads, the ngspice version and the table format are kept, so a second `longem tables` runs nothing. Without `--jobs` it starts one worker for each core that the process may run on, so a build started under `taskset` keeps to the cores it was given.

Each table file also records, inside the archive, the device, corner and temperature it was built for and the digest of its grid, as its `.json` file does. The lookup refuses a file whose record does not match its name, such as a table copied over another, and `longem tables` builds it again. Tables of format 3 carry no such record, so all of them are built once more. Format 5 added the charge matrix and the junction arrays, and the lookup refuses a transistor table that lacks any of them or whose junction arrays do not match the VDS axis.

The build is timed with `longem tables --out DIR --jobs 2`, pinned to cores 0 and 1, where DIR is a new empty folder outside the repository for every run. It is timed as a whole process over three runs after a warm-up, and the median is quoted.

| Grid | Commit | Wall | CPU | Size |
|---|---|---|---|---|
| three widths, eight lengths | 43b62ca | 66.0 s | 130.3 s | |
| 40 mV VDS axis | 002e53b | 108.9 s | 216.3 s | |
| 40 mV VDS axis, timed again | bd6ef16 | 87.5 s | 173.8 s | 944 MB |
| small-VDS axis, VSB to 0.4 V | bd6ef16 with uncommitted changes | 114.1 s | 226.7 s | 1192 MB |
| present grid, VSB to 0.6 V | 494c7c3 | 154.3 s | 300.8 s | 1668 MB |

The third and fourth rows were timed run by run in alternation, on a machine that other jobs shared, and the small-VDS axis took 1.32 times the wall time and the CPU of the 40 mV axis (median of the three pairs). An earlier call of the same kind gave 122.9 s against 108.2 s, a ratio of 1.15, so the machine's load moved the absolute times by up to 20% between calls. The VDS axis has 43 points where the old one had 34, so the tables are 1.26 times as large. The last row was timed on its own, three runs after a warm-up, while sizing runs and an extraction ran on other cores of the eight. Its VSB axis has seven points where the row above had five, so the tables are 1.4 times as large and took 1.33 times the CPU. A build of the present grid on all eight cores, with nothing else running, took 43 s of wall time and 291 s of CPU, timed once with `time`.

The charge matrix of format 5 saves 19 operating-point vectors of each instance where format 4 saved 13. On all eight cores, one build of each format, run one after the other into new folders at commit aa1a195 with the uncommitted changes that brought in the charge matrix, took 129.5 s of wall time and 848 s of CPU for format 5 against 102.7 s and 666 s for format 4, so 1.26 and 1.27 times as much. The tables take 2962 MB against 1667 MB. One nfet run pinned to one core took 19.8 s against 13.3 s. Format 4 took 102.7 s here against the 43 s quoted above for a build with nothing else running, so only the ratios carry over.

CI builds the tables on two cores, so it spends about three minutes on them. One `longem lookup` of a transistor took 0.77 s of CPU at commit b3c64a8 (median of five runs, one core pinned), most of it reading the table and fitting the spline of one length. With the present grid it took 1.02 and 1.16 times the CPU of the 40 mV axis in two calls of five alternate runs each (medians of 0.80 and 1.02 s).

The narrow width and the lengths of 6 and 10 um were added for the start-up inverter, whose load MS2 is drawn at 0.42/10 um, so that the model reads every device of the core at a tabulated size.
