# Grid of the device tables that `longem tables` builds under build/tables/.
# Sizes are in um and voltages in V. Corners and temperatures come from the limits file.

kit = "nokit"
limits = "signoff/cmbias.limits.toml"

# TRANSISTORS
# One instance of width w for each length, swept over |VGS| and |VDS| at each |VSB|.
[mos]
devices = ["nfet_01v8_lvt", "pfet_01v8_lvt"]
w = [1.0, 2.0, 4.0]
l = [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]
vgs = {start = 0.0, stop = 1.32, steps = 66}
vds = {start = 0.0, stop = 1.32, steps = 33}
vsb = {start = 0.0, stop = 0.4, steps = 4}

# RESISTORS
# Every kit width, at lengths that span the drawn segments, with bias volts across.
[resistor]
devices = ["res_xhigh_po"]
w = [0.35, 0.69, 1.41, 2.85, 5.73]
l = [1.0, 2.0, 5.0, 10.0, 20.0, 50.0]
bias = 0.05

# MIM CAPACITOR
# Squares and strips that separate the area and perimeter terms.
[capacitor]
devices = ["cap_mim_m3_1"]
sizes = [[2.0, 2.0], [5.0, 5.0], [10.0, 10.0], [30.0, 30.0], [2.0, 30.0], [5.0, 20.0]]
frequency = 1e6

# SANITY BOUNDS
# A point is flagged when its gm/ID exceeds gm_id_kt times q/kT, when VTH moves by
# more than vth_jump between neighbouring lengths, when gm/ID moves by more than
# gm_id_jump between neighbouring |VGS| points, or when a passive departs from its
# straight-line fit by more than fit_error.
[sanity]
gm_id_kt = 1.0
vth_jump = 0.1
gm_id_jump = 4.0
fit_error = 0.002
