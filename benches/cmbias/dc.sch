v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDD ramped up from 0 V with IOUT into a 0.6 V sink} 0 -220 0 0 0.4 0.4 {}
N 0 -30 0 -100 {lab=vdd}
N 0 -100 200 -100 {lab=vdd}
N 200 -100 200 -60 {lab=vdd}
N 0 30 0 100 {lab=0}
N 200 60 200 100 {lab=0}
N 280 -20 400 -20 {lab=iout}
N 400 -20 400 30 {lab=iout}
N 400 90 400 100 {lab=0}
N 280 20 320 20 {lab=vbn}
N 560 -30 560 -100 {lab=top}
N 560 30 560 100 {lab=0}
C {cmbias.sym} 200 0 0 0 {name=XDUT}
C {vsource.sym} 0 0 0 0 {name=VDD value="pwl(0 0 \{vdd\} \{vdd\} \{vdd + 0.3\} \{vdd\})"}
C {vsource.sym} 400 60 0 0 {name=VSINK value=0.6}
C {vsource.sym} 560 0 0 0 {name=VTOP value=\{vdd\}}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {gnd.sym} 200 100 0 0 {name=l2 lab=0}
C {gnd.sym} 400 100 0 0 {name=l3 lab=0}
C {gnd.sym} 560 100 0 0 {name=l4 lab=0}
C {lab_pin.sym} 320 20 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 560 -100 0 1 {name=l6 lab=top}
C {lab_wire.sym} 100 -100 0 0 {name=l7 lab=vdd}
C {lab_wire.sym} 340 -20 0 0 {name=l8 lab=iout}
C {code_shown.sym} 720 -140 0 0 {name=PARAMS only_toplevel=false value=".param vdd = 1.2"}
C {code_shown.sym} 720 -40 0 0 {name=CONTROL only_toplevel=false value=".control
* VDD rises at 1 V/s to the corner supply, read from VTOP because a .param
* is not a vector here, and holds for 0.3 s before the figures are read.
* The ramp replaces a dc sweep, which ngspice in HSPICE mode (as sign-off runs
* it) solves afresh at every point. Such a solve can drive an RZ segment until
* the kit's voltage coefficient overflows, and that error voids the run.
op
let vend = v(top)
let tend = vend + 0.3
tran 10m $&tend 0 10m
let last = length(v(vdd)) - 1
let iout_ua = i(vsink)[last] * 1e6
let isupply_ua = -i(vdd)[last] * 1e6
echo \\"iout_ua = $&iout_ua\\"
echo \\"isupply_ua = $&isupply_ua\\"
.endc"}
