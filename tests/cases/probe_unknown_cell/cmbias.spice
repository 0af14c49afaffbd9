* cmbias, a subcircuit that is no kit device on pg
.subckt cmbias VDD VSS IOUT VBN
X6 VDD da pg VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 tail VBN pg VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X30 VDD pg VSS startup
.ends
