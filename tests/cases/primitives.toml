# NMOS
[[mos]]
model = "sg13_lv_nmos"
w = 0.15  # um, total over all fingers
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.22
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.3
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.15
l = 1.0
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.15
l = 4.0
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.15
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 1.0
l = 0.13
ng = 2

[[mos]]
model = "sg13_lv_nmos"
w = 2.0
l = 0.2
ng = 4

[[mos]]
model = "sg13_lv_nmos"
w = 3.0
l = 0.135
ng = 5

[[mos]]
model = "sg13_lv_nmos"
w = 1.0
l = 2.5
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 20.0
l = 2.5
ng = 4

[[mos]]
model = "sg13_lv_nmos"
w = 18.0
l = 3.6
ng = 4

[[mos]]
model = "sg13_lv_nmos"
w = 14.0
l = 4.5
ng = 4

[[mos]]
model = "sg13_lv_nmos"
w = 2.0
l = 2.0
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 24.0
l = 3.0
ng = 8

[[mos]]
model = "sg13_lv_nmos"
w = 1.125  # label centre on half a database unit
l = 0.15
ng = 3

[[mos]]
model = "sg13_lv_nmos"
w = 2.0  # label centre on half a database unit
l = 0.135
ng = 8

# PMOS
[[mos]]
model = "sg13_lv_pmos"
w = 0.15
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.22
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.3
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.15
l = 1.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.15
l = 4.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.15
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 1.0
l = 0.13
ng = 2

[[mos]]
model = "sg13_lv_pmos"
w = 2.0
l = 0.2
ng = 4

[[mos]]
model = "sg13_lv_pmos"
w = 3.0
l = 0.135
ng = 5

[[mos]]
model = "sg13_lv_pmos"
w = 1.0
l = 2.5
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 20.0
l = 2.5
ng = 4

[[mos]]
model = "sg13_lv_pmos"
w = 24.0
l = 3.0
ng = 8

[[mos]]
model = "sg13_lv_pmos"
w = 0.375  # label centre on half a database unit
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 1.46  # label centre on half a database unit
l = 0.135
ng = 4

# USED BY THE COMPOSITES AND THE CHANNEL
[[mos]]
model = "sg13_lv_nmos"
w = 0.3
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.3
l = 1.0
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.5
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
ng = 2

[[mos]]
model = "sg13_lv_nmos"
w = 0.6
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.9
l = 0.13
ng = 3

[[mos]]
model = "sg13_lv_nmos"
w = 1.0
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 1.2
l = 0.13
ng = 4

[[mos]]
model = "sg13_lv_nmos"
w = 1.5
l = 1.0
ng = 3

[[mos]]
model = "sg13_lv_nmos"
w = 7.0
l = 4.5
ng = 2

[[mos]]
model = "sg13_lv_nmos"
w = 0.75
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 0.9
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 1.5
l = 0.13
ng = 2

[[mos]]
model = "sg13_lv_nmos"
w = 1.5
l = 0.13
ng = 3

[[mos]]
model = "sg13_lv_pmos"
w = 0.22
l = 2.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.3
l = 0.2
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.4
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.2
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 1.0
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 1.0
l = 0.5
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.5
l = 1.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.13
ng = 2

[[mos]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.5
ng = 4

[[mos]]
model = "sg13_lv_pmos"
w = 0.9
l = 0.13
ng = 3

[[mos]]
model = "sg13_lv_pmos"
w = 1.2
l = 0.13
ng = 4

[[mos]]
model = "sg13_lv_pmos"
w = 1.5
l = 1.0
ng = 3


[[mos]]
model = "sg13_lv_nmos"
w = 1.5
l = 0.13
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 5.0
l = 6.3
ng = 2

[[mos]]
model = "sg13_lv_nmos"
w = 10.0
l = 6.3
ng = 4

[[mos]]
model = "sg13_lv_pmos"
w = 1.5
l = 0.13
ng = 5

[[mos]]
model = "sg13_lv_pmos"
w = 4.0
l = 8.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 0.15
l = 10.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 2.0
l = 4.0
ng = 1

[[mos]]
model = "sg13_lv_nmos"
w = 2.0
l = 32.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 2.0
l = 8.0
ng = 1

[[mos]]
model = "sg13_lv_pmos"
w = 2.0
l = 12.0
ng = 1

# TAPS
[[tap]]
kind = "ptap1"
w = 0.78
l = 0.78

[[tap]]
kind = "ptap1"
w = 1.0
l = 0.78

[[tap]]
kind = "ptap1"
w = 5.0
l = 0.78

[[tap]]
kind = "ptap1"
w = 2.0
l = 2.0

[[tap]]
kind = "ptap1"
w = 0.785
l = 1.3

[[tap]]
kind = "ntap1"
w = 0.78
l = 0.78

[[tap]]
kind = "ntap1"
w = 1.0
l = 0.78

[[tap]]
kind = "ntap1"
w = 5.0
l = 0.78

[[tap]]
kind = "ntap1"
w = 2.0
l = 2.0

[[tap]]
kind = "ntap1"
w = 0.785
l = 1.3

[[tap]]
kind = "ptap1"
w = 0.965  # label centre on half a database unit
l = 0.78

[[tap]]
kind = "ntap1"
w = 1.005  # label centre on half a database unit
l = 0.78
