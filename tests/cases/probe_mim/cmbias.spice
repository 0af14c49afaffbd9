* cmbias, CC's top plate on pg
.subckt cmbias VDD VSS IOUT VBN
X6 VDD da pg VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 tail VBN pg VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 pg cz sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 VDD pg VBN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X13 d2 net_51_165_11_92 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
X18 VSS su pg VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X26 tail VBN pg VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
Cw21 VDD pg 1.12447e-14
Cw44 cz pg 7.90898e-14
.ends
