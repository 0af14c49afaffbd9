* cmbias operating point: OTA tail headroom and the loop's inner nodes
.param vdd = 1.2
VDD vdd 0 {vdd}
VSINK iout 0 0.6
XDUT vdd 0 iout vbn cmbias

.control
op
let tail_vds_v = v(xdut.tail)
let vbn_v = v(vbn)
let d2_v = v(xdut.d2)
let pg_v = v(xdut.pg)
let su_v = v(xdut.su)
echo "tail_vds_v = $&tail_vds_v"
echo "vbn_v = $&vbn_v"
echo "d2_v = $&d2_v"
echo "pg_v = $&pg_v"
echo "su_v = $&su_v"
.endc
.end
