* Loop gain that dips below unity and rises again, least margin at the lower crossing
.param pi = {4*atan(1)}
.param gain = 3
.param pole1 = 1e6
.param zero1 = 30e6
.param zero2 = 30e6
.param pole2 = 3e9
.param pole3 = 3e9
.param rdrive = 1e3
.param rload = 1e3
.param rsection = 1e3

* PROBE
vprobe pg pg_driver dc 0 ac 0
iprobe 0 pg dc 0 ac 0

* LOAD, POLE1
rl pg 0 {rload}
cl pg 0 {(rdrive+rload)/(2*pi*pole1*rdrive*rload)}

* ZERO1 OVER POLE2
* Each zero is a weighted sum of a signal and its low-pass at the far pole P,
* (1 + s/z)/(1 + s/P) = P/z + (1 - P/z)/(1 + s/P).
ebuffer n0 0 pg 0 1
r2 n0 low2 {rsection}
c2 low2 0 {1/(2*pi*rsection*pole2)}
e2direct sum2 0 n0 0 {pole2/zero1}
e2low n2 sum2 low2 0 {1-pole2/zero1}

* ZERO2 OVER POLE3
r3 n2 low3 {rsection}
c3 low3 0 {1/(2*pi*rsection*pole3)}
e3direct sum3 0 n2 0 {pole3/zero2}
e3low n3 sum3 low3 0 {1-pole3/zero2}

* DRIVER
edriver x 0 n3 0 {-gain*(rdrive+rload)/rload}
ro x pg_driver {rdrive}
