begin EDFFR_X1 $topo $widths

# CHAINS: enable mux against the master write gate, master and slave as in
# DFFR_X1, clock inverters at the right end. The hold branch reads s1 on
# track 7, which the master leaves free by taking m2 on track 8.
set columns {
    {MXN1 MXP3} {MXN2 MXP4} {MEN MEP} {MXN3 MXP1} {MXN4 MXP2} {MXN5 MXP5}
    {MWN MWP} {MKN2 MKP1} {MKN1 MKP2} {MFN MFP} MSN MSP {MBN2 MBP2} {MBN1 MBP1}
    {MLN1 MLP1} {MLN2 MLP2} {MQN MQP} {MCN2 MCP2} {MCN1 MCP1}
}
# dg runs over the wide mux PMOS on track 8, clear of their other contacts
pass pmos 8 dg MXP4 MXP5
chains {
    nmos {VSS MXN1 ~na MXN2 nx | *deb MEN VSS MXN3 ~nb MXN4 nx MXN5 *dg MWN *m1 MKN2 ~nk MKN1 VSS MFN *m2 MSN *s1 MBN2 ~nfn MBN1 VSS MLN1 ~ns MLN2 *s2 | VSS MQN *Q | *clkp MCN2 VSS MCN1 *clkn}
    pmos {z MXP3 dg MXP4 *z | *deb MEP VDD MXP1 *z MXP2 VDD MXP5 *dg MWP *m1 MKP1 VDD MKP2 *m1 | VDD MFP *m2 MSP *s1 MBP2 ~nfp MBP1 VDD MLP1 s2 MLP2 VDD MQP *Q | *clkp MCP2 VDD MCP1 *clkn}
} $columns [set heads {
    MXN1 5 MXN2 6 MEN 5 MXN3 4 MXN4 6 MXN5 5
    MWN 4 MWP 6 MKP1 8 MKN1 5 MFN 3
    MSN 6 MSP 4 MBN2 4 MBP2 6 MBP1 7 MLN1 5 MLN2 3 MQP 7 MCN2 4 MCN1 5
}]

set yn [band_via nmos]
set yp [band_via pmos]
set half [expr {$::ebbs::row::rule(M1.a) / 2.0}]

# ENABLE: DE joins its mux gate and the inverter on track 5, deb runs from
# the inverter's strap to its mux gate on track 4
pin_span DE 5 [x MXN1] [x MEN]
set s [m2 [cx nmos deb]]
strap $s $yn $yp [list [y 4] h]
htrack 4 $s [x MXN3]

pin_bar D 6 [x MXN2]

# MUX NODES: nx on track 3, z on track 7 through two straps, dg over the
# PMOS band on track 8 to the write gate's strap
foreach c [list [cx nmos nx 0] [cx nmos nx 1]] {
    stub nmos $c [y 3]
}
htrack 3 [cx nmos nx 0] [cx nmos nx 1] $half
stub pmos [cx pmos z 0] [y 7]
foreach c [list [cx pmos z 1] [cx pmos z 2]] {
    strap [m2 $c] $yp [list [y 7] h]
}
htrack 7 [cx pmos z 0] [m2 [cx pmos z 2]]
set s [m2 [cx nmos dg]]
strap $s $yn $yp
# Stubs as wide as the strips. The dg joint beside the write gate is only
# as tall as the write gate's PMOS, and a thinner stub would leave a notch
# under M1.b between its strip and the wire.
foreach c [list [cx pmos dg 0] [cx pmos dg 1]] {
    stub pmos $c [y 8] $::ebbs::row::head_pad
}
htrack 8 [cx pmos dg 0] [cx pmos dg 1] $half

# HOLD: s1 from its strap on track 7 over the master, down to track 6 past
# the mux node straps
set s [m2 [cx nmos s1]]
set jog [::ebbs::row::snap [expr {([x MXN4] + [x MXN5]) / 2.0}]]
htrack 7 $jog $s
m1 [expr {$jog - $half}] [y 6] [expr {$jog + $half}] [y 7]
htrack 6 [x MXN4] $jog

# RESET_B: from the mux over the master to the slave
htrack 5 [x MXN5] [x MLN1]
pin_bar RESET_B 5 [x MKN1]

# CLOCKS: from the inverters at the right end, clkn on track 4 and clkp on
# track 6
set s [m2 [cx nmos clkp]]
strap $s $yn $yp [list [y 6] h]
htrack 6 [x MWP] $s
set s [m2 [cx nmos clkn]]
strap $s $yn $yp [list [y 4] h]
htrack 4 [x MWN] $s
pin_bar CLK 5 [x MCN1]

# MASTER: m1 on track 3 to the forward inverter through two straps, m2 from
# the keeper gate on track 8
set s [m2 [cx nmos m1]]
strap $s $yn $yp [list [y 3] h]
set t [m2 [cx pmos m1 1]]
strap $t $yp [list [y 3] h]
htrack 3 $s [x MFN]
name m1 [x MKN2] [y 3]

set s [m2 [cx nmos m2]]
strap $s $yn $yp
stub pmos [cx pmos m2] [y 8]
htrack 8 [x MKP1] [cx pmos m2] $half
name m2 [x MKN1] [y 8]

# SLAVE: the s1 strap also lands the hold wire on track 7
slave_wires {3 7}

# OUTPUT: the drains joined by a strap under the clocks, the pin on track 5
set s [m2 [cx nmos Q]]
strap $s $yn $yp [list [y 5] h]
pin_span Q 5 [expr {$s - $::ebbs::row::site_width}] [expr {$s + $::ebbs::row::via_pad_y}]
