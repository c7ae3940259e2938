# Test input: three specification rows, one whose bound is not a number
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "dffr_x1_write_margin"
figure = "dffr_x1_margins.write_margin"
min = 0.1
unit = "VDD"

[[spec]]
name = "dffr_x1_hold_strength_ss"
figure = "dffr_x1_margins.hold_strength"
min = 19.7
corners = ["ss"]

[[spec]]
name = "dffr_x1_garbled"
figure = "dffr_x1_margins.write_margin"
min = "0.1x"
