* cmbias, pg on gates, capacitors and resistors only
.subckt cmbias VDD VSS IOUT VBN
X6 VDD da net_7 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X9 pg cz sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 VDD pg VBN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X13 pg net_7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
Rw3 pg cz_tap 12.5
Cw21 VDD pg 1.12447e-14
.ends
