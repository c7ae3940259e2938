# Start point of the sizing loop; no loop run has written this file yet.
# The mux writes the master through three NMOS or two PMOS in series, so
# the keeper starts narrower than in DFFR_X1 (writes at tt, ss, sf and fs
# in a schematic transient). The wider forward inverter shortens the setup
# of a falling D, which the other mux input at 1 slows.
width clk          0.42
width select       0.30
width mux_n        0.55
taper mux_taper    1.0
width mux_p        1.00
width write        0.42
width fwd_n        0.74
width fwd_p        0.68
width keeper_n     0.20
taper keeper_taper 1.0
width keeper_p     0.20
width slave_write  0.42
width slave_n      0.42
taper slave_taper  1.0
width slave_p      0.42
width back_n       0.30
taper back_taper   1.0
width back_p       0.30
width out_n        0.74
width out_p        1.12
