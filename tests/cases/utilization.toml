# Block utilization cases: a substrate ring around a 10 by 10 um region and instance outlines in it
# (x0, y0, x1, y1 in nm), each over a first-metal shape of its size, or of its size less shrink on every
# side. The check reads the outlines back from the written GDS and must pass a block at or over its floor
# of 0.6 and fail it under.

[[case]]
name = "just_under_the_floor"
boxes = [[0, 0, 3000, 10000], [3500, 0, 6400, 10000]]
utilization = 0.59
passes = false

[[case]]
name = "just_over_the_floor"
boxes = [[0, 0, 3000, 10000], [3500, 0, 6600, 10000]]
utilization = 0.61
passes = true

[[case]]
name = "one_outline_filling_most_of_the_ring"
boxes = [[0, 0, 9000, 9000]]
utilization = 0.81
passes = true

[[case]]
name = "no_outlines"
boxes = []
passes = false
says = "no instance outlines on the boundary layer"

[[case]]
name = "outline_outside_the_ring"
boxes = [[0, 0, 3000, 10000], [12000, 0, 15000, 10000]]
passes = false
says = "no closed ring holds the instance outlines"

[[case]]
name = "outline_larger_than_its_instance"
boxes = [[0, 0, 3000, 10000], [3500, 0, 6600, 10000]]
shrink = 100
passes = false
says = "is not the extent of the instance inside it"
