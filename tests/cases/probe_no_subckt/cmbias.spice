* lna, no cmbias in this file
.subckt lna VDD VSS IN OUT VBN
X1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.15
.ends
