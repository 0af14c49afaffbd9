* cmbias, the gate line of the mirror left unnamed by extraction
.subckt cmbias VDD VSS IOUT VBN
X6 VDD da net_12_340 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 tail VBN net_12_340 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X9 net_12_340 cz sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 VDD net_12_340 VBN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
Cw21 VDD net_12_340 1.12447e-14
.ends
