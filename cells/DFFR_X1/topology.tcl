cell DFFR_X1 -ports {CLK D RESET_B Q VDD VSS} -inputs {CLK D RESET_B} -outputs Q

# LOCAL CLOCK INVERTERS
device MCN1 nmos clkn CLK VSS -w clk
device MCP1 pmos clkn CLK VDD -w clk -scale 1.5
device MCN2 nmos clkp clkn VSS -w clk
device MCP2 pmos clkp clkn VDD -w clk -scale 1.5

# DATA GATED BY RESET_B: dg = !(D & RESET_B)
device MDN1 nmos nd D VSS
device MDN2 nmos dg RESET_B nd
stack data_n -devices {MDN1 MDN2} -inner data_n -taper data_taper -max 0.70
device MDP1 pmos dg D VDD -w data_p
device MDP2 pmos dg RESET_B VDD -w data_p

# MASTER WRITE GATE, open while CLK is low
device MWN nmos m1 clkn dg -w write
device MWP pmos m1 clkp dg -w write -scale 1.5

# MASTER LOOP: forward inverter and unclocked keeper, a weak NAND with RESET_B
device MFN nmos m2 m1 VSS -w fwd_n
device MFP pmos m2 m1 VDD -w fwd_p
device MKN1 nmos nk RESET_B VSS
device MKN2 nmos m1 m2 nk
stack keeper_n -devices {MKN1 MKN2} -inner keeper_n -taper keeper_taper -max 0.60
device MKP1 pmos m1 m2 VDD -w keeper_p
device MKP2 pmos m1 RESET_B VDD -w keeper_p

# SLAVE WRITE GATE, open while CLK is high
device MSN nmos s1 clkp m2 -w slave_write
device MSP pmos s1 clkn m2 -w slave_write

# SLAVE LOOP: NAND with RESET_B forward, clocked inverter back
device MLN1 nmos ns RESET_B VSS
device MLN2 nmos s2 s1 ns
stack slave_n -devices {MLN1 MLN2} -inner slave_n -taper slave_taper -max 0.70
device MLP1 pmos s2 RESET_B VDD -w slave_p
device MLP2 pmos s2 s1 VDD -w slave_p
device MBN1 nmos nfn s2 VSS
device MBN2 nmos s1 clkn nfn
stack back_n -devices {MBN1 MBN2} -inner back_n -taper back_taper
device MBP1 pmos nfp s2 VDD
device MBP2 pmos s1 clkp nfp
stack back_p -devices {MBP1 MBP2} -inner back_p -taper back_p_taper

# OUTPUT
device MQN nmos Q s2 VSS -w out_n
device MQP pmos Q s2 VDD -w out_p

latch master -store m1 -forward {MFN MFP} -feedback {MKN1 MKN2 MKP1 MKP2} -clocked 0
latch slave -store s1 -forward {MLN1 MLN2 MLP1 MLP2} -feedback {MBN1 MBN2 MBP1 MBP2} -clocked 1
storage m1 m2 s1 s2

# FREE WIDTHS
# Each range ends where the layout still builds with zero Magic DRC errors
# alone and with every other width at its end (doc/design.rst, Sizing
# loop). The Q driver starts at sg13g2_dfrbpq_1's output widths. back_n
# starts at 0.30 um (plan:slave-strap).
free clk          -min 0.15 -max 0.75
free data_n       -min 0.15 -max 0.70
free data_taper   -min 0.5  -max 1.0
free data_p       -min 0.15 -max 0.70   ;# under track 8, which carries dg
free write        -min 0.15 -max 0.74
free fwd_n        -min 0.15 -max 0.65
free fwd_p        -min 0.15 -max 1.15
free keeper_n     -min 0.15 -max 0.42
free keeper_taper -min 0.5  -max 1.0
free keeper_p     -min 0.15 -max 0.42   ;# under track 8, which carries m1
free slave_write  -min 0.15 -max 0.74
free slave_n      -min 0.15 -max 0.70
free slave_taper  -min 0.5  -max 1.0
free slave_p      -min 0.15 -max 1.00
free back_n       -min 0.30 -max 0.42
free back_taper   -min 0.5  -max 1.0
free back_p       -min 0.15 -max 0.70
# A wider MBP1 under MBP2 breaks Gat.b between MBP2's poly and MBP1's
# head on track 7 at every taper under 1 (plan:back-taper)
free back_p_taper -min 1.0  -max 1.0
free out_n        -min 0.74 -max 1.10
free out_p        -min 1.12 -max 1.16

function Q -flop {clock CLK data D clear RESET_B}
