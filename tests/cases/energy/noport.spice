* A flip-flop netlist that lost its RESET_B port
.subckt NORESET CLK D Q VDD VSS
.ends NORESET
