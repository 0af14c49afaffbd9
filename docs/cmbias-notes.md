# cmbias design notes

`cmbias` is a beta multiplier regulated by an amplifier. M1 is a diode-connected NMOS and M2, an equal NMOS, carries RS in its source. The PMOS mirror sets K as the ratio of M3 units to M4 units, so M1 runs at K times the current density of M2 (Voltage Reference Circuits, "Addition of RS to Define the Currents"). A five-transistor OTA with an NMOS input pair holds the M2 drain `d2` equal to VBN and drives the PMOS gates `pg`. MOUT copies the M4 branch into IOUT.

The sizing below is hand-written in `designs/cmbias.params.toml` and stands until the search replaces it.

## Ports

| Port | Function |
|---|---|
| VDD | supply, 1.08 to 1.32 V |
| VSS | ground and substrate |
| IOUT | copy of the M2 branch current, sourced into the user's load |
| VBN | gate of M1, for NMOS mirrors |

## Devices

| Device | Type | W/L (um) | Units | Nets (d g s) |
|---|---|---|---|---|
| M1 | nfet_01v8_lvt | 1/1 | 4 | VBN VBN VSS |
| M2 | nfet_01v8_lvt | 1/1 | 4 | d2 VBN s2 |
| M3 | pfet_01v8_lvt | 4/2 | 4 (K = 4) | VBN pg VDD |
| M4 | pfet_01v8_lvt | 4/2 | 1 | d2 pg VDD |
| MOUT | pfet_01v8_lvt | 4/2 | 1 | IOUT pg VDD |
| MA1, MA2 | nfet_01v8_lvt | 4/1 | 2 each | da d2 tail, pg VBN tail |
| MA3, MA4 | pfet_01v8_lvt | 2/2 | 1 each | da da VDD, pg da VDD |
| MA5 | nfet_01v8_lvt | 1/2 | 1 | tail VBN VSS |
| MS1 | nfet_01v8_lvt | 1/1 | 1 | su VBN VSS |
| MS2 | pfet_01v8_lvt | 0.42/10 | 1 | su VBN VDD |
| MS3 | nfet_01v8_lvt | 1/0.5 | 1 | pg su VSS |
| RS | res_xhigh_po | 0.69 x 9 | 1 segment | s2 to VSS |
| RZ | res_xhigh_po | 0.69 x 10 | 7 segments | cz to d2 |
| CC | cap_mim_m3_1 | 30 x 30 | 1 | pg (top plate) to cz |

`d2` feeds the input device on the diode side of the OTA load, so it is the non-inverting input. A rise of `d2` raises `pg` and cuts the M4 current, which is the negative feedback that regulates the core.

## Sizing

We sized the core for three bounds and checked each on the schematic with the sign-off command.

| Bound | Figure | Run |
|---|---|---|
| IOUT at least 1 uA at the slow corner | 1.90 uA at slow, -40 C, the least of the 15 corner and temperature points | `signoff sim signoff/cmbias.toml dc --schematic`, commit 968af9b |
| Supply at most 45 uA at the fast corner | 28.8 uA at fast, 125 C, the most of the 15 points | same run |
| OTA tail VDS at least 0.12 V at slow, -40 C and 1.08 V | 0.133 V | `signoff sim signoff/cmbias.toml op --schematic --corner slow`, commit 8cb8764 |

The same `dc` run gave IOUT from 2.17 to 3.66 uA and a supply of 14.6 to 23.5 uA over its 30 mismatch samples at typical. The tail is the tightest node. With an input pair of 4/1 um and a tail of 1/1 um it was 0.10 V at slow and -40 C, so we doubled the input pair to two units and lengthened the tail to 2 um, which halves the tail current to about a quarter of the M2 branch current.

RS is one straight segment. With three segments of 3 um in series, 13 of 30 mismatch samples of the `dc` sweep stopped with an ngspice error in the kit's resistor expression (`out of range for ^`) at some sweep point, and the run was void. One segment of 9 um gave none in 30 samples.

The same error stays possible in the `dc` sweep, because direct Newton iteration fails at most sweep points and ngspice falls back on gmin stepping at each. On the extracted netlist at 5 mV steps, one of the 45 runs (typical, mismatch sample 24) stopped with it. A rerun of those 45 decks outside sign-off, with the same start-up file, gave 3652 gmin steppings in all. Removing the RZ chain from one typical deck took its count from 42 to 0 over 0.9 to 1.2 V, so the chain's nodes, which carry no DC current, are where Newton fails. Options that we tried on that deck (itl1 and itl2 of 500, rshunt, gmin, reltol, abstol, vntol) left the count near 40, or at 20 for the iteration limits. The bench now steps by 10 mV. This halved the gmin steppings, and all 45 runs ended without error, with the same final IOUT and supply as at 5 mV. It is a fix of the run count, not of the cause, and a new mismatch draw may meet the error again.

The start-up inverter holds `su` below 6 mV in the running core at every corner of the `op` run, so the pull-down MS3 is off. With VBN at 0 V, `su` is at VDD and MS3 pulls `pg` down.

## Layout

`layout/cmbias.tcl` is a Magic script that reads the parameter dict written by `longem views` and places the kit's device generators, one finger a unit. Three blocks stand in a column, each in its own closed tap ring:

- the NMOS pair, M1 and M2 in two rows, ABBA over BAAB, with a dummy at each end of each row, in a p+ ring on VSS;
- the OTA pair, tail and start-up NMOS, the pair interleaved with a dummy at each end, in a p+ ring on VSS;
- the PMOS mirror (M3 units split on both sides of M4 and MOUT, with end dummies) and the OTA loads and MS2, in an n-well with an n+ ring on VDD.

RS (one segment) and RZ (seven segments joined in metal1) lie side by side in a fourth p+ ring, with a dummy segment at each end of each group, and the MIM capacitor stands over them. Each net runs in a metal2 track beside its row to a metal3 spine west of the blocks, and the ports VDD, VSS, IOUT and VBN are labelled on metal3 at the foot of their spines. The cell is 71.95 x 55.63 um (4003 um²).

The kit's generators draw their contacts wrongly once Magic's units are set to microns (the metal1 and mcon of a device shrink to one grid step, so that every source and drain is open), so the script returns to the default units before each call.

## Sign-off on the extracted netlist

`signoff run signoff/cmbias.toml` at commit d3e9199 ended in SIGNOFF OPEN in 51 s on this machine: drc, lvs, pex, lock and rebuilt passed, and every open item stands on its own row of `signoff/pending`.

| Row | Figure on the extracted netlist | Where |
|---|---|---|
| iout | 1.900 uA least, 4.364 uA most | least at slow, -40 C |
| supply | 28.81 uA most, 12.51 uA least | most at fast, 125 C |
| iout_mc | 2.140 to 3.209 uA over 30 samples | typical |
| supply_mc | 14.48 to 21.04 uA over 30 samples | typical |

## Compensation

The plan's first compensation, 1 pF from `pg` to the M2 drain, oscillates. In a prototype transient at typical with a 1 us ramp, IOUT swung between about 0.8 and 10 uA near 360 kHz. A loop-gain probe (Tian's method) in series with the OTA output gave a loop-gain phase of -256° to -264° at the unity crossing at typical, slow and fast. The capacitor feeds `pg` forward into `d2`, the OTA's non-inverting input, and above gm4/C that path is faster than the inverting one through M4.

RZ in series with the capacitor keeps that path inverting up to the crossing. With the committed netlist (RZ of seven 10 um segments, CC of 30 x 30 um), the same probe gave a margin of 76° to 119° and a gain margin of 9.8 to 13.3 dB over the 15 corner and temperature points, with one unity crossing each, between 1.3 and 3.4 MHz.

| Point | Phase margin | Unity crossing | Gain margin |
|---|---|---|---|
| typical, 27 C | 103° | 1.9 MHz | 12.0 dB |
| slow, -40 C, 1.08 V | 119° | 3.2 MHz | 9.8 dB |
| fast, 125 C, 1.32 V | 76° | 1.9 MHz | 13.1 dB |

Transients of the committed netlist after ramps of 1 us, 100 us and 1 ms settled to 1% of the final IOUT within 1.9 us of the ramp's end at typical, slow and fast at their own temperatures, sf at -40 C, fs at 125 C, fast at -40 C and slow at 125 C (gear integration, largest step tramp/500 and no less than 10 ns). These probe and ramp runs used prototype ngspice decks outside the repository, on the kit's models at the specification's corners, and are not part of CI. The `loop` and `startup` benches will measure both on the extracted netlist.

## Resistor temperature coefficient

The kit's res_xhigh_po model carries no temperature coefficient in ngspice, while its model text gives tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about 25 C. A prototype DC sweep of the committed netlist scaled the lengths of RS and RZ by that factor (0.780 at 125 C, 1.172 at -40 C). The fast corner at 125 C and 1.32 V then drew 43.3 uA, typical, sf and fs at 125 C drew 34.1 to 34.4 uA, and the slow corner at -40 C and 1.08 V gave 1.54 uA of IOUT. All are inside their rows, and the supply keeps 6.7 uA of margin.

## Faults

| Fault | Schematic run | Sign-off run, extracted | Row that fails |
|---|---|---|---|
| K = 1 (`tests/faults/k_one.patch`, on the parameters) | IOUT 0.012 to 0.97 uA over 14 points, and one run (fast, 125 C) void with an ngspice error in the resistor expression | IOUT 0.0118 to 1.53 uA, 14 of 15 points below 1 uA | iout |
| RS shorted (`tests/faults/rs_short.patch`, a metal1 strap from the s2 end of RS to its ring) | Supply 68 to 256 uA over the 15 points, netlist with M2's source on VSS | Supply 67.8 to 256.3 uA, all 15 points above 50 uA | supply |

The schematic runs used `signoff sim signoff/cmbias.toml dc --schematic` on a patched copy of commit 8cb8764 (the RS short then as a netlist edit). The sign-off figures are from the run of commit d3e9199 above. The start-up, compensation and guard-ring faults have `[[fault]]` entries whose patches are not written yet, so they fail and stand on the pending list.
