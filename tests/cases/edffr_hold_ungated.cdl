.SUBCKT EDFFR_X1 CLK D DE RESET_B Q VDD VSS
*.PININFO CLK:I D:I DE:I RESET_B:I Q:O VDD:B VSS:B
MCN1 clkn CLK VSS VSS sg13_lv_nmos w=0.420u l=0.130u
MCP1 clkn CLK VDD VDD sg13_lv_pmos w=0.630u l=0.130u
MCN2 clkp clkn VSS VSS sg13_lv_nmos w=0.420u l=0.130u
MCP2 clkp clkn VDD VDD sg13_lv_pmos w=0.630u l=0.130u
MEN deb DE VSS VSS sg13_lv_nmos w=0.300u l=0.130u
MEP deb DE VDD VDD sg13_lv_pmos w=0.450u l=0.130u
* RESET_B gates the D branch only, so the hold branch is ungated
MXN1 na DE VSS VSS sg13_lv_nmos w=0.550u l=0.130u
MXN2 nx D na VSS sg13_lv_nmos w=0.550u l=0.130u
MXN5 dg RESET_B nx VSS sg13_lv_nmos w=0.550u l=0.130u
MXN3 nb deb VSS VSS sg13_lv_nmos w=0.550u l=0.130u
MXN4 dg s1 nb VSS sg13_lv_nmos w=0.550u l=0.130u
MXP1 z deb VDD VDD sg13_lv_pmos w=0.630u l=0.130u
MXP2 z s1 VDD VDD sg13_lv_pmos w=0.630u l=0.130u
MXP3 dg DE z VDD sg13_lv_pmos w=0.630u l=0.130u
MXP4 dg D z VDD sg13_lv_pmos w=0.630u l=0.130u
MXP5 dg RESET_B z VDD sg13_lv_pmos w=0.630u l=0.130u
MWN m1 clkn dg VSS sg13_lv_nmos w=0.420u l=0.130u
MWP m1 clkp dg VDD sg13_lv_pmos w=0.630u l=0.130u
MFN m2 m1 VSS VSS sg13_lv_nmos w=0.420u l=0.130u
MFP m2 m1 VDD VDD sg13_lv_pmos w=0.630u l=0.130u
MKN1 nk RESET_B VSS VSS sg13_lv_nmos w=0.200u l=0.130u
MKN2 m1 m2 nk VSS sg13_lv_nmos w=0.200u l=0.130u
MKP1 m1 m2 VDD VDD sg13_lv_pmos w=0.200u l=0.130u
MKP2 m1 RESET_B VDD VDD sg13_lv_pmos w=0.200u l=0.130u
MSN s1 clkp m2 VSS sg13_lv_nmos w=0.420u l=0.130u
MSP s1 clkn m2 VDD sg13_lv_pmos w=0.420u l=0.130u
MLN1 ns RESET_B VSS VSS sg13_lv_nmos w=0.420u l=0.130u
MLN2 s2 s1 ns VSS sg13_lv_nmos w=0.420u l=0.130u
MLP1 s2 RESET_B VDD VDD sg13_lv_pmos w=0.420u l=0.130u
MLP2 s2 s1 VDD VDD sg13_lv_pmos w=0.420u l=0.130u
MBN1 nfn s2 VSS VSS sg13_lv_nmos w=0.300u l=0.130u
MBN2 s1 clkn nfn VSS sg13_lv_nmos w=0.300u l=0.130u
MBP1 nfp s2 VDD VDD sg13_lv_pmos w=0.300u l=0.130u
MBP2 s1 clkp nfp VDD sg13_lv_pmos w=0.300u l=0.130u
MQN Q s2 VSS VSS sg13_lv_nmos w=0.740u l=0.130u
MQP Q s2 VDD VDD sg13_lv_pmos w=1.120u l=0.130u
.ENDS EDFFR_X1
