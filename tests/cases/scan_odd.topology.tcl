cell SCANODD -ports {CLK D SCD SCE RESET_B Q VDD VSS} -inputs {CLK D SCD SCE RESET_B} -outputs Q

function Q -flop {clock CLK data D clear RESET_B scan_in SCD scan_enable SCE scan_out Q}
