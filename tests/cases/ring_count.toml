# Stand-in ring oscillators in guard rings for the guard-ring count check, sizes in um.
# Every layout holds inverter_row cells placed at x = places, each a row of stand-in NMOS.
# orient turns or mirrors a row in its parent before it is moved to its place, by the KLayout
# name of the rotation (r0, r90, r180, r270, m0, m45, m90, m135). depth 2 puts a row one
# wrapper cell further down, and wrapper = { at = [x, y], orient = NAME } places every wrapper
# cell in the top cell (at the origin and unturned if left out). depth 3 puts it in an inner
# wrapper cell, which inner = { at = [x, y], orient = NAME } places in the wrapper cell in the
# same way. columns places a row as an instance array of that many members, column_pitch
# apart along x, and shared = true places one row cell at every place.
# Oscillators are numbered by row and then by column. A ring goes around the gates of the
# oscillators it lists, margin away from them, and cover = LAYER draws that layer over the
# whole ring. in_wrapper = true draws a ring inside the wrapper cell of the first oscillator
# it lists instead of the top cell. counts and n_counts are the own p+ and n+ rings per
# oscillator that the check must print at the centre of that oscillator's gates.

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

[[layout]]
name = "p_ring_under_nwell"
places = [0.0, 20.0]
rings = [{ around = [0], cover = "NWell" }, { around = [1] }]
counts = [0, 1]

[[layout]]
name = "n_ring_under_psd"
places = [0.0, 20.0]
rings = [{ around = [0], kind = "n", cover = "pSD" }, { around = [1] }]
counts = [0, 1]
n_counts = [0, 0]

# The row gates span x = 0.34 to 3.47 and y = 0 to 0.3 in the row cell, so no turn maps them
# onto themselves. In the next four layouts the wrapper and row placements composed in the
# wrong order put row 1 well clear of its ring (by the amount given for each).

# mirrored row in an offset wrapper, wrong order 40 um to the left
[[layout]]
name = "mirrored_row_in_offset_wrapper"
places = [0.0, 4.0]
orient = ["r0", "m90"]
depth = [1, 2]
wrapper = { at = [20.0, 0.0] }
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

# rotated row in an offset wrapper, wrong order 20 um left and 20 um up
[[layout]]
name = "rotated_row_in_offset_wrapper"
places = [0.0, 2.0]
orient = ["r0", "r90"]
depth = [1, 2]
wrapper = { at = [20.0, 0.0] }
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

# offset row in a mirrored and offset wrapper, wrong order 20 um to the right
[[layout]]
name = "row_in_mirrored_wrapper"
places = [0.0, 10.0]
depth = [1, 2]
wrapper = { at = [30.0, 0.0], orient = "m90" }
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

# offset row in a rotated and offset wrapper, wrong order 10 um right and 10 um down
[[layout]]
name = "row_in_rotated_wrapper"
places = [0.0, 10.0]
depth = [1, 2]
wrapper = { at = [20.0, 0.0], orient = "r90" }
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

# row 1 two wrapper cells down, in an offset wrapper inside a rotated and offset one. Without
# the outer wrapper's placement it lands 3 um left of and 17 um below its ring.
[[layout]]
name = "row_two_wrappers_down"
places = [0.0, 10.0]
depth = [1, 3]
wrapper = { at = [20.0, 0.0], orient = "r90" }
inner = { at = [5.0, 0.0] }
rings = [{ around = [0] }, { around = [1] }]
counts = [1, 1]

# the ring of row 1 turned with the row inside its wrapper, as in a channel cell
[[layout]]
name = "ring_in_rotated_wrapper"
places = [0.0, 10.0]
depth = [1, 2]
wrapper = { at = [20.0, 0.0], orient = "r90" }
rings = [{ around = [0] }, { around = [1], in_wrapper = true }]
counts = [1, 1]

[[layout]]
name = "row_array_second_member_without_ring"
places = [0.0]
columns = [2]
column_pitch = 20.0
rings = [{ around = [0] }]
counts = [1, 0]

[[layout]]
name = "ring_around_two_of_three_rows"
places = [0.0, 20.0, 40.0]
rings = [{ around = [0, 1] }, { around = [2] }]
counts = [0, 0, 1]
