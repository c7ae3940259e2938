* A wiring capacitor without its value
.subckt WIRED CLK D RESET_B Q VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 Q D VDD VDD sg13_lv_pmos w=0.63u l=0.13u
.ends WIRED
Cw0 CLK VDD 1.4e-17
Cw1 D Q
