cell SDFFR_X1 -ports {CLK D SCD SCE RESET_B Q VDD VSS} -inputs {CLK D SCD SCE RESET_B} -outputs Q

# LOCAL CLOCK INVERTERS
device MCN1 nmos clkn CLK VSS -w clk
device MCP1 pmos clkn CLK VDD -w clk -scale 1.5
device MCN2 nmos clkp clkn VSS -w clk
device MCP2 pmos clkp {clkn VDD -w clk -scale 1.5
