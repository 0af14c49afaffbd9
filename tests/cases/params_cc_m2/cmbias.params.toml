# The committed core of commit a798d27 with one change: m = 2 on CC, a key that the tool does not draw.

cell = "cmbias"
kit = "sky130A"

[target]
gm1_us = 131.1
k = 4
digest = "6e30ec4f4a6b602d"

[core]
k = 4

# BETA MULTIPLIER

[device.m1]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.5
units = 2

[device.m2]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.5
units = 2

[device.m4]
model = "pfet_01v8_lvt"
w = 4.0
l = 1.5
units = 1

[device.mout]
model = "pfet_01v8_lvt"
w = 4.0
l = 1.5
units = 1

# OTA

[device.ota_in]
model = "nfet_01v8_lvt"
w = 1.0
l = 1.0
units = 1

[device.ota_load]
model = "pfet_01v8_lvt"
w = 2.0
l = 1.5
units = 1

[device.ota_tail]
model = "nfet_01v8_lvt"
w = 0.42
l = 4.0
units = 1

# START-UP

[device.su_sense]
model = "nfet_01v8_lvt"
w = 0.42
l = 0.5
units = 1

[device.su_load]
model = "pfet_01v8_lvt"
w = 0.42
l = 6.0
units = 1

[device.su_pull]
model = "nfet_01v8_lvt"
w = 2.0
l = 1.0
units = 1

# PASSIVES

[resistor.rs]
model = "res_xhigh_po"
w = 0.69
l = 9.05
segments = 1

# COMPENSATION
[resistor.rz]
model = "res_xhigh_po"
w = 0.69
l = 9.0
segments = 7

[capacitor.cc]
model = "cap_mim_m3_1"
w = 12.0
l = 12.0
units = 1
m = 2
