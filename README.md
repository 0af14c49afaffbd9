# Longem

Longem sizes constant-gm bias cores, and later the resistive-feedback LNAs they feed, on the SKY130 PDK (sky130A) with low-threshold devices at 1.2 V. It writes the xschem schematic, the SPICE netlist and the Magic layout of what it sized, and the sign-off command `signoff` judges them against the specification in `signoff/`.

The first block is `cmbias`, a beta multiplier whose PMOS mirror sets the current ratio K and whose mirror gates are driven by a five-transistor OTA that holds the drains of M1 and M2 equal. An NMOS pull-down, driven by an inverter that senses VBN, starts the core, and a MIM capacitor in series with a res_xhigh_po resistor compensates the loop. `longem size` sizes it for the gm1 target of `designs/cmbias.toml`, `longem compensate` adds the compensation, and "cmbias design notes" gives the figures that support the result.

## Setting up

On a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | Builds the Python environment and the device tables, sizes and compensates the core into `build/designs/`, writes every view, draws the layout, netlists the testbenches and runs sign-off |
| `make test` | Builds the Python environment and the device tables, draws and extracts the layout, and runs the unit tests |

The machine must provide Python 3.11, ngspice, Magic, xschem, the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`. `make layout` stops and names the missing file when `$PDK_ROOT` does not hold the kit's Magic startup and tech files. The Python packages are pinned in `pyproject.toml` and installed into `.venv` from PyPI.

`signoff` is a tool that the project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that some checks failed and every one of them is on the pending list, `signoff/pending`, which CI prints. Note that `signoff run`, and with it `make` and CI, exits with 0 on `SIGNOFF OPEN` as well as on `SIGNOFF PASS`, so the exit status does not tell the two apart. Read the last line of the run, and the pending list for what is still open. `make` fails on `SIGNOFF FAIL`, which means that a check failed that is not on the list.

## Flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| Device tables | `longem tables` | `designs/tables.toml`, the corners of `signoff/cmbias.limits.toml` | `build/tables/` |
| Sizing | `longem size cmbias` (`make size` in place, `make designs` into `build/designs/`) | `designs/cmbias.toml`, `netlist/cmbias.spice`, `build/tables/` | `designs/cmbias.sized.toml` |
| Compensation | `longem compensate cmbias` | the sized file, `designs/cmbias.toml`, `netlist/cmbias.spice`, `build/tables/` | `designs/cmbias.params.toml` |
| Views | `longem views cmbias` (xschem netlists the sized schematic) | `designs/cmbias.params.toml`, `designs/cmbias.sch`, `designs/cmbias.toml` | `build/netlist/`, `build/xschem/`, `build/layout/cmbias.params.tcl`, `build/benches/cmbias/params.spice` |
| Predictions | `longem predict cmbias`, `longem startup cmbias` | `designs/cmbias.params.toml`, `netlist/cmbias.spice`, the wiring of `designs/cmbias.toml`, `build/tables/`, `signoff/cmbias.limits.toml` | the predicted figures, marked where they miss the specification, and start-up margins at each corner and temperature, on standard output |
| Layout | `make layout` (Magic runs `layout/cmbias.tcl`) | `build/layout/cmbias.params.tcl` | `build/gds/cmbias.gds` |
| Testbenches | `make benches` (xschem netlists `benches/cmbias/*.sch`) | `build/xschem/cmbias.sym` | `build/benches/cmbias/*.spice` |
| Sign-off | `signoff run signoff/cmbias.toml` | all of the above | `build/signoff/cmbias/` |

The committed parameters in `designs/` are the design database, and the views and the layout take their sizes only from them. `make size` sizes and compensates the core in place, for a designer who changed the target, the grid or the tool, and the new files are then committed. `make` and CI write fresh copies under `build/designs/`, and sign-off fails when they differ from the committed ones. `make layout` runs neither the tables nor the search.

`longem size` writes the target it sized for into a `[target]` table of the sized file, and `longem compensate` carries that table into the parameters. The table holds the target's `gm1_us` and `k` and a `digest`, the first 16 hex digits of the sha256 of the target file's parsed values, so an edited comment keeps the digest and any changed value does not. `compensate`, `views`, `predict` and `startup` compare the table with the target file in use (`--target`, default `designs/cmbias.toml`). They exit with 2 and name both figures, or both digests, when the two differ, and they refuse a file without the table as one that `longem size` did not write. A changed target must therefore be sized again before the views follow it, and a failed `size` writes nothing. The parameter files of the test cases carry the table too, and `tests/cases/write_records.py` writes it again after a change of the target.

`longem size cmbias` is a TPE search of optuna with the target's seed and trial count, on one thread. Each trial draws the sizes of every device from the target's unit grid (M1 and M2 share one size and an even count), and RS's length is then solved rather than drawn. gm1 falls as RS grows, so one solve over a ladder of lengths 0.5 um apart finds where gm1 at typical and 27 C crosses the target, `brentq` of scipy solves within that interval, and the root is put on the grid's nearest 0.05 um step. Where gm1 crosses the target more than once, the crossing at the longest RS is taken. Where the grid's RS range holds no crossing, the trial records the gm1 that it reaches at both ends and keeps the nearer end, which still counts as at the target when it is within 2%. The core is then solved from the tables at the fifteen corner and temperature points, compensated as `longem compensate` does, and checked against its constraints: gm1 within 2% of the target at typical and 27 C, IOUT of at least 1 uA at slow and -40 C and a supply of at most 45 uA at fast and 125 C, both also with the kit's resistor temperature coefficients applied, an OTA tail VDS of at least 0.12 V at slow and -40 C, the start-up margins at the slow and fast corners, a phase margin of at least 50° at every point with the target's wiring capacitances, and a power-up into the intended state at every point. The objective is the gm1 error plus the gm1·RS spread less one. A trial without an operating point never ranks ahead of a solved one, nor a trial off the gm1 target ahead of one at it, both in the command's own ranking and in the constraint values that TPE is given. After the search the power-up path is followed on the feasible trials in the order of their objective, until one reaches the intended state at every point or five have not. One progress line for each tenth of the trials goes to standard error, with the trials done, the feasible ones so far and the best objective, and at the end `size` prints the chosen sizes and the gm1 reached against the target in uS.

Before the search, `size` refuses, with the key or the range named, an unknown key anywhere in the target file, a `--trials` below 1, and a gm1 target outside the band that the grid's RS can reach at the target's K. That band runs from half the square law's gm1·RS over the longest RS to K·ln K, the weak-inversion limit, over the shortest. When no trial meets every constraint, the command exits with 2, writes nothing, and says in this order how many trials reached the gm1 target, the range of gm1 that the solved trials reached between them at typical and 27 C, and then either the constraints that the best trial at the target missed, with their figures, or, when no trial reached it, the gm1 and RS of the trial that came nearest.

## A new target

`longem` is `.venv/bin/longem`, or plain `longem` after `. .venv/bin/activate`. To size the core for another gm1 or K:

1. Edit `[target]` in `designs/cmbias.toml`: `gm1_us` at typical and 27 C, and `k`.
2. `make size` sizes and compensates the core in place, into `designs/cmbias.sized.toml` and `designs/cmbias.params.toml`. It exits with 2 and changes nothing when no trial meets every constraint.
3. `make views` writes the views of the new parameters under `build/`.
4. Copy the generated files that the `[[rebuilt]]` rows of `signoff/cmbias.toml` compare with their committed copies: `build/netlist/cmbias.spice` to `netlist/`, and `build/xschem/cmbias.sch` and `build/xschem/cmbias.sym` to `xschem/`.
5. `make` builds everything again from the committed files and runs sign-off.

Until step 2 has run, `compensate`, `views`, `predict` and `startup` refuse the old design, as it was sized for another target, so `make views`, `make` and CI fail too.

The topology of the core is drawn once in `designs/cmbias.sch`, a hand-written xschem file, and nothing else describes it. `longem views` fills in the sizes from the parameters and turns each unit count into an instance array (`M1[3:0]`), and xschem netlists the sized schematic into `build/netlist/cmbias.spice`, an array as separate devices. The model that `size`, `compensate`, `predict` and `startup` solve takes its devices and their nets from the committed netlist (`--netlist` names another) and their sizes from the parameters, so a label moved in the drawing moves the prediction and LVS along with it. Testbenches are xschem schematics that place the `cmbias` symbol, with their ngspice control script in a code block, and `make benches` fails when a netlisted bench has no `.control` block. The `xschemrc` at the repository root adds `build/xschem` to the kit's search path, so xschem started from the root opens the benches as `make` netlists them.

The device tables hold ngspice's figures for each transistor, resistor and capacitor of the grid at every corner and temperature of the specification. `longem lookup` reads them at one point, for example `longem lookup nfet_01v8_lvt --corner tt --temp 27 --l 1 --vgs 0.6 --vds 0.6 --vsb 0`, and "Device tables" describes the grid, the sanity bounds and the build time. Each figure is printed with its unit, and transistor figures are per metre of width (`id_per_w` in A/m, `cgg_per_w` in F/m).

The model of the core is derived with sympy and checked against the reference notes by `longem proofs`, and every command that uses it runs those proofs first and refuses to run when one fails. `longem predict cmbias` solves the committed core from the tables and prints `iout_ua`, `gm1_us`, `gm1rs`, `tail_vds_v`, `isupply_ua` and `pm_deg` for each corner and temperature (`--corner` and `--temp` pick one). It also follows VDD up from 0 V in the `dc` bench's 10 mV steps, as the chip powers up, and prints `iout_powerup_ua`, `isupply_powerup_ua` and `powerup` (`intended`, `other` when the power-up IOUT is more than 1% from the solved one, or `lost` when the path could not be followed), and it counts the distinct operating points at each point with the IOUT of each. It marks every IOUT, supply and phase margin that misses its row of `signoff/cmbias.limits.toml` and every point that does not power up into the intended state, ends with a line that names the misses, and exits with 1 when there is one. `longem startup cmbias` prints the start-up conditions of the notes' helper and of ours. "Bias core model" gives the derivations and explains the names that `longem startup` prints, and "cmbias predictions" compares the predictions with ngspice. Every command lists its options, with the corners and temperatures of the specification, under `longem COMMAND --help`.

The `loop` bench is a command, `benches/cmbias/loop.py`, because its deck depends on the netlist it is given. On the extracted netlist that sign-off hands it, it finds every MOS with a diffusion terminal on `pg` and its gate elsewhere, moves those terminals to a new net `pg_driver`, and places Tian's probe between the two, so that the loop through CC and RZ is broken too. It prints the number of terminals moved, `pm_deg`, `ugf_mhz` and `gain_margin_db`, and it exits non-zero when the probe carries more than 1 nA at DC, when the loop gain is not in the negative-feedback sense at 1 Hz, or when it never crosses unity. `make test` compares it with current injection alone on the schematic and on the layout extracted by `signoff extract`.

The `startup` bench, `benches/cmbias/startup.sch`, ramps VDD from 0 V in each of the row's ramp lengths, and its post script `benches/cmbias/settle.py` prints `settle_us`, the time from the end of the ramp until IOUT last leaves the 1% band around the started DC value, within a 30 us window.

The `restart` bench, `benches/cmbias/restart.sch`, holds VBN at VSS and `pg` at VDD through testbench switches for 2 us after the supply ramp and then releases them. Its post script `benches/cmbias/restart.py` prints the same figures timed from the release and `iout_release_na`, and it exits non-zero when IOUT is 1 nA or more while the core is held.

The `predict` bench, `benches/cmbias/predict.py`, is a command too. At each corner of the `pred_iout`, `pred_gm1` and `pred_pm` rows it runs `longem predict cmbias` for that corner, whose phase margin carries the wiring capacitance of `designs/cmbias.toml`, and measures the same figures on the extracted netlist: IOUT after the `dc` bench's sweep, gm1 from a replica of M1 outside the cell whose drain copies VBN, and the margin with the `loop` bench's probe. It prints `iout_ratio`, `gm1_ratio` and `pm_error_deg`, and it exits non-zero when a figure is missing on either side or when the replica moves VBN or IOUT by more than 0.1%.

`benches/cmbias/loopmodel.py` is a study and not a bench. It solves a design with the model and runs Tian's probe in ngspice on the same schematic netlist and wiring, from the model's operating point, and prints both margins at each point. Its figures are in "cmbias predictions".

Each generator writes under `build/`. The committed copies in `netlist/` and `xschem/` name their generator in their first line, and sign-off fails when they differ from the fresh ones. After a change of the parameters, of the drawn schematic or of the tool, run `make views` and copy the new files over the committed ones.

## Repository

| Folder | Contents |
|---|---|
| `longem/` | the tool |
| `designs/` | parameters and drawn schematic of each block, and the grid of the device tables |
| `netlist/`, `xschem/` | generated netlists, sized schematics and symbols |
| `layout/` | Magic Tcl layout generators |
| `benches/` | xschem testbenches, one folder a block |
| `signoff/` | sign-off configurations, copies of the locked limits, the pending list |
| `tests/` | unit tests, `cases/` (own inputs), `faults/` (planted bugs) |
| `doc/` | the notes "cmbias design notes", "Bias core model", "cmbias predictions", "Device tables" and "Design review" |
| `.ci/run` | the CI job |
