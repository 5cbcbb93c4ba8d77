# MATCHED PAIRS
[[pair]]
model = "sg13_lv_nmos"
w = 2.0  # um per device, total over its fingers
l = 0.13
fingers = 4
order = "interdigitated"
dummies = true

[[pair]]
model = "sg13_lv_nmos"
w = 2.0
l = 0.13
fingers = 4
order = "common_centroid"
dummies = true

[[pair]]
model = "sg13_lv_nmos"
w = 0.6
l = 0.5
fingers = 2
order = "interdigitated"
dummies = false

[[pair]]
model = "sg13_lv_nmos"
w = 0.3
l = 1.0
fingers = 2
order = "common_centroid"
dummies = false

[[pair]]
model = "sg13_lv_pmos"
w = 1.2
l = 0.13
fingers = 3
order = "interdigitated"
dummies = true

[[pair]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.2
fingers = 2
order = "common_centroid"
dummies = true

[[pair]]
model = "sg13_lv_pmos"
w = 0.3
l = 0.13
fingers = 1
order = "interdigitated"
dummies = false

[[pair]]
model = "sg13_lv_pmos"
w = 4.0
l = 0.5
fingers = 4
order = "common_centroid"
dummies = false

# CURRENT MIRRORS
[[mirror]]
model = "sg13_lv_nmos"
w = 0.6  # um per unit
l = 0.5
ratio = 1
dummies = true

[[mirror]]
model = "sg13_lv_nmos"
w = 0.3
l = 1.0
ratio = 4
dummies = true

[[mirror]]
model = "sg13_lv_nmos"
w = 0.15
l = 0.13
ratio = 2
dummies = false

[[mirror]]
model = "sg13_lv_pmos"
w = 0.6
l = 0.5
ratio = 2
dummies = true

[[mirror]]
model = "sg13_lv_pmos"
w = 1.0
l = 0.13
ratio = 4
dummies = false

[[mirror]]
model = "sg13_lv_pmos"
w = 0.22
l = 2.0
ratio = 1
dummies = true

# DUMMY ENDS ALONE
[[dummy]]
model = "sg13_lv_nmos"
w = 0.3
l = 0.13
span = 2.0  # um between the row's outer Activ edges
gap = 0.21
side = "below"

[[dummy]]
model = "sg13_lv_pmos"
w = 0.15
l = 0.5
span = 1.0
gap = 0.3
side = "above"

# GUARD RINGS
[[guard]]
kind = "p"
well = "ring"
width = 0.3
inner_w = 10.0
inner_h = 4.0

[[guard]]
kind = "n"
well = "ring"
width = 0.3
inner_w = 6.0
inner_h = 3.0

[[guard]]
kind = "n"
well = "box"
width = 0.4
inner_w = 3.0
inner_h = 2.0

# INVERTER ROWS
[[row]]
stages = 3
stack = 1  # series devices of the weighted model in each stage
weighted = "nmos"
nmos_w = 0.3  # um, total over the fingers of a parallel device
nmos_l = 0.13
pmos_w = 0.3
pmos_l = 0.13
fingers = 1  # of the one parallel device, each stacked device has one
dummies = false
taps = []

[[row]]
stages = 7
stack = 1
weighted = "nmos"
nmos_w = 0.15
nmos_l = 0.13
pmos_w = 0.6
pmos_l = 0.13
fingers = 1
dummies = true
taps = []

[[row]]
stages = 9
stack = 1
weighted = "nmos"
nmos_w = 1.0
nmos_l = 0.5
pmos_w = 0.6
pmos_l = 0.2
fingers = 1
dummies = false
taps = [4]

[[row]]
stages = 5
stack = 2
weighted = "nmos"
nmos_w = 0.3
nmos_l = 0.13
pmos_w = 0.3
pmos_l = 0.13
fingers = 1
dummies = true
taps = [3]

[[row]]
stages = 7
stack = 3
weighted = "nmos"
nmos_w = 0.3
nmos_l = 0.13
pmos_w = 0.3
pmos_l = 0.13
fingers = 1
dummies = true
taps = [1, 5]

[[row]]
stages = 3
stack = 3
weighted = "nmos"
nmos_w = 0.5
nmos_l = 1.0
pmos_w = 0.15
pmos_l = 1.0
fingers = 1
dummies = false
taps = []

[[row]]
stages = 5
stack = 2
weighted = "nmos"
nmos_w = 0.3
nmos_l = 0.13
pmos_w = 0.6
pmos_l = 0.13
fingers = 2
dummies = true
taps = [2]

[[row]]
stages = 5
stack = 2
weighted = "pmos"
nmos_w = 0.9
nmos_l = 0.13
pmos_w = 0.3
pmos_l = 0.13
fingers = 1
dummies = true
taps = [2]

[[row]]
stages = 7
stack = 3
weighted = "pmos"
nmos_w = 1.5
nmos_l = 0.13
pmos_w = 0.3
pmos_l = 0.13
fingers = 2
dummies = true
taps = [1, 4]

[[row]]
stages = 9
stack = 4
weighted = "pmos"
nmos_w = 0.6
nmos_l = 0.13
pmos_w = 0.3
pmos_l = 0.13
fingers = 2
dummies = true
taps = []

[[row]]
stages = 3
stack = 4
weighted = "pmos"
nmos_w = 0.6
nmos_l = 0.5
pmos_w = 0.15
pmos_l = 0.5
fingers = 1
dummies = false
taps = [0]

[[row]]
stages = 3
stack = 3
weighted = "pmos"
nmos_w = 1.5
nmos_l = 0.13
pmos_w = 0.5
pmos_l = 1.0
fingers = 3
dummies = true
taps = []

# WHOLE CHANNEL
[[channel]]
name = "ring_nmos"

[[channel]]
name = "ring_pmos"
