* Two-pole loop with -1.1 nA into pg at DC, which only the probe can carry
.param pi = {4*atan(1)}
.param idc = -1.1e-9
.param gain = 1000
.param pole1 = 1e3
.param pole2 = 1e6
.param rdrive = 1e3
.param rsection = 1e3

* PROBE
vprobe pg pg_driver dc 0 ac 0
iprobe 0 pg dc 0 ac 0

* LOAD, POLE1
* No resistor to ground on pg, so the DC current returns through the probe.
cl pg 0 {1/(2*pi*pole1*rdrive)}
isource 0 pg dc {idc}

* POLE2
ebuffer in2 0 pg 0 1
r2 in2 n2 {rsection}
c2 n2 0 {1/(2*pi*rsection*pole2)}

* DRIVER
edriver x 0 n2 0 {-gain}
ro x pg_driver {rdrive}
