# Start point of the sizing loop; no loop run has written this file yet.
# The keeper and slave feedback widths were read off a feedback sweep of
# the earlier start widths (all four at 0.30 um), run on 2026-12-23 and not
# kept; reports/sweep/DFFR_X1.csv sweeps around these. The keeper is about
# as narrow as the master's hold of 19.7 uA at ss allows, so that its write
# margin clears 0.1 VDD at tt and ss, and the slave's feedback PMOS is at
# the top of its range, which its hold of a 1 at ss needs.
width clk          0.42
width data_n       0.42
taper data_taper   1.0
width data_p       0.63
width write        0.42
width fwd_n        0.42
width fwd_p        0.63
width keeper_n     0.21
taper keeper_taper 1.0
width keeper_p     0.22
width slave_write  0.42
width slave_n      0.42
taper slave_taper  1.0
width slave_p      0.42
width back_n       0.30
taper back_taper   1.0
taper back_p_taper 1.0
width back_p       0.42
width out_n        0.74
width out_p        1.12
