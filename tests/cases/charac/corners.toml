kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25

[other]
name = "not a corner"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = -40
