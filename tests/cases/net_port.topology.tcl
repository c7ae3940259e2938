# Port Y reaches only the drain of MP
cell TIEHI -ports {Y VDD VSS} -outputs Y
device MN nmos tie tie VSS -w wn
device MP pmos Y tie VDD -w wp
function Y -logic 1'b1
