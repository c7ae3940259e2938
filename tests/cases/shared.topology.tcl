cell SHARED -ports {A B C Y VDD VSS} -inputs {A B C} -outputs Y
device MN1 nmos n1 A VSS
device MN2 nmos n1 B VSS
device MN3 nmos Y C n1
stack left -devices {MN1 MN3} -inner wa -taper taper
stack right -devices {MN2 MN3} -inner wb -taper taper
device MP1 pmos Y C VDD -w wp
device MP2 pmos p1 A VDD -w wp
device MP3 pmos Y B p1 -w wp
function Y -logic ~((A|B)&C)
