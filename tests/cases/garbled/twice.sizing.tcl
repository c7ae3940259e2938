width wn 0.42
width wp 0.61
width wn 0.50
