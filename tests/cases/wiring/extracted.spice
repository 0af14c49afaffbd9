* Hand-written netlist in the form that signoff extract writes, for the wiring sums.
* pg: 10 + 2.5 = 12.5 fF (the two pg-cz capacitors are left out)
* d2: 2.5 + 3 + 0.5 = 6 fF, da: 1.25 + 0.5 = 1.75 fF
.subckt cmbias VDD VSS IOUT VBN
X0 s2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=9.05
Cw0 pg VSS 10e-15
Cw1 pg cz 7.91e-14
Cw2 cz pg 5f
Cw3 pg d2 2.5e-15
Cw4 d2 VSS 3f
Cw5 da VDD 1.25e-15
Cw6 da d2 0.5e-15
Cw7 VBN VSS 14e-15
.ends
