# The source of MN2 is spelt nl instead of n1
cell MISSPELT -ports {A B Y VDD VSS} -inputs {A B} -outputs Y
device MN1 nmos n1 A VSS -w wn
device MN2 nmos Y B nl -w wn
device MP1 pmos Y A VDD -w wp
device MP2 pmos Y B VDD -w wp
function Y -logic ~(A&B)
