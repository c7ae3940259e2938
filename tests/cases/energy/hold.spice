* A flip-flop stand-in for the composition test
.subckt HOLD Q CK D VDD VSS
R1 D Q 1k
C1 CK VSS 1f
.ends HOLD
