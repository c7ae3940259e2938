* An nmos whose bulk is on D, which the energy model has no terminal for
.subckt MODELBULK CLK D RESET_B Q VDD VSS
X0 Q CLK VSS D sg13_lv_nmos w=0.42u l=0.13u
Cw0 Q VSS 1e-15
.ends MODELBULK
