# Target of the target_100us case: the committed target with gm1 = 100.0 uS and K = 4.
# Sizes are in um, gm in uS, capacitances in fF.

cell = "cmbias"
kit = "sky130A"

[target]
gm1_us = 100.0        # M1 at typical and 27 C
k = 4                 # PMOS ratio, M3 units over M4 units

[search]
seed = 1
trials = 120

# UNIT GRID
# The search picks each device's width, length and unit count from these lists,
# which lie on the grid of designs/tables.toml. M1 and M2 share one size and one
# even count, M3 is K units of M4, and MOUT is one unit of M4.
[grid.pair]
w = [1.0, 2.0, 4.0]
l = [0.5, 0.75, 1.0, 1.5, 2.0]
units = [2, 4, 6]

[grid.mirror]
w = [1.0, 2.0, 4.0]
l = [1.0, 1.5, 2.0, 3.0, 4.0]
units = [1]

[grid.ota_in]
w = [1.0, 2.0, 4.0]
l = [0.5, 0.75, 1.0, 1.5, 2.0]
units = [1, 2, 4]

[grid.ota_load]
w = [1.0, 2.0, 4.0]
l = [1.0, 1.5, 2.0, 3.0, 4.0]
units = [1, 2]

[grid.ota_tail]
w = [0.42, 1.0, 2.0]
l = [1.0, 2.0, 3.0, 4.0]
units = [1]

[grid.su_sense]
w = [0.42, 1.0]
l = [0.5, 1.0, 2.0]
units = [1]

[grid.su_load]
w = [0.42]
l = [4.0, 6.0, 10.0]
units = [1]

[grid.su_pull]
w = [0.42, 1.0, 2.0]
l = [0.5, 1.0]
units = [1]

# Rs is one straight res_xhigh_po segment, its length picked in steps of 0.05 um.
[grid.rs]
w = 0.69
l = [3.0, 20.0]
step = 0.05

# WIRING CAPACITANCE
# Sum of the Cw lines on each net in build/extracted/cmbias.spice, written by
# `signoff extract signoff/cmbias.toml cmbias` from the hand core at commit d2abe77.
# The 79.1 fF between pg and cz is left out of pg, as it lies across CC and
# scales with it.
[wiring]
pg = 37.1
d2 = 35.4
da = 18.8
