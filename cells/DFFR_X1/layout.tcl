begin DFFR_X1 $topo $widths

# CHAINS: clock inverters, then the reset-gated data, master and slave
set columns {
    {MCN2 MCP2} {MCN1 MCP1} {MDN1 MDP1} {MDN2 MDP2} {MWN MWP} {MKN2 MKP1} {MKN1 MKP2}
    {MFN MFP} MSN MSP {MBN2 MBP2} {MBN1 MBP1} {MLN1 MLP1} {MLN2 MLP2} {MQN MQP}
}
chains {
    nmos {*clkp MCN2 VSS MCN1 *clkn | VSS MDN1 ~nd MDN2 *dg MWN *m1 MKN2 ~nk MKN1 VSS MFN *m2 MSN *s1 MBN2 ~nfn MBN1 VSS MLN1 ~ns MLN2 *s2 | VSS MQN +Q}
    pmos {*clkp MCP2 VDD MCP1 *clkn | dg MDP1 VDD MDP2 *dg MWP *m1 MKP1 VDD MKP2 m1 | VDD MFP *m2 MSP *s1 MBP2 ~nfp MBP1 VDD MLP1 s2 MLP2 VDD MQP +Q}
} $columns [set heads {
    MCN2 4 MCN1 5 MDN1 3 MDN2 5 MWN 4 MWP 6 MKP1 7 MKN1 5 MFN 3
    MSN 6 MSP 4 MBN2 4 MBP2 6 MBP1 7 MLN1 5 MLN2 3 MQP 7
}]

set yn [band_via nmos]
set yp [band_via pmos]

# CLOCKS: clkp on track 6 and clkn on track 4, each from a strap at its
# inverter's drains
set s [m2 [cx nmos clkp]]
strap $s $yn $yp [list [y 6] h]
htrack 6 $s [x MBP2]
set s [m2 [cx nmos clkn]]
strap $s $yn $yp [list [y 4] h]
htrack 4 [x MCN2] [x MBN2]

# INPUTS
pin_bar CLK 5 [x MCN1]
pin_bar D 3 [x MDN1]
htrack 5 [x MDN2] [x MLN1]
pin_bar RESET_B 5 [x MKN1]

# DATA: dg joins the NAND drains to the master write gate
set s [m2 [cx nmos dg]]
strap $s $yn $yp
foreach c [list [cx pmos dg 0] [cx pmos dg 1]] {
    stub pmos $c [y 8]
}
htrack 8 [cx pmos dg 0] [cx pmos dg 1] [expr {$::ebbs::row::rule(M1.a) / 2.0}]

# MASTER, SLAVE AND OUTPUT
master_wires
slave_wires
output_wires
