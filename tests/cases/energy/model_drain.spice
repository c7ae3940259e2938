* Devices held off with unequal drain and source areas, the drains of X0 and X1 on D, for the drain terms of the energy model
.subckt MODELDRAIN CLK D RESET_B Q VDD VSS
X0 D VSS VSS VSS sg13_lv_nmos ad=0.3p pd=2.2u as=0.05p ps=0.9u w=0.42u l=0.13u pre_layout=0
X1 D VDD VDD VDD sg13_lv_pmos ad=0.3p pd=2.2u as=0.05p ps=0.9u w=0.63u l=0.13u pre_layout=0
X2 Q VSS VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
Cw0 CLK VSS 1e-15
Cw1 D VSS 1e-16
Cw2 Q VSS 1e-16
Cw3 RESET_B VSS 1e-16
.ends MODELDRAIN
