# Bias core model

The sizing starts from a square-law model of the core. Every device follows ID = (β/2)(VGS − VTH)², all thresholds are equal and body effect is left out. The model is derived with sympy in `longem/model.py`, and every small-signal network in it is written as node equations and solved by `longem/network.py`. The names M1 to M4, K and RS are those of "cmbias design notes". The derivations follow Ke-Horng Chen's notes "Voltage Reference Circuits", cited below by section.

## DC loop

M1 is diode-connected with gain factor β1 and carries I1 = KP·I2, where KP is the PMOS ratio (M3 over M4). M2 has gain factor β2 = KN·β1, where KN is the NMOS width ratio, carries I2 and has RS in its source. The loop closes on

    VGS1 = VGS2 + I2·RS

With u = √I2 the overdrives are multiples of u, and the equation becomes a quadratic in u with two roots. The root u = 0 is the degenerate state, which the start-up circuit must leave. The other gives

    I2 = 2 (√K − 1)² / (β2·RS²),   K = KN·KP

We check the root itself as well as I2, because a loop written with the wrong sign of I2·RS gives the same I2 from a negative √I2.

Two cases follow from it.

- The notes have equal PMOS devices (KP = 1, K = KN) and β1 = μn·Cox·(W/L)N. Then Iout = I2 = 2/(μn·Cox·(W/L)N·RS²)·(1 − 1/√K)² and gm1 = √(2·β1·I1) = 2(1 − 1/√K)/RS (Voltage Reference Circuits, "Addition of RS to Define the Currents" and "Constant-Gm Biasing").
- Our core has equal NMOS devices (KN = 1, K = KP), so M1 carries K times the current of M2. Then gm1·RS = 2√K(√K − 1), which is 4 at K = 4. gm1 depends on RS and K alone.

## Plain loop

The notes break the loop at the gate of one PMOS (Voltage Reference Circuits, "Break the Feedback Loop between the Gate of two PMOS"). We write the small-signal network in the notes' naming.

| Device | Drain | Gate | Source | Transconductance |
|---|---|---|---|---|
| M3A | Vo | Vo | VDD | gm3 |
| M3B | x | Vi | VDD | gm3 |
| M2B | x | x | ground | gm2B |
| M2A | Vo | x | b | gm2A |

C1 is placed at Vo, C2 at x, and RB in parallel with CP from b to ground. VDD is an AC ground. Solving the node equations gives the notes' result

    Vo/Vi = (gm2A/gm2B)(s·CP·RB + 1) / [(s·C1/gm3 + 1)(s·C2/gm2B + 1)(s·CP·RB + gm2A·RB + 1)]

| Root | Value |
|---|---|
| z1 | −1/(CP·RB) |
| p1 | −(1 + gm2A·RB)/(CP·RB) |
| p2 | −gm3/C1 |
| p3 | −gm2B/C2 |
| DC gain | gm2A/(gm2B·(1 + gm2A·RB)) |

With unequal PMOS transconductances, gm3A for the diode and gm3B for the driven device, the transfer is the same times gm3B/gm3A. The zero and the poles do not move, and the form is exactly the notes' when gm3A = gm3B.

## C2 inequality

The notes stabilise the plain loop by adding capacitance at C1 or C2 so that one pole dominates over p1 (Voltage Reference Circuits, "Magnitude Plot & Stability" and "Compensation"). We take C1 as negligible and p3 = gm2B/C2 as the dominant pole. Above p3 the gain falls until z1 and stays flat at DC gain·p3/z1 up to p1, and that plateau must stay below 1. From the zero and poles found above,

    DC gain·p3/z1 = gm2A·CP·RB / (C2·(1 + gm2A·RB))

so the loop needs

    C2 > CP·gm2A·RB / (1 + gm2A·RB)

The inequality on the slide is garbled in our copy of the notes, and this is our reading of it. It tends to C2 > CP when gm2A·RB ≫ 1.

## Regulated loop

In our core a five-transistor OTA with an NMOS input pair holds `d2` and drives the PMOS gates `pg`. We reduce the core to three nodes and break the loop at the OTA output.

| Element | Between | Value |
|---|---|---|
| OTA | current into `pg`, controlled by `d2` (non-inverting) | Gm |
| OTA output | `pg` to ground | go, Cg |
| M4 | current into `d2`, controlled by `pg` (inverting) | gme |
| M2 side | `d2` to ground | gd, Cd |
| CC | `pg` to `cz` | CC |
| RZ | `cz` to `d2` | RZ |

A test current is injected at `pg` in place of the OTA's controlled current. The return ratio T is minus the OTA current that comes back (Gm·v(d2)) over the injected current, so T is positive at DC for negative feedback.

    T0 = Gm·gme / (go·gd)

T has one zero, at s = gme/(CC·(1 − gme·RZ)). It lies in the left half plane when RZ > 1/gme, and then the path through CC stays inverting up to the crossing. At RZ = 1/gme the zero is at infinity. The denominator is 1 + a1·s + a2·s² + a3·s³ with

| Coefficient | Value times go·gd |
|---|---|
| a1 | go·Cd + gd·Cg + go·gd·CC·RZ + CC·(go + gd + gme) |
| a2 | Cg·Cd + CC·RZ·(go·Cd + gd·Cg) + CC·(Cg + Cd) |
| a3 | Cg·Cd·CC·RZ |

We take widely separated poles, p1 = 1/a1 and p2 = a1/a2. The loop crosses unity at T0·p1, and a phase margin PM needs

    T0·p1 ≤ p2·tan(90° − PM)

Multiplied by (go·gd)², this is a quadratic in CC that opens upwards, and the least CC is its larger root. Where the quadratic has no real root or only negative ones, any CC meets the margin and the bound is 0. The bound leaves out the zero and the third pole. For CC ≫ Cg·Cd/(Cg + Cd) the third pole lies near (Cg + Cd)/(RZ·Cg·Cd).

With go → 0, gd → 0 and RZ = 1/gme the bound becomes

    CC = CCM·(1 + √(1 + 4·Cs/CCM)) / 2,   CCM = Gm·(Cg + Cd) / (gme·tan(90° − PM)),   Cs = Cg·Cd/(Cg + Cd)

CCM is the classic two-stage Miller result. The exact root does not reduce to it in that limit alone, because a2 keeps its Cg·Cd term. The reduction also needs CCM ≫ Cs, the pole-splitting assumption of the classic result, and we check it as the limit Gm → ∞ of the ratio of the two. At Gm = gme = 20 uS, Cg = 0.2 pF, Cd = 0.01 pF and PM = 60°, the bound is 0.373 pF against a Miller value of 0.364 pF.

## Start-up conditions

Each condition is a signed margin in volts that is positive when it is met. The notes' helper must turn on with the core off and stay off once it runs (Voltage Reference Circuits, "Start-up Circuit"). Our sensed helper is the inverter MS1 and MS2, whose output `su` drives the pull-down MS3 on `pg`.

| Condition | Margin |
|---|---|
| notes' helper on | VDD − (VTH1 + VTH5 + \|VTH3\|) |
| notes' helper off in the running core | (VGS1 + VTH5 + \|VGS3\|) − VDD |
| sensed helper on, VBN at 0 V | su − (VTN + 0.2 V) |
| sensed helper off in the running core | (VTN − 0.1 V) − su |

`longem startup cmbias` prints, at each corner and temperature, the four margins and the voltages they are formed from. It ends with the least of each margin and the point where it falls.

| Name | Value |
|---|---|
| `vth1_v` | VTH of M1, diode-connected (VGS = VDS = VTH) with its source at VSS |
| `vth5_v` | VTH of the notes' helper M5, taken as a diode-connected unit of M1 with VSB = VTH1, or at the tables' largest VSB when VTH1 is above it, in which case it is a lower bound |
| `vth3_v` | \|VTH\| of M3, diode-connected with its source at VDD |
| `notes_on_margin_v` | notes' helper on, from `vth1_v`, `vth5_v` and `vth3_v` |
| `notes_off_margin_v` | notes' helper off in the running core, with VGS1 = VBN, \|VGS3\| = VDD − pg, and VTH5 read at the running VBN and pg |
| `su_core_off_v` | output `su` of the inverter MS1 and MS2 with VBN at 0 V |
| `su_running_v` | `su` in the running core |
| `sensed_on_margin_v` | sensed helper on, from `su_core_off_v` and the VTN of MS3 with `pg` at VDD − \|VTH4\|, where the mirror begins to conduct |
| `sensed_off_margin_v` | sensed helper off in the running core, from `su_running_v` and the VTN of MS3 at the running `pg` |

All of them are in volts. A negative margin means that the condition is not met at that point.

## Numeric functions

The sizing evaluates the model at the 15 corner and temperature points at once. Each function below is built with `sympy.lambdify` from the derived expression the first time it is called in a process, and takes numpy arrays.

| Function | Returns |
|---|---|
| `seed_current(k, beta2, rs)` | I2 in A |
| `gm1_rs(k)` | gm1·RS of our core |
| `plain_transfer(frequency, gm2a, gm2b, gm3a, gm3b, c1, c2, cp, rb)` | Vo/Vi of the plain loop, complex |
| `cc_bound(gm, gme, go, gd, cg, cd, rz, phase_margin)` | least CC in F, for PM in degrees |
| `rz_bound(gme)` | least RZ in ohm |

The start-up margins are `helper_on_margin`, `helper_off_margin`, `sensed_on_margin` and `sensed_off_margin`.

## Proofs

`longem proofs` derives the model and checks each result against its closed form, by simplifying the difference to 0 with sympy. When every proof holds, it prints each name followed by "holds". A proof that fails, or that sympy cannot carry out, raises `ModelError`, and the tool then names every failed proof and exits with status 2. Every command that builds the model of the core runs the proofs first, so the tool refuses to run when a proof fails. The proofs take about 2 s.

| Proof | Holds when |
|---|---|
| dc_loop_general | I2 and √I2 match the general result in K, β2 and RS |
| dc_loop_notes | Iout and gm1 match the notes for KP = 1 |
| dc_loop_ours | gm1·RS = 2√K(√K − 1) for KN = 1 |
| plain_loop_transfer | Vo/Vi matches the notes' transfer |
| plain_loop_zero | the only zero is z1 |
| plain_loop_poles | the poles are p1, p2 and p3 |
| plain_loop_dc_gain | the DC gain matches the notes |
| plain_loop_pmos_ratio | unequal PMOS scale Vo/Vi by gm3B/gm3A and give the notes' form when equal |
| c2_inequality | the bound on C2 is CP·gm2A·RB/(1 + gm2A·RB) and tends to CP |
| regulated_loop_dc_gain | T0 = Gm·gme/(go·gd), positive |
| regulated_loop_zero | the zero and RZ > 1/gme as above |
| regulated_loop_coefficients | a1, a2 and a3 as above |
| regulated_loop_miller | the CC bound reduces to the Miller result in the limits above |

`tests/faults/model_loop_sign.patch` flips the sign of I2·RS in the DC loop, and `tests/test_model.py` checks that `longem proofs` then fails on dc_loop_general.
