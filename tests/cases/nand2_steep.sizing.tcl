width wn    0.8
taper taper 0.45
width wp    0.5
