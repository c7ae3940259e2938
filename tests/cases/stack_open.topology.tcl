# MN2 hangs off net n2, which MN1 never reaches
cell OPEN -ports {A B Y VDD VSS} -inputs {A B} -outputs Y
device MN1 nmos n1 A VSS
device MN2 nmos Y B n2
stack pull_down -devices {MN1 MN2} -inner wn -taper taper
device MP1 pmos Y A VDD -w wp
device MP2 pmos Y B VDD -w wp
