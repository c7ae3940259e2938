cell SCANHALF -ports {CLK D SCD RESET_B Q VDD VSS} -inputs {CLK D SCD RESET_B} -outputs Q

function Q -flop {clock CLK data D clear RESET_B scan_in SCD}
