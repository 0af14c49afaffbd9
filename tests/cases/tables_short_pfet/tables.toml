# A coarse grid of the narrow pfet at the two shortest lengths, between which its
# VTH steps by more than the length bound.

kit = "sky130A"
limits = "signoff/cmbias.limits.toml"

[mos]
devices = ["pfet_01v8_lvt"]
w = [0.42]
l = [0.35, 0.5]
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

# The coarse VGS axis steps gm/ID by more than the full grid's 4 1/V, so that
# bound is relaxed to leave the length check on its own.
[sanity]
gm_id_kt = 1.0
vth_jump = 0.1
gm_id_jump = 100.0
fit_error = 0.002
