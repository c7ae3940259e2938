begin SDFFR_X1 $topo $widths

# CHAINS: scan mux, clock inverters beside the master write gate, then the
# master and slave as in DFFR_X1
set columns {
    {MXN1 MXP3} {MXN2 MXP4} {MEN MEP} {MXN3 MXP1} {MXN4 MXP2} {MXN5 MXP5}
    {MCN1 MCP1} {MCN2 MCP2} {MWN MWP} {MKN2 MKP1} {MKN1 MKP2}
    {MFN MFP} MSN MSP {MBN2 MBP2} {MBN1 MBP1} {MLN1 MLP1} {MLN2 MLP2} {MQN MQP}
}
# dg runs over the wide mux PMOS on track 8, clear of their other contacts
pass pmos 8 dg MXP4 MXP5
chains {
    nmos {VSS MXN1 ~na MXN2 nx | *sceb MEN VSS MXN3 ~nb MXN4 nx MXN5 *dg | *clkn MCN1 VSS MCN2 *clkp | *dg MWN *m1 MKN2 ~nk MKN1 VSS MFN *m2 MSN *s1 MBN2 ~nfn MBN1 VSS MLN1 ~ns MLN2 *s2 | VSS MQN +Q}
    pmos {z MXP3 dg MXP4 *z | *sceb MEP VDD MXP1 *z MXP2 VDD MXP5 *dg | *clkn MCP1 VDD MCP2 *clkp | *dg MWP *m1 MKP1 VDD MKP2 m1 | VDD MFP *m2 MSP *s1 MBP2 ~nfp MBP1 VDD MLP1 s2 MLP2 VDD MQP +Q}
} $columns [set heads {
    MXN1 4 MXN2 6 MEN 5 MXN3 5 MXN4 6 MXN5 5 MCN1 6 MCN2 4
    MWN 4 MWP 6 MKP1 7 MKN1 5 MFN 3
    MSN 6 MSP 4 MBN2 4 MBP2 6 MBP1 7 MLN1 5 MLN2 3 MQP 7
}]

set yn [band_via nmos]
set yp [band_via pmos]
set half [expr {$::ebbs::row::rule(M1.a) / 2.0}]

# SCAN SELECT: sceb from the inverter's strap to its mux gate on track 4,
# SCE joins the inverter and mux gates on track 5
set s [m2 [cx nmos sceb]]
strap $s $yn $yp [list [y 4] h]
htrack 4 [x MXN1] $s
pin_span SCE 5 [x MEN] [expr {[m2 [x MXN3]] + $::ebbs::row::via_pad_y}]

# DATA PINS
pin_bar D 6 [x MXN2]
pin_bar SCD 6 [x MXN4]

# MUX NODES: nx under the gap on track 3, z on track 7 through two straps
foreach c [list [cx nmos nx 0] [cx nmos nx 1]] {
    stub nmos $c [y 3]
}
htrack 3 [cx nmos nx 0] [cx nmos nx 1] $half
stub pmos [cx pmos z 0] [y 7]
foreach c [list [cx pmos z 1] [cx pmos z 2]] {
    strap [m2 $c] $yp [list [y 7] h]
}
htrack 7 [cx pmos z 0] [m2 [cx pmos z 2]]

# DATA: dg over the mux on track 8 to its strap, then over the clock
# inverters on track 7 to the master write gate
stub pmos [cx pmos dg 0] [y 8]
set s [m2 [cx nmos dg 0]]
strap $s $yn $yp [list [y 7] h] [list [y 8] h]
htrack 8 [cx pmos dg 0] $s $half
set t [m2 [cx nmos dg 1]]
strap $t $yn $yp [list [y 7] h]
htrack 7 $s $t

# CLOCKS: clkn on track 4 from its strap, clkp on track 6 from its strap
set s [m2 [cx nmos clkn]]
strap $s $yn $yp [list [y 4] h]
htrack 4 $s [x MBN2]
pin_bar CLK 6 [x MCN1]
set s [m2 [cx nmos clkp]]
strap $s $yn $yp [list [y 6] h]
htrack 6 $s [x MBP2]

# RESET_B: from the mux over the clock inverters to the master and slave
htrack 5 [x MXN5] [x MLN1]
pin_bar RESET_B 5 [x MKN1]

# MASTER, SLAVE AND OUTPUT
master_wires
slave_wires
output_wires
