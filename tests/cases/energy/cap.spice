* Plain capacitors on CLK and D in place of a flip-flop, for the energy integral test
.subckt CAP10F CLK D RESET_B Q VDD VSS
C1 CLK VSS 10f
C2 D VSS 10f
R1 Q VSS 1meg
.ends CAP10F
