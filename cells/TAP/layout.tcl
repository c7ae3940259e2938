begin TAP $topo $widths
frame 2
set h $::ebbs::row::height

# Substrate tie on VSS: p+ diffusion in its own pSD of at least pSD.k,
# whose edge stays half of pSD.b inside the cell sides
rect psd 0.185 0.25 [expr {$width - 0.185}] 0.61
rect psc 0.255 0.35 [expr {$width - 0.255}] [expr {0.35 + $::ebbs::row::rule(Cnt.a)}]
m1 0.2 0 [expr {$width - 0.2}] 0.56

# NWell tie on VDD, low in the well and inside NW.e at the cell sides
set y1 $::ebbs::row::ntap_bottom
set y2 $::ebbs::row::ntap_top
set e $::ebbs::row::rule(NW.e)
rect nsd $e $y1 [expr {$width - $e}] $y2
set c $::ebbs::row::rule(Cnt.c)
rect nsc [expr {$e + $c}] [expr {$y1 + $c}] [expr {$width - $e - $c}] [expr {$y2 - $c}]
m1 0.26 [expr {$y1 + 0.02}] [expr {$width - 0.26}] [expr {$y2 - 0.02}]
m1 [expr {$width / 2.0 - 0.13}] $y1 [expr {$width / 2.0 + 0.13}] $h
