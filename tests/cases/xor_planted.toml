# NMOS
[[mos]]
model = "sg13_lv_nmos"
w = 0.15  # um, total over all fingers
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 1.125
l = 0.15
ng = 3

[[mos]]
model = "sg13_lv_nmos"
w = 20.0
l = 2.5
ng = 4

# PMOS
[[mos]]
model = "sg13_lv_pmos"
w = 0.3
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 2.0
l = 0.2
ng = 4

# TAPS
[[tap]]
kind = "ptap1"
w = 1.0
l = 0.78

[[tap]]
kind = "ntap1"
w = 1.0
l = 0.78

[[tap]]
kind = "ptap1"
w = 2.0
l = 2.0
