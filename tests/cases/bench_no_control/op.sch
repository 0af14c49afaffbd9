v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The op bench with its control block lost} 0 -220 0 0 0.4 0.4 {}
N 0 -30 0 -100 {lab=vdd}
N 0 -100 200 -100 {lab=vdd}
N 200 -100 200 -60 {lab=vdd}
N 0 30 0 100 {lab=0}
N 200 60 200 100 {lab=0}
N 280 -20 400 -20 {lab=iout}
N 400 -20 400 30 {lab=iout}
N 400 90 400 100 {lab=0}
N 280 20 320 20 {lab=vbn}
C {cmbias.sym} 200 0 0 0 {name=XDUT}
C {vsource.sym} 0 0 0 0 {name=VDD value=\{vdd\}}
C {vsource.sym} 400 60 0 0 {name=VSINK value=0.6}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {gnd.sym} 200 100 0 0 {name=l2 lab=0}
C {gnd.sym} 400 100 0 0 {name=l3 lab=0}
C {lab_pin.sym} 320 20 0 1 {name=l4 lab=vbn}
C {lab_wire.sym} 100 -100 0 0 {name=l5 lab=vdd}
C {lab_wire.sym} 340 -20 0 0 {name=l6 lab=iout}
C {code_shown.sym} 560 -140 0 0 {name=PARAMS only_toplevel=false value=".param vdd = 1.2"}
