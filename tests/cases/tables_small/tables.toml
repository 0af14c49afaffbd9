# A coarse grid with one device of each kind, for testing the build itself.

kit = "sky130A"
limits = "signoff/cmbias.limits.toml"

[mos]
devices = ["nfet_01v8_lvt"]
w = [1.0]
l = [1.0, 2.0]
vgs = {start = 0.0, stop = 1.2, steps = 6}
vds = {start = 0.0, stop = 1.2, steps = 4}
vsb = {start = 0.0, stop = 0.3, steps = 3}

[resistor]
devices = ["res_xhigh_po"]
w = [0.69]
l = [2.0, 5.0, 10.0]
bias = 0.05

[capacitor]
devices = ["cap_mim_m3_1"]
sizes = [[2.0, 2.0], [10.0, 10.0], [2.0, 30.0], [30.0, 30.0]]
frequency = 1e6

[sanity]
gm_id_kt = 1.0
vth_jump = 0.1
gm_id_jump = 4.0
fit_error = 0.002
