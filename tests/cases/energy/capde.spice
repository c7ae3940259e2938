* Plain capacitors on CLK, D and DE in place of an enable flip-flop, for the energy integral test
.subckt CAPDE10F CLK D DE RESET_B Q VDD VSS
C1 CLK VSS 10f
C2 D VSS 10f
C3 DE VSS 10f
R1 Q VSS 1meg
.ends CAPDE10F
