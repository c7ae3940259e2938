cell EDFFR_X1 -ports {CLK D DE RESET_B Q VDD VSS} -inputs {CLK D DE RESET_B} -outputs Q

# LOCAL CLOCK INVERTERS
device MCN1 nmos clkn CLK VSS -w clk
device MCP1 pmos clkn CLK VDD -w clk -scale 1.5
device MCN2 nmos clkp clkn VSS -w clk
device MCP2 pmos clkp clkn VDD -w clk -scale 1.5

# ENABLE INVERTER
device MEN nmos deb DE VSS -w select
device MEP pmos deb DE VDD -w select -scale 1.5

# ENABLE MUX GATED BY RESET_B: dg = !((D & DE | s1 & !DE) & RESET_B)
# The hold branch reads the slave storage node s1, which carries Q. RESET_B
# sits after the mux, so the hold branch is gated like D.
device MXN1 nmos na DE VSS
device MXN2 nmos nx D na
device MXN3 nmos nb deb VSS
device MXN4 nmos nx s1 nb
device MXN5 nmos dg RESET_B nx
stack mux_d -devices {MXN1 MXN2 MXN5} -inner mux_n -taper mux_taper
stack mux_s -devices {MXN3 MXN4 MXN5} -inner mux_n -taper mux_taper

# The PMOS side is the dual of the NMOS side: dg is pulled up through
# RESET_B, or through deb or s1 in series with DE or D.
device MXP1 pmos z deb VDD
device MXP2 pmos z s1 VDD
device MXP3 pmos dg DE z
device MXP4 pmos dg D z
stack mux_p1 -devices {MXP1 MXP4} -inner mux_p -taper mux_taper
stack mux_p2 -devices {MXP2 MXP3} -inner mux_p -taper mux_taper
device MXP5 pmos dg RESET_B VDD -w mux_p

# MASTER WRITE GATE, open while CLK is low
device MWN nmos m1 clkn dg -w write
device MWP pmos m1 clkp dg -w write -scale 1.5

# MASTER LOOP: forward inverter and unclocked keeper, a weak NAND with RESET_B
device MFN nmos m2 m1 VSS -w fwd_n
device MFP pmos m2 m1 VDD -w fwd_p
device MKN1 nmos nk RESET_B VSS
device MKN2 nmos m1 m2 nk
stack keeper_n -devices {MKN1 MKN2} -inner keeper_n -taper keeper_taper
device MKP1 pmos m1 m2 VDD -w keeper_p
device MKP2 pmos m1 RESET_B VDD -w keeper_p

# SLAVE WRITE GATE, open while CLK is high
device MSN nmos s1 clkp m2 -w slave_write
device MSP pmos s1 clkn m2 -w slave_write

# SLAVE LOOP: NAND with RESET_B forward, clocked inverter back
device MLN1 nmos ns RESET_B VSS
device MLN2 nmos s2 s1 ns
stack slave_n -devices {MLN1 MLN2} -inner slave_n -taper slave_taper
device MLP1 pmos s2 RESET_B VDD -w slave_p
device MLP2 pmos s2 s1 VDD -w slave_p
device MBN1 nmos nfn s2 VSS
device MBN2 nmos s1 clkn nfn
stack back_n -devices {MBN1 MBN2} -inner back_n -taper back_taper
device MBP1 pmos nfp s2 VDD
device MBP2 pmos s1 clkp nfp
stack back_p -devices {MBP1 MBP2} -inner back_p -taper back_taper

# OUTPUT
device MQN nmos Q s2 VSS -w out_n
device MQP pmos Q s2 VDD -w out_p

latch master -store m1 -forward {MFN MFP} -feedback {MKN1 MKN2 MKP1 MKP2} -clocked 0
latch slave -store s1 -forward {MLN1 MLN2 MLP1 MLP2} -feedback {MBN1 MBN2 MBP1 MBP2} -clocked 1
storage m1 m2 s1 s2

# FREE WIDTHS: from the kit's minimum, with dogbone pads under 0.30
free clk -min 0.15 -max 0.74
free write -min 0.15 -max 0.50    ;# 0.55 and over break Cnt.e with the keeper and clock at their ends
free keeper_n -min 0.15 -max 0.42
free keeper_p -min 0.15 -max 0.42
free back_n -min 0.30 -max 0.42
free back_p -min 0.15 -max 0.42

function Q -flop {clock CLK data D clear RESET_B enable DE}
