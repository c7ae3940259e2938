width wn 0.42
