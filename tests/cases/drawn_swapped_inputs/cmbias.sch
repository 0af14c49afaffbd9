v {xschem version=3.4.7 file_version=1.2 Hand-written topology of cmbias. `longem views cmbias` fills in the sizes and unit counts.}
G {}
K {}
V {}
S {}
E {}
L 4 60 -460 1000 -460 {}
L 4 1000 -460 1000 260 {}
L 4 1000 260 60 260 {}
L 4 60 260 60 -460 {}
L 4 1080 -460 1820 -460 {}
L 4 1820 -460 1820 260 {}
L 4 1820 260 1080 260 {}
L 4 1080 260 1080 -460 {}
L 4 60 340 760 340 {}
L 4 760 340 760 960 {}
L 4 760 960 60 960 {}
L 4 60 960 60 340 {}
L 4 840 340 1380 340 {}
L 4 1380 340 1380 960 {}
L 4 1380 960 840 960 {}
L 4 840 960 840 340 {}
T {BETA MULTIPLIER} 160 -420 0 0 0.6 0.6 {}
T {OTA} 1160 -420 0 0 0.6 0.6 {}
T {START-UP} 160 380 0 0 0.6 0.6 {}
T {COMPENSATION} 900 380 0 0 0.6 0.6 {}
N 160 -300 820 -300 {lab=VDD}
N 280 -300 280 -230 {lab=VDD}
N 280 -230 280 -200 {lab=VDD}
N 560 -300 560 -230 {lab=VDD}
N 560 -230 560 -200 {lab=VDD}
N 820 -300 820 -230 {lab=VDD}
N 820 -230 820 -200 {lab=VDD}
N 320 -200 520 -200 {lab=pg}
N 420 -200 420 -130 {lab=pg}
N 740 -200 780 -200 {lab=pg}
N 280 -170 280 -30 {lab=VBN}
N 280 -100 200 -100 {lab=VBN}
N 320 0 520 0 {lab=VBN}
N 360 0 360 -60 {lab=VBN}
N 360 -60 280 -60 {lab=VBN}
N 560 -170 560 -30 {lab=d2}
N 560 -80 600 -80 {lab=d2}
N 560 30 560 60 {lab=s2}
N 820 -170 820 -100 {lab=IOUT}
N 820 -100 880 -100 {lab=IOUT}
N 280 0 280 30 {lab=VSS}
N 280 30 280 220 {lab=VSS}
N 560 0 720 0 {lab=VSS}
N 720 0 720 220 {lab=VSS}
N 580 130 720 130 {lab=VSS}
N 160 220 720 220 {lab=VSS}
N 1160 -300 1600 -300 {lab=VDD}
N 1320 -300 1320 -230 {lab=VDD}
N 1320 -230 1320 -200 {lab=VDD}
N 1600 -300 1600 -230 {lab=VDD}
N 1600 -230 1600 -200 {lab=VDD}
N 1360 -200 1560 -200 {lab=da}
N 1400 -200 1400 -120 {lab=da}
N 1400 -120 1320 -120 {lab=da}
N 1320 -170 1320 -30 {lab=da}
N 1600 -170 1600 -30 {lab=pg}
N 1600 -120 1640 -120 {lab=pg}
N 1360 0 1400 0 {lab=d2}
N 1520 0 1560 0 {lab=VBN}
N 1320 30 1320 80 {lab=tail}
N 1320 80 1600 80 {lab=tail}
N 1600 80 1600 30 {lab=tail}
N 1460 80 1460 120 {lab=tail}
N 1420 150 1380 150 {lab=VBN}
N 1460 150 1460 180 {lab=VSS}
N 1460 180 1460 220 {lab=VSS}
N 1320 0 1160 0 {lab=VSS}
N 1160 0 1160 220 {lab=VSS}
N 1600 0 1760 0 {lab=VSS}
N 1760 0 1760 220 {lab=VSS}
N 1160 220 1760 220 {lab=VSS}
N 160 500 320 500 {lab=VDD}
N 320 500 320 570 {lab=VDD}
N 320 570 320 600 {lab=VDD}
N 280 600 240 600 {lab=VBN}
N 240 600 240 800 {lab=VBN}
N 240 800 280 800 {lab=VBN}
N 240 700 200 700 {lab=VBN}
N 320 630 320 770 {lab=su}
N 320 700 500 700 {lab=su}
N 500 700 500 800 {lab=su}
N 500 800 540 800 {lab=su}
N 580 770 580 720 {lab=pg}
N 580 720 620 720 {lab=pg}
N 320 800 320 830 {lab=VSS}
N 320 830 320 920 {lab=VSS}
N 580 800 580 830 {lab=VSS}
N 580 830 580 920 {lab=VSS}
N 160 920 580 920 {lab=VSS}
N 1000 590 1000 540 {lab=pg}
N 1000 650 1000 700 {lab=cz}
N 1020 820 1060 820 {lab=VSS}
C {iopin.sym} 160 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} 160 220 0 1 {name=p2 lab=VSS}
C {opin.sym} 880 -100 0 0 {name=p3 lab=IOUT}
C {opin.sym} 200 -100 0 1 {name=p4 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 1 {name=M3[3:0] W=4 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -200 0 0 {name=M4[0:0] W=4 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=MOUT[0:0] W=4 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 1 {name=M1[3:0] W=1 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=M2[3:0] W=1 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 560 130 2 0 {name=RS[0:0] L=9 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l1 lab=d2}
C {lab_pin.sym} 560 60 0 1 {name=l2 lab=s2}
C {lab_pin.sym} 420 -130 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 740 -200 0 0 {name=l20 lab=pg}
C {lab_wire.sym} 560 100 0 1 {name=RS_M lab=s2}
C {lab_wire.sym} 560 160 2 0 {name=RS_P lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -200 0 1 {name=MA3[0:0] W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -200 0 0 {name=MA4[0:0] W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 0 0 1 {name=MA1[1:0] W=4 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 0 0 0 {name=MA2[1:0] W=4 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 150 0 0 {name=MA5[0:0] W=1 L=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 -300 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 1160 220 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 1640 -120 0 1 {name=l6 lab=pg}
C {lab_pin.sym} 1400 0 0 1 {name=l7 lab=VBN}
C {lab_pin.sym} 1520 0 0 0 {name=l8 lab=d2}
C {lab_pin.sym} 1380 150 0 0 {name=l9 lab=VBN}
C {lab_wire.sym} 1480 -200 0 1 {name=l10 lab=da}
C {lab_wire.sym} 1390 80 0 1 {name=l11 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MS2[0:0] W=0.42 L=10 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MS1[0:0] W=1 L=1 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 800 0 0 {name=MS3[0:0] W=1 L=0.5 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 160 500 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 160 920 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 200 700 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 620 720 0 1 {name=l15 lab=pg}
C {lab_wire.sym} 420 700 0 1 {name=l16 lab=su}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 620 0 0 {name=CC[0:0] W=30 L=30 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1000 820 2 0 {name=RZ[6:0] L=10 model=res_xhigh_po_0p69 spiceprefix=X}
C {lab_pin.sym} 1000 540 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 1000 700 0 1 {name=l18 lab=cz}
C {lab_pin.sym} 1060 820 0 1 {name=l19 lab=VSS}
C {lab_wire.sym} 1000 790 0 1 {name=RZ_M lab=rz_6,rz_5,rz_4,rz_3,rz_2,rz_1,cz}
C {lab_wire.sym} 1000 850 2 0 {name=RZ_P lab=d2,rz_6,rz_5,rz_4,rz_3,rz_2,rz_1}
