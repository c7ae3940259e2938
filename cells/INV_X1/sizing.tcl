# Start point, not from a loop run: the kit inverter's widths.
width wn 0.74
width wp 1.12
