width wa    0.5
width wb    0.4
taper taper 0.7
width wp    0.5
