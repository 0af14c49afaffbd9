v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Restart of IOUT after the core is held off at full supply, IOUT into a 0.6 V sink} 0 -220 0 0 0.4 0.4 {}
N 0 -30 0 -100 {lab=vdd}
N 0 -100 200 -100 {lab=vdd}
N 200 -100 200 -60 {lab=vdd}
N 0 30 0 100 {lab=0}
N 200 60 200 100 {lab=0}
N 280 -20 400 -20 {lab=iout}
N 400 -20 400 30 {lab=iout}
N 400 90 400 100 {lab=0}
N 280 20 320 20 {lab=vbn}
N 560 -30 560 -100 {lab=release_at}
N 560 30 560 100 {lab=0}
N 720 -30 720 -100 {lab=hold}
N 720 30 720 100 {lab=0}
C {cmbias.sym} 200 0 0 0 {name=XDUT}
C {vsource.sym} 0 0 0 0 {name=VDD value="pwl(0 0 \{ramp\} \{vdd\})"}
C {vsource.sym} 400 60 0 0 {name=VSINK value=0.6}
C {vsource.sym} 560 0 0 0 {name=VRELEASE value="\{ramp + thold\}"}
C {vsource.sym} 720 0 0 0 {name=VHOLD value="pwl(0 \{holding\} \{ramp + thold\} \{holding\} \{ramp + thold + 1n\} 0)"}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {gnd.sym} 200 100 0 0 {name=l2 lab=0}
C {gnd.sym} 400 100 0 0 {name=l3 lab=0}
C {gnd.sym} 560 100 0 0 {name=l4 lab=0}
C {gnd.sym} 720 100 0 0 {name=l9 lab=0}
C {lab_pin.sym} 320 20 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 560 -100 0 1 {name=l6 lab=release_at}
C {lab_pin.sym} 720 -100 0 1 {name=l10 lab=hold}
C {lab_wire.sym} 100 -100 0 0 {name=l7 lab=vdd}
C {lab_wire.sym} 340 -20 0 0 {name=l8 lab=iout}
C {code_shown.sym} 880 -240 0 0 {name=PARAMS only_toplevel=false value=".param vdd = 1.2
.param ramp = 1u
.param thold = 2u
.param holding = 1"}
C {code_shown.sym} 880 -140 0 0 {name=SWITCHES only_toplevel=false value="* pg lies inside the cell, so its switch names the flattened node xdut.pg.
SVBN vbn 0 hold 0 hold_switch
SPG vdd xdut.pg hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12"}
C {code_shown.sym} 880 -20 0 0 {name=CONTROL only_toplevel=false value=".control
set num_threads=1
option method=gear
* The release instant is read from VRELEASE, because a .param is not a vector here.
op
* The switches open halfway down the 1 ns edge of VHOLD, so the run goes on 1 us
* past the 30 us window to cover its end.
let release = v(release_at)
let stop = release + 31u
tran 10n $&stop 0 10n
wrdata restart.txt i(vsink)
wrdata hold.txt v(hold)
* The started DC value: the core released from the start and ramped over 0.3 s,
* at most 10 mV a step as in the dc bench.
alterparam ramp = 0.3
alterparam holding = 0
reset
tran 10m 0.6 0 10m
wrdata dc.txt i(vsink)
.endc"}
