* One inverter from CLK to Q and three wiring capacitors, for the hand sum of the energy model
.subckt MODELINV CLK D RESET_B Q VDD VSS
X0 Q CLK VSS VSS sg13_lv_nmos ad=79.8f pd=0.8u as=79.8f ps=0.8u w=0.42u l=0.13u pre_layout=0
X1 Q CLK VDD VDD sg13_lv_pmos ad=0.1197p pd=1.01u as=0.1197p ps=1.01u w=0.63u l=0.13u pre_layout=0
Cw0 CLK VSS 1e-15
Cw1 Q VSS 2e-15
Cw2 D RESET_B 3e-15
.ends MODELINV
