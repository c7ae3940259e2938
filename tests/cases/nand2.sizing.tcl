width wn    0.35
taper taper 0.7
width wp    0.5
