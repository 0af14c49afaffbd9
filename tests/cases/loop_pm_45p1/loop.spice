* Two-pole loop with 45.1 deg of phase margin at 1.06 MHz
.param pi = {4*atan(1)}
.param gain = 1497.86633606
.param pole1 = 1e3
.param pole2 = 1061701.46343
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
ebuffer in2 0 pg 0 1
r2 in2 n2 {rsection}
c2 n2 0 {1/(2*pi*rsection*pole2)}

* DRIVER
edriver x 0 n2 0 {-gain*(rdrive+rload)/rload}
ro x pg_driver {rdrive}
