cell NOCLEAR -ports {CLK D Q VDD VSS} -inputs {CLK D} -outputs Q

# A latch stage and an output inverter, enough for a flip-flop function
device MCN nmos clkn CLK VSS -w clk
device MCP pmos clkn CLK VDD -w clk
device MWN nmos m1 clkn D -w write
device MWP pmos m1 CLK D -w write
device MQN nmos Q m1 VSS -w out_n
device MQP pmos Q m1 VDD -w out_p

function Q -flop {clock CLK data D}
