width wn 0.4237
width wp 0.6121
