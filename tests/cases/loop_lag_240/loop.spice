* Three equal poles with 240 deg of lag at the unity crossing
.param pi = {4*atan(1)}
.param gain = 190.980624865
.param pole1 = 100e3
.param pole2 = 100e3
.param pole3 = 100e3
.param rdrive = 1e3
.param rload = 1e3
.param rsection = 1e3

* PROBE
vprobe pg pg_driver dc 0 ac 0
iprobe 0 pg dc 0 ac 0

* LOAD, POLE1
rl pg 0 {rload}
cl pg 0 {(rdrive+rload)/(2*pi*pole1*rdrive*rload)}

* POLE2
ebuffer2 in2 0 pg 0 1
r2 in2 n2 {rsection}
c2 n2 0 {1/(2*pi*rsection*pole2)}

* POLE3
ebuffer3 in3 0 n2 0 1
r3 in3 n3 {rsection}
c3 n3 0 {1/(2*pi*rsection*pole3)}

* DRIVER
edriver x 0 n3 0 {-gain*(rdrive+rload)/rload}
ro x pg_driver {rdrive}
