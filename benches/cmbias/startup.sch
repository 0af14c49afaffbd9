v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settling of IOUT after a VDD ramp of tramp from 0 V, IOUT into a 0.6 V sink} 0 -220 0 0 0.4 0.4 {}
N 0 -30 0 -100 {lab=vdd}
N 0 -100 200 -100 {lab=vdd}
N 200 -100 200 -60 {lab=vdd}
N 0 30 0 100 {lab=0}
N 200 60 200 100 {lab=0}
N 280 -20 400 -20 {lab=iout}
N 400 -20 400 30 {lab=iout}
N 400 90 400 100 {lab=0}
N 280 20 320 20 {lab=vbn}
N 560 -30 560 -100 {lab=ramp_length}
N 560 30 560 100 {lab=0}
C {cmbias.sym} 200 0 0 0 {name=XDUT}
C {vsource.sym} 0 0 0 0 {name=VDD value="pwl(0 0 \{ramp\} \{vdd\})"}
C {vsource.sym} 400 60 0 0 {name=VSINK value=0.6}
C {vsource.sym} 560 0 0 0 {name=VRAMP value=\{tramp\}}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {gnd.sym} 200 100 0 0 {name=l2 lab=0}
C {gnd.sym} 400 100 0 0 {name=l3 lab=0}
C {gnd.sym} 560 100 0 0 {name=l4 lab=0}
C {lab_pin.sym} 320 20 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 560 -100 0 1 {name=l6 lab=ramp_length}
C {lab_wire.sym} 100 -100 0 0 {name=l7 lab=vdd}
C {lab_wire.sym} 340 -20 0 0 {name=l8 lab=iout}
C {code_shown.sym} 720 -140 0 0 {name=PARAMS only_toplevel=false value=".param vdd = 1.2
.param tramp = 1u
.param ramp = \{tramp\}"}
C {code_shown.sym} 720 -40 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
* Gear integration, because the trapezoidal rule rings from step to step at the
* 10 ns largest step and can hold IOUT outside the 1% band to the end.
option method=gear
* The ramp's length is read from VRAMP, because a .param is not a vector here.
op
let length = v(ramp_length)
let stop = length + 30u
let largest = length / 500
if largest < 10n
  let largest = 10n
end
tran $&largest $&stop 0 $&largest
wrdata ramp.txt i(vsink)
* The started DC value: the same core after a ramp of 0.3 s, at most 10 mV a
* step as in the dc bench, so that it cannot rest at the zero state.
alterparam ramp = 0.3
reset
tran 10m 0.6 0 10m
wrdata dc.txt i(vsink)
.endc"}
