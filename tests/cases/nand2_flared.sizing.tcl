width wn    0.5
taper taper 1.2
width wp    0.5
