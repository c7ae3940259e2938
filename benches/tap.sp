* TAP: the ties must leave no DC path between the supplies
xtap vdd 0 TAP
vdd vdd 0 {vdd}
.op
.control
run
let i_na = abs(i(vdd)) * 1e9
echo "supply_current_na = $&i_na"
.endc
.end
