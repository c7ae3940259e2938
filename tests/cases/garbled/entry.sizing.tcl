width wn 0.42
length wp 0.13
