cell NOKIT -ports {A Y VDD VSS} -inputs A -outputs Y
device MN nokit_nmos Y A VSS -w wn
device MP pmos Y A VDD -w wp
