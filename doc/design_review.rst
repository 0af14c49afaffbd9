Design review
=============

Two reviews of the Longem architecture sent faults before design work. The first sent fifteen findings, DR-1 to DR-15, and "Review findings and what covers them" lists the test or run that covers each. The second sent the cases below, which its author found by reading the architecture and the specification. For each case we ran prototype simulations outside the repository on the ``cmbias`` netlists, and the table gives what they showed.

.. list-table::
   :header-rows: 1
   :widths: 28 10 36 26

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R2-1. The loop bench breaks the loop only at the PMOS gates, so the compensation capacitor from ``pg`` to the M2 drain closes positive feedback around the OTA, and a phase margin above 45° is printed for a loop that oscillates. A lag past 180° loses its sign, and a loop with no crossing prints 180.
     - High
     - The case held for the first compensation of the architecture. With an ideal 1 pF from ``pg`` to the M2 drain and no resistor, the core did not settle after a 1 us ramp at typical (IOUT swinging between 0.79 and 10.7 uA with a period of 0.96 us). Tian's method, with the break in series with the OTA output, gave a loop-gain phase of -258.5° to -265.5° at the unity crossing at typical, slow and fast. We put RZ (seven res_xhigh_po segments of 0.69 x 10 um) in series with a 30 x 30 um MIM capacitor, which keeps the path through the capacitor inverting up to the crossing. The same probe then gave 65.8° to 97.4° of margin on the extracted netlist over the 15 corner and temperature points, and IOUT settled within 3.3 us of the end of ramps of 1 us to 1 ms. The loop bench is not built yet. Its rules are on the pending row of ``pm``: the probe goes in series with the OTA output, the phase is unwrapped from DC and the margin is signed, and a run whose loop gain never reaches unity prints no margin, so that the row fails.
     - Prototype probe and transient runs outside the repository, with figures and a second simulation of each kind in "cmbias design notes", section "Compensation". The ``loop`` bench, when built, will cover it.
   * - R2-2. With the kit's resistor temperature coefficient (tc1 = -2.47e-3/K), RS at 125 C is 0.76 of its 27 C value, so a core sized to 45 uA at the fast corner draws 59 to 78 uA, and at -40 C an IOUT sized to 1 uA falls below its row.
     - Medium
     - The hand-sized core has margin for it. With RS and RZ scaled by the kit's body coefficients (tc1 = -2.47e-3/K and tc2 = 2.7e-6/K² about 25 C), the fast corner at 125 C drew 43.4 uA and the slow corner at -40 C gave 1.54 uA of IOUT, both inside the specification's rows. The search is not built yet, and it must apply the coefficient in its supply and IOUT bounds. A miss in the study outside CI is treated as a missed crossing.
     - Prototype DC runs outside the repository, with figures and a hand check in "cmbias design notes", section "Resistor temperature coefficient". The search will cover it.
