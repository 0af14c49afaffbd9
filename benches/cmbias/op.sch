v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of the OTA tail and the inner nodes of the loop} 0 -220 0 0 0.4 0.4 {}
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
C {code_shown.sym} 560 -140 0 0 {name=PARAMS only_toplevel=false value=".param vdd = 1.2
.include params.spice
* One unit of M1 outside the core, its drain on a copy of VBN so that the
* core feeds it nothing. The units of M1 are equal, so gm1 is m1_units times its gm.
erep drep 0 vbn 0 1
xrep drep vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=\{m1_w\} l=\{m1_l\}"}
C {code_shown.sym} 560 -40 0 0 {name=CONTROL only_toplevel=false value=".control
* m1_units comes from params.spice.
* Every figure is read at the end of a sweep of VDD up from 0 V, as in the dc
* bench, because a bare op can converge to a point far outside the rails.
let vdd_v = @vdd[dc]
dc vdd 0 $&vdd_v 0.01
let last = length(v(vdd)) - 1

* POWERED-UP CHECK
let high_v = vdd_v + 0.1
foreach node vdd vbn iout xdut.pg xdut.d2 xdut.s2 xdut.da xdut.tail xdut.su xdut.cz
  let node_v = v($node)[last]
  if node_v > high_v
    echo \\"Error: $node is at $&node_v V, above VDD + 0.1 V\\"
    quit 1
  end
  if node_v < -0.1
    echo \\"Error: $node is at $&node_v V, below -0.1 V\\"
    quit 1
  end
end
let iout_ua = i(vsink)[last] * 1e6
if iout_ua < 1
  echo \\"Error: IOUT is $&iout_ua uA, below 1 uA\\"
  quit 1
end

* FIGURES
let tail_vds_v = v(xdut.tail)[last]
let vbn_v = v(vbn)[last]
let d2_v = v(xdut.d2)[last]
let pg_v = v(xdut.pg)[last]
let su_v = v(xdut.su)[last]
let s2_v = v(xdut.s2)[last]
let da_v = v(xdut.da)[last]
let isupply_ua = -i(vdd)[last] * 1e6
let gm1_us = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[gm] * m1_units * 1e6
echo \\"tail_vds_v = $&tail_vds_v\\"
echo \\"vbn_v = $&vbn_v\\"
echo \\"d2_v = $&d2_v\\"
echo \\"pg_v = $&pg_v\\"
echo \\"su_v = $&su_v\\"
echo \\"s2_v = $&s2_v\\"
echo \\"da_v = $&da_v\\"
echo \\"iout_ua = $&iout_ua\\"
echo \\"isupply_ua = $&isupply_ua\\"
echo \\"gm1_us = $&gm1_us\\"
.endc"}
