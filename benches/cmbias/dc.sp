* cmbias dc: VDD swept up from 0 V, IOUT into a 0.6 V sink
.param vdd = 1.2
VDD vdd 0 0
VSINK iout 0 0.6
VTOP top 0 {vdd}
XDUT vdd 0 iout vbn cmbias

.control
* The sweep ends at the corner supply, read from VTOP because a .param is not a vector here.
op
let vend = v(top)
dc VDD 0 $&vend 0.01
let last = length(v(vdd)) - 1
let iout_ua = i(vsink)[last] * 1e6
let isupply_ua = -i(vdd)[last] * 1e6
echo "iout_ua = $&iout_ua"
echo "isupply_ua = $&isupply_ua"
.endc
.end
