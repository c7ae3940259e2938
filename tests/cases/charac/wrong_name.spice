* a netlist whose subcircuit is not the cell asked for
.subckt OTHER A Y VDD VSS
.ends
