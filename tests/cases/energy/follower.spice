* Q follows D through a resistor whatever DE does, so it holds nothing with DE low
.subckt FOLLOWER CLK D DE RESET_B Q VDD VSS
C1 CLK VSS 10f
R1 D Q 1k
R2 VDD VSS 1g
C2 DE VSS 10f
.ends FOLLOWER
