# Stand-in ring oscillators in guard rings for the guard-ring count check, sizes in um.
# Every layout holds inverter_row cells placed at x = places, each a row of stand-in NMOS;
# depth 2 puts a row one wrapper cell further down, and shared = true places one row cell
# at every place. A ring goes around the gates of the rows it lists, margin away from them.
# counts and n_counts are the own p+ and n+ rings per row that the check must print.

[row]
model = "sg13_lv_nmos"
w = 0.3
l = 0.13
devices = 3
pitch = 1.5

[ring]
margin = 1.0
width = 0.3
gap = 0.1  # slit across one side of a ring that has gap = LAYER

[[layout]]
name = "own_rings"
places = [0.0, 20.0]
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

[[layout]]
name = "first_ring_deleted"
places = [0.0, 20.0]
rings = [{ around = [1] }]
counts = [0, 1]

[[layout]]
name = "second_ring_deleted"
places = [0.0, 20.0]
rings = [{ around = [0] }]
counts = [1, 0]

[[layout]]
name = "activ_gap"
places = [0.0, 20.0]
rings = [{ around = [0], gap = "Activ" }, { around = [1] }]
counts = [0, 1]

[[layout]]
name = "metal1_gap"
places = [0.0, 20.0]
rings = [{ around = [0] }, { around = [1], gap = "Metal1" }]
counts = [1, 0]

[[layout]]
name = "one_ring_around_both"
places = [0.0, 20.0]
rings = [{ around = [0, 1] }]
counts = [0, 0]

[[layout]]
name = "own_rings_and_one_around_both"
places = [0.0, 20.0]
rings = [{ around = [0] }, { around = [1] }, { around = [0, 1], margin = 3.0 }]
counts = [1, 1]

[[layout]]
name = "two_rings_around_one_row"
places = [0.0, 20.0]
rings = [{ around = [0] }, { around = [0], margin = 2.0 }, { around = [1] }]
counts = [2, 1]

[[layout]]
name = "n_ring_only"
places = [0.0, 20.0]
rings = [{ around = [0], kind = "n" }, { around = [1] }]
counts = [0, 1]
n_counts = [1, 0]

[[layout]]
name = "deeper_row"
places = [0.0, 20.0]
depth = [1, 2]
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

[[layout]]
name = "deeper_row_without_ring"
places = [0.0, 20.0]
depth = [1, 2]
rings = [{ around = [0] }]
counts = [1, 0]

[[layout]]
name = "one_row_cell_placed_twice"
places = [0.0, 20.0]
shared = true
rings = [{ around = [0] }]
counts = [1, 0]
