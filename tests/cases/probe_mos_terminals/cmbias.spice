* cmbias, an M element with five terminals
.subckt cmbias VDD VSS IOUT VBN
X6 VDD da pg VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
M8 tail VBN pg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends
