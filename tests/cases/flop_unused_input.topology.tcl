cell UNUSED -ports {CLK D TE RESET_B Q VDD VSS} -inputs {CLK D TE RESET_B} -outputs Q

function Q -flop {clock CLK data D clear RESET_B}
