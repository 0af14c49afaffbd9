* One-pole loop in positive feedback with a gain of 3 at DC
.param pi = {4*atan(1)}
.param gain = -3
.param pole1 = 1e3
.param rdrive = 1e3
.param rload = 1e3

* PROBE
vprobe pg pg_driver dc 0 ac 0
iprobe 0 pg dc 0 ac 0

* LOAD, POLE1
rl pg 0 {rload}
cl pg 0 {(rdrive+rload)/(2*pi*pole1*rdrive*rload)}

* DRIVER
edriver x 0 pg 0 {-gain*(rdrive+rload)/rload}
ro x pg_driver {rdrive}
