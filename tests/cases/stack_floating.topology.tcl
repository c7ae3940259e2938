# The stack is listed from the output end, so its first device is not on VSS
cell FLOATING -ports {A B Y VDD VSS} -inputs {A B} -outputs Y
device MN1 nmos n1 A VSS
device MN2 nmos Y B n1
stack pull_down -devices {MN2 MN1} -inner wn -taper taper
device MP1 pmos Y A VDD -w wp
device MP2 pmos Y B VDD -w wp
