cell LABEL_BAD -ports {A Y VDD VSS} -inputs A -outputs Y
device MN nmos Y A VSS -w wn
device MP pmos Y A VDD -w wp
function Y -logic ~A
