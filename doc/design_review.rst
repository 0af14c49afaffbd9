Design review
=============

The Longem architecture was reviewed before design work by readers who had no part in it. The first review sent fifteen findings, DR-1 to DR-15. A second review sent the cases R2-1 and R2-2, which its author found by reading the architecture and the specification, and for each we ran prototype simulations outside the repository on the ``cmbias`` netlists. A later round read the new parts of the architecture (the loop probe, the compensation step, the search, the predictions, the drawn schematic and the testbenches) and sent DR-16 to DR-20. A third round tried the tool as a new user would, found a third operating point of a legal sizing, and read the plans for the power-up path, the one source of topology, the layout check and the start-up and line benches. It sent DR-21 to DR-25 and the power-up finding. An ngspice study of the loop model at commit 6d034d5 found the case of the reciprocal capacitances, and a review on main at the same commit sent the restart, non-physical operating point, ringing and crossings findings.

Each row names the test or run that covers the fix, and only what exists in the repository now. Where the part is not built yet, the row says so and names what will build it. The figures cited are in "cmbias design notes".

.. list-table::
   :header-rows: 1
   :widths: 28 9 30 33

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-1. The tool uses nominal RS, so its IOUT is about 0.54 and 2.2 times off at the slow and fast resistor corners, and it accepts a core that draws far more than 50 uA at the fast corner.
     - High
     - Tables at every corner of the specification, resistor and MIM included, paired as the specification pairs them.
     - ``longem tables`` builds resistor and MIM tables at every corner and temperature of the specification, read from its limits file ("Device tables", section "Passives"). ``test_resistor_against_operating_point`` and ``test_resistor_by_hand`` in ``tests/test_tables.py`` hold the RS segment at the fast corner to its own operating point and to the kit's sheet resistance. ``longem predict cmbias`` solves the core with RS from the resistor tables at each point, and ``test_operating_point_against_ngspice`` in ``tests/test_predict.py`` holds its IOUT, supply and gm1 at typical within 1% of an ngspice operating point. At tt, slow and fast its IOUT and supply were within 0.11% of ``signoff sim signoff/cmbias.toml dc --schematic`` ("cmbias predictions", section "Comparison with ngspice").
   * - DR-2. A bent RS extracts 15 to 30% longer than drawn, and a straight replica in the ``gm`` bench never sees it.
     - Medium
     - RS as straight segments joined in metal, the same in the netlist and the bench replica.
     - RS is one straight segment and RZ seventeen in ``designs/cmbias.params.toml`` and ``layout/cmbias.tcl``. LVS in ``signoff run signoff/cmbias.toml`` compares the drawn devices. The replica in the ``gm`` bench is not built yet.
   * - DR-3. Views written over the committed copies make CI compare a file with itself, so a changed model with stale parameters passes.
     - High
     - Generators write under ``build/``, and ``[[rebuilt]]`` pairs each committed copy with the fresh one.
     - ``[[rebuilt]]`` entries for the netlist, the sized schematic and the symbol in ``signoff/cmbias.toml``, and ``.ci/run``, which deletes ``build/`` before it writes the views.
   * - DR-4. After ``lna`` is signed off, ``spec/values.csv`` holds the LNA's figures, so the core's datasheet is wrong or empty.
     - Medium
     - The datasheet reads only its own block's folder, checks the block name and fails on a missing section.
     - Not built yet. ``longem datasheet`` will cover it.
   * - DR-5. The LNA gain argument leaves out the output resistance, whose change between the slow and fast corners alone spends 2.4 dB of the 3 dB row.
     - High
     - ``longem size lna`` models Ro at all fifteen points and budgets the 3 dB.
     - Not built yet. The LNA work will cover it.
   * - DR-6. ``settle_us`` is about -100 us for a 1 ms ramp, and a stalled core settles onto the zero state.
     - High
     - Settling counted from the end of the ramp, the started DC value from ``.nodeset``, and the window length printed for a stalled core.
     - Not built yet. The ``startup`` bench will cover it, and ``startup`` stands on the pending list.
   * - DR-7. A wildcard pending row keeps CI green when a met row regresses.
     - High
     - One pending row for each failing item once a layout exists, and the locked list narrowed to match.
     - ``signoff/pending`` lists each open item of ``cmbias`` on its own row. The locked pending list is narrowed the same way, and the lock check of ``signoff run signoff/cmbias.toml`` compares the two.
   * - DR-8. Reversing the inequality inside the symbolic checks makes the tool refuse to run, which is no catch, and a full search rerun resizes every device.
     - Medium
     - Compensation as its own step, the fault patching only the comparison that applies the bound.
     - Not built yet. ``longem compensate`` will cover it, and the fault stands on the pending list.
   * - DR-9. With K = 1 the helper can hold the core at its trip point with IOUT above 1 uA.
     - Medium
     - Simulate the patched copy before writing the entry, and name the row that really breaks.
     - The K = 1 patch was simulated on the schematic with ``signoff sim signoff/cmbias.toml dc --schematic``, and its ``[[fault]]`` entry names ``spec:iout`` ("cmbias design notes", section "Faults"). The faults check of ``signoff run signoff/cmbias.toml`` rebuilds the patched copy and finds that row failing on the extracted netlist.
   * - DR-10. A fault that names ``longem layout-check`` fails on the clean copy too.
     - Low
     - One name, ``longem layoutcheck``.
     - Not built yet. The ``guard_ring`` and ``ring_strap`` entries in ``signoff/cmbias.toml`` call the check by that name. Both fail until it exists, and both stand on the pending list.
   * - DR-11. A PMOS helper is a source follower, so ``pg`` stays near VBN + \|VTP\| and M3 barely turns on at the slow corner and -40 C.
     - High
     - NMOS pull-down on ``pg`` driven by an inverter that senses VBN.
     - Devices MS1 to MS3 in ``designs/cmbias.params.toml``. The ``dc`` bench sweeps VDD up from 0 V at every corner and temperature and finds the started core ("cmbias design notes", section "Sizing"). ``longem startup cmbias`` reads the on and off conditions from the tables at every point, and MS2's current is in the predicted supply ("cmbias predictions", section "Start-up"). ``test_sensed_on_margin`` and ``test_sensed_off_margin`` in ``tests/test_model.py`` put a case just past each bound, and ``test_startup_margins_have_their_sense`` in ``tests/test_predict.py`` checks the signs at typical.
   * - DR-12. With VGS1 near 0.66 V, the OTA tail is left 0.05 to 0.1 V at slow and -40 C, and regulation is lost.
     - High
     - Tail VDS of 0.12 V or more at slow, -40 C and 1.08 V.
     - The ``op`` bench, run with ``signoff sim signoff/cmbias.toml op --schematic --corner slow`` ("cmbias design notes", section "Sizing").
   * - DR-13. A core of 26 uA at typical with the tail at M1's current draws 40 to 51 uA at the fast corner and 125 C.
     - High
     - Supply at most 45 uA at fast and IOUT at least 1 uA at slow in the search, and a tail current of at most the M2 branch current.
     - The hand sizing meets both bounds in the ``dc`` runs of "cmbias design notes", section "Sizing". The search that will hold them is not built yet.
   * - DR-14. About 60 runs of the 1 ms ramp at a fixed 10 ns step take 10 to 25 minutes on two cores.
     - Medium
     - Largest step tramp/500 (at least 10 ns), a breakpoint at the ramp's end, a 30 us window, and each bench budgeted by CPU time.
     - Not built yet. The ``startup`` bench will cover it. ``.ci/run`` prints the time of each stage.
   * - DR-15. The compensation fault reruns a search of 5 to 25 minutes.
     - Medium
     - Numeric functions built once, fifteen points solved at once, the fault rerunning only compensation.
     - ``longem.model`` builds its numeric functions once a process with ``sympy.lambdify``, and ``longem predict cmbias`` solves the fifteen points in one batched Newton solve. One evaluation takes about 0.1 s of CPU ("cmbias predictions", section "Evaluation time"). ``longem compensate`` is its own step after the search, and the ``compensation_sign`` fault builds with ``longem compensate cmbias`` and ``make layout`` only. The search of 120 trials, with RS solved in each, takes about 47 s of CPU on one core ("cmbias design notes", section "Search time").
   * - R2-1. The loop bench breaks the loop only at the PMOS gates, so the compensation capacitor from ``pg`` to the M2 drain closes positive feedback around the OTA, and a phase margin above 45° is printed for a loop that oscillates. A lag past 180° loses its sign, and a loop with no crossing prints 180.
     - High
     - The case held for the first compensation of the architecture. With an ideal 1 pF from ``pg`` to the M2 drain and no resistor, the core did not settle after a 1 us ramp at typical (IOUT swinging between 0.79 and 10.7 uA with a period of 0.96 us). Tian's method, with the break in series with the OTA output, gave a loop-gain phase of -258.5° to -265.5° at the unity crossing at typical, slow and fast. We put RZ (seven res_xhigh_po segments of 0.69 x 10 um) in series with a 30 x 30 um MIM capacitor, which keeps the path through the capacitor inverting up to the crossing. The same probe then gave 65.8° to 97.4° of margin on the extracted netlist over the 15 corner and temperature points, and IOUT settled within 3.3 us of the end of ramps of 1 us to 1 ms. The ``loop`` bench follows the rules that this case sets: the probe goes in series with the OTA output, the phase is unwrapped from DC and the margin is signed, and a run whose loop gain never reaches unity prints no margin, so that the row fails.
     - The ``loop`` bench (``benches/cmbias/loop.py``) places the probe in series with every driver of ``pg``, so CC and RZ stay on the load side, and ``signoff run signoff/cmbias.toml`` meets ``pm`` (65.8° to 97.3°) and ``pm_mc`` (55.5° to 90.6°) with it on the extracted netlist ("cmbias design notes", section "Loop gain"). The signed margin, the unwrapped phase and the failure with no crossing are tested on hand-calculated loops in ``tests/test_loop_cases.py`` (``loop_lag_240`` prints −60°, ``loop_below_unity`` fails). The 1 pF oscillation and the settling figures come from prototype runs outside the repository ("cmbias design notes", section "Compensation").
   * - R2-2. With the kit's resistor temperature coefficient (tc1 = -2.47e-3/K), RS at 125 C is 0.76 of its 27 C value, so a core sized to 45 uA at the fast corner draws 59 to 78 uA, and at -40 C an IOUT sized to 1 uA falls below its row.
     - Medium
     - The hand-sized core has margin for it. With RS and RZ scaled by the kit's body coefficients (tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about 25 C), the fast corner at 125 C drew 43.4 uA and the slow corner at -40 C gave 1.54 uA of IOUT, both inside the specification's rows. The search must apply the coefficient in its supply and IOUT bounds. A miss in the study outside CI is treated as a missed crossing.
     - Prototype DC runs outside the repository, with figures and a hand check in "cmbias design notes", section "Resistor temperature coefficient". ``longem.kit.resistor_tempco`` reads tc1, tc2 and tnom of the body and the heads from the kit's model text, and ``longem size`` holds IOUT at slow and -40 C and the supply at fast and 125 C with and without them ("cmbias design notes", section "Sizing").
   * - DR-16. Extraction does not keep drain and source apart, so a probe that picks the OTA output by drain position moves only part of it, and a margin is printed for a loop that was never broken. A MIM line read as drain, gate and source moves CC to the driver side.
     - High
     - Drivers found by device class and connection, capacitors and resistors left on ``pg``, the count of moved terminals printed, and a run with more than 1 nA in the probe at DC failed.
     - ``longem.probe.insert`` finds the drivers by connection, and ``tests/test_probe.py`` checks it on parsed netlists: ``pg`` on the source side of one unit, on the drain of one unit and the source of the other within one array, a MIM top plate and wiring capacitors on ``pg`` (which stay), and refusals of a netlist without ``pg``, without a driver, with a gate and a diffusion on ``pg``, or garbled. On the extracted netlist of the hand core every one of the four moved terminals was a source, and the bench printed ``moved_terminals = 4`` and a DC probe current of 0 at every point. The sized core has one MA2 unit, so it prints 3, which ``tests/test_loop_bench.py`` takes from the parameters. ``tests/test_loop_cases.py`` fails loops with 1.1 nA and −1.1 nA in the probe at DC and passes one with 0.9 nA.
   * - DR-17. Once sizing is generated, the views and the faults can read different parameter files, so a fault edits a file that nothing reads.
     - High
     - The committed parameters are the design database that views and layout read, CI regenerates them under ``build/designs/`` for ``[[rebuilt]]``, and ``make layout`` runs neither tables nor search.
     - ``make designs`` writes ``cmbias.sized.toml`` and ``cmbias.params.toml`` under ``build/designs/``, and two ``[[rebuilt]]`` entries of ``signoff/cmbias.toml`` hold the committed ones equal to them. ``make size`` writes them in place, and ``make layout`` reads only ``designs/``. ``k_one.patch`` edits the generated parameter file, and ``compensation_sign`` runs ``longem compensate`` over the committed sized file before ``make layout``. ``test_two_runs_with_the_same_seed_write_the_same_bytes`` and the compensation step's ``test_two_runs_write_the_same_bytes`` hold the generators to the same bytes.
   * - DR-18. A replica of M1 with gate and drain on VBN sits in parallel with M1, halves K and drops IOUT to about 0.17 of nominal.
     - High
     - Only the replica's gate on VBN, its drain driven by a voltage-controlled copy of VBN, and a run that moves VBN or IOUT by more than 0.1% failed.
     - The ``predict`` bench builds its replica so and fails on a move of more than 0.1% (``longem.measure.replica_shift``). ``test_replica_on_vbn_fails_the_bench`` plants the replica of this finding, drain on VBN, and the bench fails. On the extracted netlist the replica moved neither VBN nor IOUT in the printed digits, and on the schematic its gm equals M1's own to six digits ("cmbias design notes", section "Predictions on the extracted netlist"). The ``gm`` bench is not built yet.
   * - DR-19. The hand core lost 13.6° of margin to extraction at typical, so a tool that predicts the schematic margin is off by more than the ±15° of ``pred_pm``.
     - Medium
     - Wiring capacitances of ``pg``, the M2 drain and the OTA's inner node as committed inputs of the target file, taken from an extraction of the core.
     - ``designs/cmbias.toml`` carries 37.1, 35.4 and 18.8 fF on ``pg``, ``d2`` and ``da``, from the extraction of the hand core, and the search and the compensation place them in the loop. On the sized core the predicted margin lies 1.1 to 3.1° below the extracted one over the fifteen points ("cmbias design notes", section "Sizing"), and ``longem predict`` carries the same wiring, so the ``predict`` bench meets ``pred_pm`` with errors of +1.7 to +2.3° ("cmbias design notes", section "Predictions on the extracted netlist").
   * - DR-20. A bench that reads 0.4° high prints 45.3° for a 44.9° loop, and a loop in positive feedback at DC gets the margin of its mirror image.
     - Medium
     - The 44.9° case must print below 45 and the 45.1° case at or above 45, and the bench requires the negative-feedback sense at the lowest frequency.
     - ``tests/test_loop_cases.py`` runs hand-calculated loops of resistors, capacitors and controlled sources through the bench's own code in ngspice. The 44.9° loop prints 44.92° and the 45.1° loop 45.12°, each within 0.1° of its hand value, and a loop with a DC gain of −3 fails the negative-feedback check. ``tests/test_measure.py`` holds the margin arithmetic to the same cases on sampled loops.
   * - DR-21. A core that is still rising when a 1 us ramp ends, at 40% of its DC value, enters the 1% band 14 us later, and a figure defined by the last time IOUT leaves the band reads 0 us.
     - High
     - ``settle_us`` is the last instant in the window at which IOUT is outside the band, minus the end of the ramp, and 0 only when IOUT is inside from the end of the ramp on.
     - ``longem.measure.settle_time`` computes it so, and ``benches/cmbias/settle.py`` prints it for the ``startup`` bench. ``tests/test_settle.py`` reads the 14 us case as 14 us, an overshoot at its last exit and a waveform that ends outside the band as the window length, and an RC low-pass run through ngspice settles within 1% of its value from the time constant. On the extracted netlist both rows are met, worst 4.87 us at slow, -40 C and a 1 us ramp ("cmbias design notes", section "Sign-off on the extracted netlist").
   * - DR-22. A ``views`` that refuses K of 1 or writes nothing for a design that ``predict`` refuses cannot build the ``k_one`` fault.
     - Medium
     - ``views`` refuses only what it cannot build, and ``predict`` and ``size`` refuse K = 1.
     - ``views`` refuses an unknown key, a table the topology lacks, another cell, K below 1, a length under 0.35 um and odd or unequal pair counts, and builds K = 1 (``test_views_builds_k_one`` in ``tests/test_refusals.py``). ``predict``, ``startup`` and ``compensate`` refuse K = 1, naming the key and the zero-current state, and ``size`` refuses it in the target file (``test_prediction_refuses``, ``test_compensation_refuses_k_one``, ``test_sizing_refuses_k_one``). ``signoff run signoff/cmbias.toml`` still catches ``k_one`` by ``spec:iout``.
   * - DR-23. A line bench that starts the core with one sweep and then sweeps from 1.32 V down can land on the intended 2.8 uA point of a sizing that powers up into 93 uA.
     - High
     - The line change is read from one continuous sweep up from 0 V to 1.32 V.
     - Not built yet. The ``line`` bench will cover it. A sweep up to 1.32 V and back down on the short-mirror case stays on the 93 uA branch both ways ("cmbias predictions", section "Other operating points").
   * - DR-24. Three units each of M1 and M2 give ABA over BAB, whose gate centroids sit a third of a row pitch apart.
     - Medium
     - Even and equal M1 and M2 counts only, proposed by the search and required by ``views``.
     - ``longem size`` draws one even count for both (``designs/cmbias.toml`` refuses an odd one), and ``views``, ``predict`` and ``startup`` refuse odd or unequal counts (the ``pair_odd`` and ``pair_unequal`` cases of ``tests/test_refusals.py``). The layout check is not built yet.
   * - DR-25. A rule of two cuts per join fails the committed layout, whose passive ring reaches VSS through single vias.
     - Low
     - The rule is stated as the layout script draws it, and the passive ring's single strap is covered by the ``ring_strap`` fault.
     - Not built yet. The layout check will cover it, and ``ring_strap`` stands on the pending list.
   * - Power-up. With M4 and MOUT at L = 0.4 um, ``longem predict`` gave the intended point at 2.8 uA and exited 0, while the dc sweep from 0 V reaches 93 uA.
     - High
     - The prediction follows VDD up from 0 V in the ``dc`` bench's steps, counts the operating points, marks a point that powers up elsewhere and exits non-zero.
     - ``tests/test_powerup.py`` runs the short-mirror case (``tests/cases/powerup_short_mirror``) and the committed core against an ngspice sweep of VDD from 0 V and holds the three operating points of the case to ngspice operating points seeded at each. ``test_committed_core_is_intended_everywhere`` and ``test_case_is_refused_with_its_powerup_point`` run the command, and ``test_path_through_a_gap_fails`` plants a table without current in a band of VGS. The figures at tt, slow and fast are in "cmbias predictions", section "Power-up against the dc bench". ``longem size`` rejects a trial whose path does not reach the intended point at every point, and the path crosses a fold of the near-zero branch where the cut finds one state beyond (``tests/cases/powerup_fold``, held to an ngspice sweep in ``test_path_jumps_a_fold_to_the_one_state_beyond``).
   * - Reciprocal capacitances. At the short-mirror case's intended point (tt, 27 C, no wiring), the loop model gave 124.8° at 11.0 MHz and Tian's probe in ngspice 66.7° at 23.2 MHz, because the model stamped one gate-drain capacitance in both directions and left out the substrate capacitance at the ends of every resistor segment.
     - High
     - The tables hold BSIM4's full charge matrix and the junction coefficients of a drawn diffusion, and the loop stamps the non-reciprocal drain and source rows, the junctions of the geometry that the netlist gives, and the kit's end capacitances of every RS and RZ segment.
     - ``test_short_mirror_loop_against_ngspice_tian``, ``test_loop_against_ngspice_tian``, ``test_triode_loop_against_ngspice_tian`` and ``test_drawn_diffusions_against_ngspice_tian`` in ``tests/test_predict.py`` hold the margin within 3° (0.5° with drawn diffusions) and the gain margin within 1 dB of ngspice. ``tests/test_loopmodel.py`` runs the K = 8 case at slow and -40 C with the target's wiring through ``benches/cmbias/loopmodel.py``. ``test_charges_against_ac`` in ``tests/test_tables.py`` holds the charge matrix to an AC run, ``tests/test_rescap.py`` the end capacitances to ngspice, and ``tests/test_network.py`` the non-reciprocal stamps to a hand calculation. The mutants ``charge_reciprocal``, ``resistor_ends`` and ``drawn_junction`` are killed by these tests. The table of model against ngspice is in "cmbias predictions", section "Loop gain".
   * - Restart. On the extracted core even a helper of MS1 to MS3 deleted starts within 5.0 us, because the layout's capacitance from VBN and ``pg`` to VDD kicks the core out of the zero state during the ramp, so the start-up row cannot show a weak helper.
     - High
     - A ``restart`` row that holds the core in the zero-current state from the supply ramp until 2 us after it, and times IOUT from the release.
     - ``benches/cmbias/restart.sch`` and its post script ``benches/cmbias/restart.py``, run by ``signoff run signoff/cmbias.toml`` at every corner and temperature. ``tests/test_settle.py`` holds the post script to a release, a core that conducts while held and a hold without a release. The row stands on the pending list, because the hold check of 1 nA fails at fast and fs at 125 C, where MOUT's own off current is 2.5 and 6.8 nA. Released instead from the zero state settled at full supply, the core fails the row at slow -40 C, slow 27 C and sf -40 C, and no bench holds it so yet. The ``startup_shrunk`` fault now names the row and stands on the pending list as a miss ("cmbias design notes", section "Start-up").
   * - Non-physical operating point. At slow, -40 C and 1.08 V and at tt, -40 C and 1.32 V the loop bench's plain ``op`` converged to a point with V(s2) of 16.6 kV and IOUT of 2 nA, and printed -156.5° and -166.0°.
     - High
     - The loop and op benches start from the core after the ``dc`` bench's sweep of VDD from 0 V, and fail when a node lies outside -0.1 V to VDD + 0.1 V or IOUT is below 1 uA.
     - ``test_rail_margin``, ``test_powered_point_passes`` and ``test_unpowered_point_fails`` in ``tests/test_probe.py``, and in ``tests/test_loop_bench.py`` and ``tests/test_benches.py`` the two points of the finding on the schematic (``test_bench_starts_where_a_bare_op_did_not`` and ``test_op_bench_reads_the_powered_up_core``), a node planted at VDD + 0.09 and + 0.11 V and IOUT left at 1.01 and 0.99 uA. The committed core does not reach the non-physical point at either corner.
   * - Ringing. The start-up bench's trapezoidal integration rang at its 10 ns largest step and printed 12.05 us at slow, -40 C and 1.2 V after a 1 us ramp, where gear gave 0.687 us.
     - Medium
     - The start-up and restart benches integrate with gear.
     - ``test_bench_settles_as_with_a_fine_step`` in ``tests/test_settle.py`` holds both benches at that point within 0.1 us of a run at a 1 ns largest step. On the committed core the restart bench rings with the trapezoidal rule (30 us against 3.56 us) and the start-up bench no longer does ("cmbias design notes", section "Start-up").
   * - Crossings. The least IOUT, the most supply and the OTA tail at the crossings that the ranges allow are worse than at the named corners.
     - Medium
     - A crossings study beside the benches and the search's bounds held at the crossings.
     - Not built yet. The issue on the restart and the crossings will cover it.
