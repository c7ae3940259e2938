* Inverter on a model that no library defines, so ngspice fails
Vdd vdd 0 1.2
Vin in 0 0
M1 out in 0 0 nokit_nmos w=1u l=0.13u
M2 out in vdd vdd nokit_pmos w=1u l=0.13u
.op
.end
