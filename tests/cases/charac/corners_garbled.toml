kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd 1.20
temp = 25
