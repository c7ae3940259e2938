width wa    0.4
width wb    0.5
taper taper 0.7
width wp    0.5
