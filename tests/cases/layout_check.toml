# Layout check cases. Each edits a copy of a built cell, or stands in for a bad file,
# and names the message that the check must print. Every case runs on both kits.

[[case]]
name = "ring_gap_one_contact_pitch"
cell = "diffpair_m_ring"
edit = "ring_gap"
says = "guard ring open"

[[case]]
name = "ring_metal_cut_tap_whole"
cell = "diffpair_m_ring"
edit = "metal_cut"
says = "guard ring open"

[[case]]
name = "lone_ring_gap"
cell = "guardring_s"
edit = "ring_gap"
says = "guard ring open"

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

[[case]]
name = "cap_dummy_unit_removed"
cell = "caparray_s"
edit = "dummy_unit"
says = "dummy ring broken"
