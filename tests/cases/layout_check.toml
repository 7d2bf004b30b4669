# Layout check cases. Each edits a copy of a built cell, or stands in for a bad file,
# and names the message that the check must print. Every case runs on both kits.
# In says, {tap} stands for the kit's ring tap layer and {metal} for the ring's last metal.

[[case]]
name = "ring_gap_one_contact_pitch"
cell = "diffpair_m_ring"
edit = "ring_gap"
says = "guard ring open in {tap}"

[[case]]
name = "ring_metal_cut_tap_whole"
cell = "diffpair_m_ring"
edit = "metal_cut"
says = "guard ring open in {metal}"

[[case]]
name = "lone_ring_gap"
cell = "guardring_s"
edit = "ring_gap"
says = "guard ring open in {tap}"

# Every contact on the ring's tap removed
[[case]]
name = "ring_contacts_removed"
cell = "diffpair_s_ring"
edit = "ring_contacts"
says = "guard ring open, no contact on its tap"

# The cut under the ring's last metal removed around the ring (mcon on SKY130). On SG13G2 that cut is the
# tap contact itself, so the Metal1 is cleared from each contact instead: the contacts stay on the tap and
# the Metal1 stays a closed loop, but the two no longer touch.
[[case]]
name = "ring_metal_off_tap"
cell = "diffpair_m_ring"
edit = "metal_off_tap"
says = "guard ring open, its {metal} is not on the tap's net"

[[case]]
name = "left_dummy_removed"
cell = "diffpair_m"
edit = "left_dummy"
says = "dummy missing at the left end"

[[case]]
name = "right_dummy_removed"
cell = "mirror_m_ring"
edit = "right_dummy"
says = "dummy missing at the right end"

# The contacts of the strip outside the left dummy removed, so that strip floats while the dummy's gate
# stays on the body
[[case]]
name = "left_dummy_outer_strip_floated"
cell = "mirror_m_ring"
edit = "outer_strip_floated"
says = "dummy missing at the left end"

[[case]]
name = "ring_taken_away"
cell = "diffpair_s_ring"
edit = "no_ring"
says = "no guard ring found"

[[case]]
name = "empty_gds"
cell = "diffpair_s"
edit = "empty"
says = "holds no shapes"

[[case]]
name = "truncated_gds"
cell = "diffpair_s"
edit = "truncated"
says = "cannot read"

[[case]]
name = "missing_file"
cell = "diffpair_s"
edit = "missing"
says = "no such file"

# One piece of the dummy edge removed on each side: the lower and upper strips, and the lowest piece of the
# left and right columns
[[case]]
name = "cap_dummy_edge_piece_removed"
cell = "caparray_s"
edit = "dummy_piece"
side = "lower"
says = "dummy edge broken, no dummy below"

[[case]]
name = "cap_dummy_upper_piece_removed"
cell = "caparray_s"
edit = "dummy_piece"
side = "upper"
says = "dummy edge broken, no dummy above"

[[case]]
name = "cap_dummy_left_piece_removed"
cell = "caparray_m"
edit = "dummy_piece"
side = "left"
says = "dummy edge broken, no dummy left"

[[case]]
name = "cap_dummy_right_piece_removed"
cell = "caparray_s"
edit = "dummy_piece"
side = "right"
says = "dummy edge broken, no dummy right"

# The cuts from the top metal down to the plate in the ties of the lower strip removed, so its top plate floats
[[case]]
name = "cap_dummy_edge_tie_cut"
cell = "caparray_s"
edit = "stub_via_cut"
says = "is not tied off"

# The OTA's input pair is its one matched row, found by the text on it
[[case]]
name = "ota_marked_row_dummy_removed"
cell = "ota1"
edit = "marked_row_dummy"
says = "dummy missing at the left end"

[[case]]
name = "ota_mark_off_every_row"
cell = "ota1"
edit = "mark_off_row"
says = "does not exist"

# The OTA's own ring, around every instance
[[case]]
name = "ota_ring_gap"
cell = "ota1"
edit = "ring_gap"
says = "ota1: guard ring open in {tap}"

# The ring of the Miller array inside the OTA, cut across its bottom side through every layer, through the
# tap alone or through the ring's last metal alone, 100 to 800 nm wide, and with that whole side taken away
[[case]]
name = "miller_ring_gap_every_layer"
cell = "ota1"
edit = "miller_ring_gap"
width = 800
says = "guard ring open in {tap} around the instance"

[[case]]
name = "miller_ring_gap_tap_only"
cell = "ota2"
edit = "miller_ring_gap"
width = 100
layers = "tap"
says = "guard ring open in {tap} around the instance"

[[case]]
name = "miller_ring_metal_cut"
cell = "ota1"
edit = "miller_ring_gap"
width = 400
layers = "metal"
says = "ota1: guard ring open in {metal}"

[[case]]
name = "miller_ring_side_removed"
cell = "ota1"
edit = "miller_ring_side"
says = "guard ring open in {tap} around the instance"
