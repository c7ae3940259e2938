begin DFFR_X1 32 $topo $widths
nwell
set t3 3
set t4 $::ebbs::row::nmos_gate_track
set t5 $::ebbs::row::gap_track
set t6 $::ebbs::row::pmos_gate_track
set t7 7
set t8 8
set yn [band_via_y nmos]
set yp [band_via_y pmos]
proc y {t} {::ebbs::row::track $t}

# DEVICES: gate site, gate contact on the NMOS (t4) or PMOS (t6) side
foreach {n p k side} {
    MCN1 MCP1  1 n    MCN2 MCP2  3 n
    MDN1 MDP1  6 n    MDN2 MDP2  8 n    MWN  MWP  10 both
    MKN2 MKP1 12 n    MKN1 MKP2 14 p
    MFN  MFP  17 p    MSN  MSP  19 both MBN2 MBP2 21 both
    MBN1 MBP1 23 n    MLN1 MLP1 25 n    MLN2 MLP2 27 p
    MQN  MQP  30 p
} {
    place $n $k [expr {$side ne "p"}]
    place $p $k [expr {$side ne "n"}]
    if {$side ne "both"} {
        poly_join $n $p
    }
}

# SHARED DIFFUSION
foreach {a b} {
    MCN1 MCN2  MCP1 MCP2
    MDN1 MDN2  MDN2 MWN  MWN MKN2  MKN2 MKN1
    MDP1 MDP2  MDP2 MWP  MWP MKP1  MKP1 MKP2
    MFN MSN  MSN MBN2  MBN2 MBN1  MBN1 MLN1  MLN1 MLN2
    MFP MSP  MSP MBP2  MBP2 MBP1  MBP1 MLP1  MLP1 MLP2  MLP2 MQP
} {
    share $a $b
}

# SUPPLIES
foreach {d side} {
    MCN1 r  MCN2 l  MDN1 l  MKN1 r  MFN l  MBN1 r  MLN1 l  MQN l
    MCP1 r  MCP2 l  MDP1 r  MDP2 l  MKP1 r  MKP2 l  MFP l  MBP1 r  MLP1 l
    MLP2 r  MQP l
} {
    rail $d $side
}

# Bridge centre of a shared node, right of device DEV
proc node {d} {expr {[get $d x] + $::ebbs::row::site_width}}

# CLOCK: clkn on t5 from the strap on site 0, clkp on t7 from site 4
set x0 [column 0]
m1 [expr {$x0 - 0.15}] [expr {$yn - 0.15}] [expr {[sd MCN1 l] + 0.13}] [expr {$yn + 0.15}]
m1 [expr {$x0 - 0.15}] [expr {$yp - 0.15}] [expr {[sd MCP1 l] + 0.13}] [expr {$yp + 0.15}]
strap $x0 $yn [y $t5] $yp
htrack $t5 $x0 [get MBN2 x]
foreach d {MCN2 MWN MBN2} {
    vwire [get $d x] [y $t4] [y $t5]
}
vwire [get MSP x] [y $t5] [y $t6]

set x4 [column 4]
m1 [expr {[sd MCN2 r] - 0.13}] [expr {$yn - 0.15}] [expr {$x4 + 0.15}] [expr {$yn + 0.15}]
m1 [expr {[sd MCP2 r] - 0.13}] [expr {$yp - 0.15}] [expr {$x4 + 0.15}] [expr {$yp + 0.15}]
strap $x4 $yn [y $t7] $yp
m1 [expr {[sd MCP2 r] - 0.13}] [expr {[y $t7] - 0.15}] [expr {$x4 + 0.15}] [expr {max($yp + 0.15, [get MCP2 ybot] + 0.07)}]
htrack $t7 $x4 [get MBP2 x]
foreach d {MWP MBP2} {
    vwire [get $d x] [y $t6] [y $t7]
}
strap [get MSN x] [y $t7] [y $t4]

# INPUTS
pin_bar CLK $t4 1 2
pin_bar D $t4 5 6
htrack $t3 [get MDN2 x] [get MLN1 x]
pin RESET_B [bar_end 12 l] [expr {[y $t3] - 0.08}] [bar_end 13 r] [expr {[y $t3] + 0.08}]
foreach d {MDN2 MLN1} {
    vwire [get $d x] [y $t3] [y $t4]
}
strap [get MKP2 x] [y $t3] [y $t6]

# MASTER: dg, m1, m2
strap [node MDN2] $yn $yp
vwire [sd MDP1 l] [y $t8] $yp
drop MDP2 MWP [y $t8]
htrack $t8 [sd MDP1 l] [node MDP2]

strap [node MWN] $yn $yp
drop MWP MKP1 [y $t8]
vwire [sd MKP2 r] [y $t8] $yp
htrack $t8 [node MWP] [get MFP x]
strap [get MFP x] [y $t8] [y $t6]
name m1 [get MKP2 x] [y $t8]

htrack $t4 [get MKN2 x] [node MFN]
strap [node MFN] $yn [y $t4] $yp
name m2 [get MKN1 x] [y $t4]

# SLAVE: s1, s2
strap [node MSN] $yn $yp
drop MSP MBP2 [y $t8]
htrack $t8 [node MSP] [get MLP2 x]
strap [get MLP2 x] [y $t8] [y $t6]
name s1 [get MBP1 x] [y $t8]

htrack $t5 [get MBN1 x] [get MQN x]
vwire [get MBN1 x] [y $t4] [y $t5]
vwire [get MQP x] [y $t5] [y $t6]
vwire [sd MLN2 r] [expr {[get MLN2 ytop] - 0.07}] [y $t5]
strap [node MLP1] [y $t5] $yp
name s2 [get MLN1 x] [y $t5]

# OUTPUT: drains joined at the cell edge, pin bar on t7
set qx1 [expr {[sd MQN r] + 0.055}]
set qx2 [expr {[column 31] + 0.11}]
m1 $qx1 [expr {[get MQN ybot] + 0.07}] $qx2 [expr {[get MQP ytop] - 0.07}]
pin Q [expr {[column 30] - 0.145}] [expr {[y $t7] - 0.08}] $qx2 [expr {[y $t7] + 0.08}]
