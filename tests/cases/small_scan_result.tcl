# SDFFR_X1 and EDFFR_X1 beside the small case's cells, built from its
# DFFR_X1: the scan and enable pins get their own capacitance, setup, hold
# and energy, values near 0.02 ns for SCD, 0.03 ns for SCE and 0.04 ns for DE.

source [file join [file dirname [info script]] small_result.tcl]

proc scanPin {capacitance} {
    dict create direction input capacitance $capacitance rise_capacitance $capacitance \
        fall_capacitance $capacitance max_transition 1.5
}

proc scanChecks {pin base} {
    set checks {}
    foreach {type offset} {setup_rising 0 hold_rising -0.01} {
        set rise {}
        set fall {}
        foreach row {0 1} {
            set r {}
            set f {}
            foreach column {0 1} {
                lappend r [expr {$base + $offset + 0.001 * (2 * $row + $column + 1)}]
                lappend f [expr {$base + $offset + 0.001 * (2 * $row + $column + 5)}]
            }
            lappend rise $r
            lappend fall $f
        }
        lappend checks [dict create pin $pin related CLK type $type constrained {0.02 0.2} \
            related_slews {0.02 0.2} rise $rise fall $fall]
    }
    return $checks
}

set dffr [dict get $result cells DFFR_X1]
set scanResult $result
dict set scanResult library name ebbs_scan_1p20V_25C

set sdffr $dffr
dict set sdffr footprint sdffr
dict set sdffr pins [dict create CLK [dict get $dffr pins CLK] D [dict get $dffr pins D] \
    SCD [scanPin 0.0011] SCE [scanPin 0.0021] RESET_B [dict get $dffr pins RESET_B] Q [dict get $dffr pins Q]]
dict set sdffr ff next_state "(SCE&SCD)|(!SCE&D)"
dict set sdffr leakage {
    {when "!CLK&!D&!SCD&!SCE&RESET_B&!Q" value 10.5}
    {when "!CLK&!D&SCD&SCE&RESET_B&Q" value 12.5}
    {when "!CLK&!D&!SCD&!SCE&!RESET_B&!Q" value 11}
}
dict set sdffr constraints [concat [lrange [dict get $dffr constraints] 0 1] [scanChecks SCD 0.02] \
    [scanChecks SCE 0.03] [lrange [dict get $dffr constraints] 2 end]]
dict set sdffr power [concat [dict get $dffr power] {
    {pin D when "!CLK&RESET_B&!SCD&!SCE" slews {0.02 0.2} rise {0.0011 0.0012} fall {0.0013 0.0014}}
    {pin SCD when "!CLK&RESET_B&!D&SCE" slews {0.02 0.2} rise {0.0021 0.0022} fall {0.0023 0.0024}}
    {pin SCE when "!CLK&RESET_B&!D&SCD" slews {0.02 0.2} rise {0.0031 0.0032} fall {0.0033 0.0034}}
    {pin SCE when "!CLK&RESET_B&D&!SCD" slews {0.02 0.2} rise {0.0035 0.0036} fall {0.0037 0.0038}}
}]

set edffr $dffr
dict set edffr footprint edffr
dict set edffr pins [dict create CLK [dict get $dffr pins CLK] D [dict get $dffr pins D] \
    DE [scanPin 0.0031] RESET_B [dict get $dffr pins RESET_B] Q [dict get $dffr pins Q]]
dict set edffr ff next_state "(DE&D)|(!DE&IQ)"
dict set edffr leakage {
    {when "!CLK&D&!DE&RESET_B&!Q" value 10.5}
    {when "CLK&!D&DE&RESET_B&Q" value 12.5}
    {when "!CLK&!D&DE&!RESET_B&!Q" value 11}
}
dict set edffr constraints [concat [lrange [dict get $dffr constraints] 0 1] [scanChecks DE 0.04] \
    [lrange [dict get $dffr constraints] 2 end]]
dict set edffr power [concat [dict get $dffr power] {
    {pin D when "!CLK&RESET_B&DE" slews {0.02 0.2} rise {0.0011 0.0012} fall {0.0013 0.0014}}
    {pin DE when "!CLK&RESET_B&D&!Q" slews {0.02 0.2} rise {0.0041 0.0042} fall {0.0043 0.0044}}
    {pin DE when "!CLK&RESET_B&!D&Q" slews {0.02 0.2} rise {0.0045 0.0046} fall {0.0047 0.0048}}
}]

dict set scanResult cells SDFFR_X1 $sdffr
dict set scanResult cells EDFFR_X1 $edffr
rename scanPin {}
rename scanChecks {}
