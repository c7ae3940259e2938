[vars]
cells = ["INV_X1"]

[library]
cells = ["INV_X1", "TAP", "DFFR_X1"]
