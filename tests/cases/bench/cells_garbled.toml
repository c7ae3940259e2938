[library]
cells = ["INV_X1", TAP]
