# Power-up case: the committed core with l = 0.4 um on M4 and MOUT (M3 follows M4).
# ngspice's VDD sweep lands on a high-current point instead of the predicted one.
# Sizes are in um. Each device is drawn as `units` equal instances of w/l, never with m=.

cell = "cmbias"
kit = "sky130A"

[target]
gm1_us = 131.1
k = 4
digest = "6e30ec4f4a6b602d"

[core]
k = 4                 # PMOS ratio, M3 units over M4 units

# BETA MULTIPLIER
[device.m1]
model = "nfet_01v8_lvt"
w = 1.0
l = 1.0
units = 4

[device.m2]
model = "nfet_01v8_lvt"
w = 1.0
l = 1.0
units = 4

[device.m4]
model = "pfet_01v8_lvt"
w = 4.0
l = 0.4
units = 1

[device.mout]
model = "pfet_01v8_lvt"
w = 4.0
l = 0.4
units = 1

# OTA
[device.ota_in]
model = "nfet_01v8_lvt"
w = 4.0
l = 1.0
units = 2

[device.ota_load]
model = "pfet_01v8_lvt"
w = 2.0
l = 2.0
units = 1

[device.ota_tail]
model = "nfet_01v8_lvt"
w = 1.0
l = 2.0
units = 1

# START-UP
[device.su_sense]
model = "nfet_01v8_lvt"
w = 1.0
l = 1.0
units = 1

[device.su_load]
model = "pfet_01v8_lvt"
w = 0.42
l = 10.0
units = 1

[device.su_pull]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.5
units = 1

# PASSIVES
[resistor.rs]
model = "res_xhigh_po"
w = 0.69
l = 9.0
segments = 1

[resistor.rz]
model = "res_xhigh_po"
w = 0.69
l = 10.0
segments = 7

[capacitor.cc]
model = "cap_mim_m3_1"
w = 30.0
l = 30.0
units = 1
