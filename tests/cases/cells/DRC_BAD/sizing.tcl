width wn 0.42
width wp 0.63
