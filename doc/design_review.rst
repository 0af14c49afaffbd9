Design review
=============

The plan was reviewed twice before design work. The first review's fifteen findings, DR-1 to DR-15, and the test or run that covers each are listed in ``docs/review.md``. The second review sent the cases below, found by reading the plan and the specification. We ran the shortest simulation that could show each one on the hand-sized ``cmbias`` schematic, and the table gives what we found.

.. list-table::
   :header-rows: 1
   :widths: 28 10 36 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R2-1. The loop bench breaks the loop only at the PMOS gates, so the compensation capacitor from ``pg`` to the M2 drain closes positive feedback around the OTA, and a phase margin above 45° is printed for a loop that oscillates. A lag past 180° loses its sign, and a loop with no crossing prints 180.
     - High
     - The case held for the plan's circuit. With 1 pF from ``pg`` to the M2 drain and no resistor, the core oscillated after a 1 us ramp at typical (IOUT swinging between about 0.8 and 10 uA near 360 kHz), and Tian's method with the break in series with the OTA output gave a loop-gain phase of -256° to -264° at the unity crossing (typical, slow and fast). We put RZ (seven res_xhigh_po segments of 0.69 x 10 um) in series with a 30 x 30 um MIM capacitor, which keeps the path through the capacitor inverting up to the crossing. The same probe then gave 76° to 119° of margin over the 15 corner and temperature points, and ramps of 1 us to 1 ms settled within 1.9 us. The loop bench is not built yet. Its rules are on the pending row of ``pm``: the probe goes in series with the OTA output, the phase is unwrapped from DC and the margin is signed, and a run whose loop gain never reaches unity prints no margin, so that the row fails.
     - Prototype transients and probe runs outside the repository, figures in ``docs/cmbias-notes.md``. The ``loop`` bench, when built, will cover it.
   * - R2-2. With the kit's resistor temperature coefficient (tc1 = -2.47e-3/K), RS at 125 C is 0.76 of its 27 C value, so a core sized to 45 uA at the fast corner draws 59 to 78 uA, and at -40 C an IOUT sized to 1 uA falls below its row.
     - Medium
     - The hand-sized core has margin for it. With RS and RZ scaled by the kit's body coefficients (tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about 25 C), the fast corner at 125 C drew 43.3 uA and the slow corner at -40 C gave 1.54 uA of IOUT. The search is not built yet, and it must apply the coefficient in its supply and IOUT bounds. A miss in the study outside CI is treated as a missed crossing.
     - Prototype DC runs outside the repository, figures in ``docs/cmbias-notes.md``. The search will cover it.
