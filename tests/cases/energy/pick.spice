* A two-input cell for the composition test
.subckt PICK Y B A S VDD VSS
R1 A Y 1k
R2 B Y 1k
C1 S VSS 1f
.ends PICK
