* DFFR_X1 with a port that the cell does not have
.subckt DFFR_X1 CLK D RESET_B SE Q VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Q D VDD VDD sg13_lv_pmos w=0.63u l=0.13u
.ends
