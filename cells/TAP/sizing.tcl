# TAP has no transistors; the tie diffusions are drawn to the pSD.k and NW.e rules.
