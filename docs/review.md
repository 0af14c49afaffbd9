# Review findings and what covers them

The first design review of the Longem architecture found fifteen faults, DR-1 to DR-15. This table names, for each, the test or run that shows its fix, or says that the part is not built yet and what will build it. A row names only what exists in the repository now.

| Finding | Fix | Covered by |
|---|---|---|
| DR-1. Resistor and capacitor corners missing from the tool | Tables at every corner of the specification, resistor and MIM included | Not built yet. The table builder (`longem tables`) will cover it. The sign-off corners already pair the process with its resistor and capacitor corner, and the `dc` rows run at them. |
| DR-2. A bent RS extracts longer than drawn | RS as straight segments joined in metal, the same in the netlist and the bench replica | RS is one straight segment and RZ seven straight segments in `designs/cmbias.params.toml` and `layout/cmbias.tcl`. LVS in `signoff run signoff/cmbias.toml` compares the drawn devices. The replica in the `gm` bench is not built yet. |
| DR-3. CI compared generated files with themselves | Generators write under `build/`, and `[[rebuilt]]` pairs each committed copy with the fresh one | `[[rebuilt]]` entries for the netlist, schematic and symbol in `signoff/cmbias.toml`, and `.ci/run`, which deletes `build/` before it writes the views. |
| DR-4. The datasheet read a file that any run replaces | The datasheet reads only its own block's folder | Not built yet. `longem datasheet` will cover it. |
| DR-5. The LNA gain argument left out the output resistance | `longem size lna` models Ro at all fifteen points | Not built yet. The LNA issue will cover it. |
| DR-6. `settle_us` negative for slow ramps and blind to a stalled core | Settling counted from the end of the ramp, started DC value from `.nodeset`, window length printed for a stalled core | Not built yet. The `startup` bench will cover it and stands on the pending list. |
| DR-7. A wildcard pending row hides regressions | One pending row for each failing item once a layout exists | `signoff/pending` lists each open item of `cmbias` on its own row, with no `cmbias:*` row. |
| DR-8. The compensation fault could crash or test a different design | Compensation as its own step, the fault patching only the comparison that applies the bound | Not built yet. `longem compensate` will cover it, and the fault stands on the pending list. |
| DR-9. K = 1 may be held off zero by the helper | Simulate the patched copy before writing the entry | The K = 1 patch was simulated on the schematic with `signoff sim signoff/cmbias.toml dc --schematic` (figures in "cmbias design notes", section "Faults"), and its `[[fault]]` entry names the row that broke, `spec:iout`. The faults check of `signoff run signoff/cmbias.toml` rebuilds the layout of the patched copy and finds that row failing on the extracted netlist. |
| DR-10. Name mismatch of the layout check | One name, `longem layoutcheck` | Not built yet. The layout check issue will cover it. The guard-ring `[[fault]]` entry in `signoff/cmbias.toml` already calls the check by that name; it fails until the check exists and stands on the pending list. |
| DR-11. A PMOS helper cannot start the core at the slow corner | NMOS pull-down on `pg` driven by an inverter that senses VBN | Devices MS1 to MS3 in `designs/cmbias.params.toml`. The `dc` bench sweeps VDD up from 0 V at every corner and temperature and finds the started core (figures in "cmbias design notes", section "Sizing"). The on and off conditions from the tables wait for the model issue. |
| DR-12. The OTA tail has no headroom at the slow corner and -40 C | Tail VDS of 0.12 V or more at slow, -40 C and 1.08 V | The `op` bench, run with `signoff sim signoff/cmbias.toml op --schematic --corner slow` (figure in "cmbias design notes", section "Sizing"). |
| DR-13. The supply row fails at the fast corner | Supply at most 45 uA at fast and IOUT at least 1 uA at slow in the search | The hand sizing meets both bounds in the `dc` runs of "cmbias design notes", section "Sizing". The search that will hold them is not built yet. |
| DR-14. Start-up transients break the CI time estimate | Largest step tramp/500, a breakpoint at the ramp's end, a 30 us window, each bench budgeted by CPU time | Not built yet. The `startup` bench will cover it. `.ci/run` prints the time of each stage. |
| DR-15. The compensation fault reran the whole search | Numeric functions built once, fifteen points solved at once, the fault rerunning only compensation | Not built yet. The model and compensation issues will cover it. |
