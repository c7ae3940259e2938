# Liberty files from one corner's characterisation result, and a small
# reader for the Liberty files that this writer produces.

namespace eval ::ebbs::liberty {
    # Template kinds: group, name prefix, axis variables
    variable kinds {
        delay      {lu_table_template delay {input_net_transition total_output_net_capacitance}}
        constraint {lu_table_template constraint {constrained_pin_transition related_pin_transition}}
        mpw        {lu_table_template mpw related_pin_transition}
        power      {power_lut_template power {input_transition_time total_output_net_capacitance}}
        passive    {power_lut_template passive input_transition_time}
    }
    variable arc_types {combinational rising_edge falling_edge clear preset}
    variable constraint_types {
        setup_rising hold_rising recovery_rising removal_rising
        setup_falling hold_falling recovery_falling removal_falling
    }
    variable senses {positive_unate negative_unate non_unate}
    variable templates {}
}

# CHECKS

# A finite decimal number, written with 6 significant digits
proc ::ebbs::liberty::number {value where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [scan $value %g x] != 1 || abs($x) > 1e300} {
        error "$where: '$value' is not a finite number"
    }
    set text [format %.6g $x]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc ::ebbs::liberty::require {spec keys where} {
    if {[catch {dict size $spec}]} {
        error "$where: not a dict"
    }
    foreach key $keys {
        if {![dict exists $spec $key]} {
            error "$where: missing key '$key'"
        }
    }
}

proc ::ebbs::liberty::allow {spec keys where} {
    foreach key [dict keys $spec] {
        if {$key ni $keys} {
            error "$where: unknown key '$key'"
        }
    }
}

proc ::ebbs::liberty::index {values where} {
    if {![llength $values]} {
        error "$where: empty index"
    }
    set out {}
    set previous ""
    foreach value $values {
        lappend out [number $value $where]
        scan $value %g x
        if {$previous ne "" && $x <= $previous} {
            error "$where: index is not strictly increasing ([join $values {, }])"
        }
        set previous $x
    }
    return $out
}

# Rows of a table, checked against its index sizes
proc ::ebbs::liberty::rows {rows count1 count2 where} {
    if {[llength $rows] != $count1} {
        error "$where: [llength $rows] rows for $count1 index_1 values"
    }
    set out {}
    set k 0
    foreach row $rows {
        incr k
        if {[llength $row] != $count2} {
            error "$where: row $k has [llength $row] values for $count2 index_2 values"
        }
        set line {}
        foreach value $row {
            lappend line [number $value $where]
        }
        lappend out $line
    }
    return $out
}

# TABLES

# Lines of one table group; KIND names its template, INDEX2 is empty for 1-D
proc ::ebbs::liberty::table_lines {kind group index1 index2 values where indent} {
    variable kinds
    variable templates
    set where "$where $group"
    set index1 [index $index1 $where]
    lassign [dict get $kinds $kind] template prefix variables
    if {[llength $variables] == 2} {
        set index2 [index $index2 $where]
        set rows [rows $values [llength $index1] [llength $index2] $where]
        set name ${prefix}_[llength $index1]x[llength $index2]
    } else {
        if {[llength $values] != [llength $index1]} {
            error "$where: [llength $values] values for [llength $index1] index_1 values"
        }
        set rows [rows [list $values] 1 [llength $index1] $where]
        set name ${prefix}_[llength $index1]
    }
    # Every table repeats its own index, so a template keeps the index of
    # the first table of its shape
    if {![dict exists $templates $name]} {
        dict set templates $name [list $template $variables $index1 $index2]
    }

    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($name) \{"]
    lappend lines "$pad  index_1 (\"[join $index1 {, }]\");"
    if {[llength $variables] == 2} {
        lappend lines "$pad  index_2 (\"[join $index2 {, }]\");"
    }
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $rows] - 1}]
    set k 0
    foreach row $rows {
        set end [expr {$k == $last ? " \\" : ", \\"}]
        lappend lines "$pad    \"[join $row {, }]\"$end"
        incr k
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# WRITER

proc ::ebbs::liberty::text {result {header ""}} {
    variable templates {}
    require $result {library cells} "result"
    allow $result {library cells} "result"
    set library [dict get $result library]
    require $library {name process voltage temperature} "library"
    allow $library {name process voltage temperature} "library"
    set name [dict get $library name]
    set voltage [number [dict get $library voltage] "library voltage"]
    set temperature [number [dict get $library temperature] "library temperature"]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "library: name '$name' is not a Liberty identifier"
    }
    if {![llength [dict get $result cells]]} {
        error "result: no cells"
    }

    set body {}
    foreach {cell spec} [dict get $result cells] {
        lappend body {*}[cell_lines $cell $spec]
    }

    set lines {}
    if {$header ne ""} {
        lappend lines "/* $header */"
    }
    lappend lines "library ($name) \{"
    lappend lines "  comment : \"Process corner [dict get $library process]\";"
    lappend lines {  delay_model : table_lookup;}
    lappend lines {  time_unit : "1ns";}
    lappend lines {  voltage_unit : "1V";}
    lappend lines {  current_unit : "1uA";}
    lappend lines {  leakage_power_unit : "1nW";}
    lappend lines {  pulling_resistance_unit : "1kohm";}
    lappend lines {  capacitive_load_unit (1, pf);}
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;"
    }
    foreach edge {rise fall} {
        lappend lines "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines {  slew_derate_from_library : 1;}
    lappend lines {  nom_process : 1;}
    lappend lines "  nom_voltage : $voltage;"
    lappend lines "  nom_temperature : $temperature;"
    lappend lines "  voltage_map (VDD, $voltage);"
    lappend lines {  voltage_map (VSS, 0);}
    lappend lines "  operating_conditions ($name) \{"
    lappend lines {    process : 1;}
    lappend lines "    voltage : $voltage;"
    lappend lines "    temperature : $temperature;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $name;"

    foreach template [lsort -dictionary [dict keys $templates]] {
        lassign [dict get $templates $template] group variables index1 index2
        lappend lines "  $group ($template) \{"
        set k 0
        foreach variable $variables {
            incr k
            lappend lines "    variable_$k : $variable;"
        }
        lappend lines "    index_1 (\"[join $index1 {, }]\");"
        if {[llength $variables] == 2} {
            lappend lines "    index_2 (\"[join $index2 {, }]\");"
        }
        lappend lines "  \}"
    }
    lappend lines {*}$body "\}"
    return [join $lines \n]\n
}

proc ::ebbs::liberty::write {result file header} {
    set text [text $result $header]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

proc ::ebbs::liberty::cell_lines {cell spec} {
    set where "cell $cell"
    require $spec {area footprint kind} $where
    set kind [dict get $spec kind]
    set lines [list "  cell ($cell) \{"]
    lappend lines "    area : [number [dict get $spec area] "$where area"];"
    lappend lines "    cell_footprint : \"[dict get $spec footprint]\";"

    switch -- $kind {
        tap {
            allow $spec {area footprint kind pins ff leakage cell_leakage timing constraints power} $where
            foreach key {pins ff leakage timing constraints power} {
                if {[dict exists $spec $key] && [llength [dict get $spec $key]]} {
                    error "$where: a tap cell has no $key"
                }
            }
            lappend lines {    dont_touch : true;} {    dont_use : true;}
            lappend lines {    cell_leakage_power : 0;}
            lappend lines {*}[pg_pins]
        }
        logic {
            set keys {area footprint kind pins ff leakage cell_leakage timing constraints power}
            require $spec $keys $where
            allow $spec $keys $where
            lappend lines "    cell_leakage_power : [number [dict get $spec cell_leakage] "$where cell_leakage"];"
            lappend lines {*}[pg_pins]
            foreach entry [dict get $spec leakage] {
                require $entry {when value} "$where leakage"
                allow $entry {when value} "$where leakage"
                lappend lines "    leakage_power () \{"
                set when [expression [dict get $entry when] [dict keys [dict get $spec pins]] "$where leakage"]
                lappend lines "      when : \"$when\";"
                lappend lines "      value : [number [dict get $entry value] "$where leakage $when"];"
                lappend lines "    \}"
            }
            lappend lines {*}[ff_lines [dict get $spec ff] [dict keys [dict get $spec pins]] $where]
            lappend lines {*}[pin_lines $spec $where]
        }
        default {
            error "$where: unknown kind '$kind'"
        }
    }
    lappend lines "  \}"
    return $lines
}

proc ::ebbs::liberty::pg_pins {} {
    set lines {}
    foreach {pin type} {VDD primary_power VSS primary_ground} {
        lappend lines "    pg_pin ($pin) \{" "      voltage_name : $pin;" "      pg_type : $type;" "    \}"
    }
    return $lines
}

# A Boolean expression of PINS and the ff states, in the syntax we write:
# names, !, &, | and parentheses
proc ::ebbs::liberty::expression {text pins where} {
    if {![regexp {^[A-Za-z0-9_!&|() ]+$} $text]} {
        error "$where: '$text' is not an expression of pins"
    }
    set depth 0
    foreach char [split $text ""] {
        if {$char eq "("} {
            incr depth
        } elseif {$char eq ")" && [incr depth -1] < 0} {
            break
        }
    }
    if {$depth != 0} {
        error "$where: '$text' has unbalanced parentheses"
    }
    set operand 0
    foreach token [regexp -all -inline {[A-Za-z0-9_]+|[!&|()]} $text] {
        if {[regexp {^[A-Za-z0-9_]+$} $token]} {
            if {$operand} {
                error "$where: '$text' has two names in a row"
            }
            if {$token ni $pins && $token ni {IQ IQN}} {
                error "$where: '$text' names $token, which is not a pin"
            }
            set operand 1
        } elseif {$token in {& |}} {
            if {!$operand} {
                error "$where: '$text' has an operator without its left operand"
            }
            set operand 0
        } elseif {$token eq ")"} {
            if {!$operand} {
                error "$where: '$text' closes a parenthesis after an operator"
            }
        } elseif {$operand} {
            error "$where: '$text' has an operand where an operator belongs"
        }
    }
    if {!$operand} {
        error "$where: '$text' ends without an operand"
    }
    return $text
}

proc ::ebbs::liberty::ff_lines {spec pins where} {
    if {![llength $spec]} {
        return {}
    }
    set order {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2}
    require $spec {clocked_on next_state} "$where ff"
    allow $spec $order "$where ff"
    foreach key {clocked_on next_state clear preset} {
        if {[dict exists $spec $key]} {
            expression [dict get $spec $key] $pins "$where ff $key"
        }
    }
    set lines [list "    ff (IQ,IQN) \{"]
    foreach key $order {
        if {[dict exists $spec $key]} {
            set value [dict get $spec $key]
            if {$key in {clear_preset_var1 clear_preset_var2}} {
                lappend lines "      $key : $value;"
            } else {
                lappend lines "      $key : \"$value\";"
            }
        }
    }
    lappend lines "    \}"
    return $lines
}

# Signal pins with their timing, constraint and power groups
proc ::ebbs::liberty::pin_lines {spec where} {
    variable arc_types
    variable constraint_types
    variable senses
    set pins [dict get $spec pins]
    if {![llength $pins]} {
        error "$where: a logic cell needs signal pins"
    }

    # Sort the groups by the pin that carries them
    set groups {}
    foreach arc [dict get $spec timing] {
        require $arc {pin related type sense slews loads} "$where timing"
        set at "$where pin [dict get $arc pin] timing [dict get $arc related] [dict get $arc type]"
        allow $arc {pin related type sense slews loads cell_rise rise_transition cell_fall fall_transition} $at
        if {[dict get $arc type] ni $arc_types} {
            error "$at: unknown timing type"
        }
        if {[dict get $arc sense] ni $senses} {
            error "$at: unknown sense '[dict get $arc sense]'"
        }
        dict lappend groups [dict get $arc pin] [list arc $arc $at]
    }
    foreach check [dict get $spec constraints] {
        require $check {pin related type} "$where constraint"
        set at "$where pin [dict get $check pin] [dict get $check type] [dict get $check related]"
        if {[dict get $check type] eq "min_pulse_width"} {
            require $check {slews} $at
            allow $check {pin related type slews rise fall} $at
        } elseif {[dict get $check type] in $constraint_types} {
            require $check {constrained related_slews} $at
            allow $check {pin related type constrained related_slews rise fall} $at
        } else {
            error "$at: unknown constraint type"
        }
        dict lappend groups [dict get $check pin] [list constraint $check $at]
    }
    foreach power [dict get $spec power] {
        require $power {pin slews} "$where power"
        set at "$where pin [dict get $power pin] internal_power"
        if {[dict exists $power when]} {
            expression [dict get $power when] [dict keys $pins] $at
        }
        dict lappend groups [dict get $power pin] [list power $power $at]
    }
    dict for {pin entries} $groups {
        if {![dict exists $pins $pin]} {
            error "$where: timing or power for unknown pin $pin"
        }
    }

    set lines {}
    dict for {pin p} $pins {
        set at "$where pin $pin"
        require $p direction $at
        set direction [dict get $p direction]
        lappend lines "    pin ($pin) \{" "      direction : $direction;"
        switch -- $direction {
            input {
                require $p {capacitance rise_capacitance fall_capacitance} $at
                allow $p {direction capacitance rise_capacitance fall_capacitance clock max_transition} $at
                if {[dict exists $p clock] && [dict get $p clock]} {
                    lappend lines {      clock : true;}
                }
                lappend lines {      related_power_pin : VDD;} {      related_ground_pin : VSS;}
                foreach key {capacitance rise_capacitance fall_capacitance max_transition} {
                    if {[dict exists $p $key]} {
                        lappend lines "      $key : [number [dict get $p $key] "$at $key"];"
                    }
                }
            }
            output {
                require $p {function max_capacitance} $at
                allow $p {direction function max_capacitance} $at
                lappend lines "      function : \"[dict get $p function]\";"
                lappend lines {      related_power_pin : VDD;} {      related_ground_pin : VSS;}
                lappend lines "      max_capacitance : [number [dict get $p max_capacitance] "$at max_capacitance"];"
            }
            default {
                error "$at: unknown direction '$direction'"
            }
        }
        if {[dict exists $groups $pin]} {
            foreach entry [dict get $groups $pin] {
                lassign $entry what item place
                if {[dict exists $item related] && ![dict exists $pins [dict get $item related]]} {
                    error "$place: unknown related pin [dict get $item related]"
                }
                lappend lines {*}[${what}_lines $item $direction $place]
            }
        }
        lappend lines "    \}"
    }
    return $lines
}

proc ::ebbs::liberty::arc_lines {arc direction where} {
    if {$direction ne "output"} {
        error "$where: timing arcs end on an output pin"
    }
    set lines [list "      timing () \{"]
    lappend lines "        related_pin : \"[dict get $arc related]\";"
    lappend lines "        timing_sense : [dict get $arc sense];"
    lappend lines "        timing_type : [dict get $arc type];"
    set found 0
    foreach group {cell_rise rise_transition cell_fall fall_transition} {
        if {[dict exists $arc $group]} {
            lappend lines {*}[table_lines delay $group [dict get $arc slews] [dict get $arc loads] \
                [dict get $arc $group] $where 8]
            incr found
        }
    }
    if {!$found} {
        error "$where: no delay or transition table"
    }
    lappend lines "      \}"
    return $lines
}

proc ::ebbs::liberty::constraint_lines {check direction where} {
    if {$direction ne "input"} {
        error "$where: constraints belong to an input pin"
    }
    set type [dict get $check type]
    set lines [list "      timing () \{"]
    lappend lines "        related_pin : \"[dict get $check related]\";"
    lappend lines "        timing_type : $type;"
    set found 0
    foreach {key group} {rise rise_constraint fall fall_constraint} {
        if {![dict exists $check $key]} {
            continue
        }
        if {$type eq "min_pulse_width"} {
            lappend lines {*}[table_lines mpw $group [dict get $check slews] {} [dict get $check $key] $where 8]
        } else {
            lappend lines {*}[table_lines constraint $group [dict get $check constrained] \
                [dict get $check related_slews] [dict get $check $key] $where 8]
        }
        incr found
    }
    if {!$found} {
        error "$where: no rise or fall table"
    }
    lappend lines "      \}"
    return $lines
}

# A power entry with one edge only gets zeros of the same shape on the other
proc ::ebbs::liberty::power_lines {power direction where} {
    set lines [list "      internal_power () \{"]
    if {$direction eq "output"} {
        require $power {related loads} $where
        allow $power {pin related when slews loads rise fall} $where
        lappend lines "        related_pin : \"[dict get $power related]\";"
        set kind power
        set loads [dict get $power loads]
    } else {
        allow $power {pin when slews rise fall} $where
        set kind passive
        set loads {}
    }
    if {[dict exists $power when]} {
        lappend lines "        when : \"[dict get $power when]\";"
    }
    if {![dict exists $power rise] && ![dict exists $power fall]} {
        error "$where: no rise or fall table"
    }
    foreach {key other} {rise fall fall rise} {
        if {[dict exists $power $key]} {
            set values [dict get $power $key]
        } elseif {$kind eq "power"} {
            set values [lmap row [dict get $power $other] {lmap value $row {expr 0}}]
        } else {
            set values [lmap value [dict get $power $other] {expr 0}]
        }
        lappend lines {*}[table_lines $kind ${key}_power [dict get $power slews] $loads $values $where 8]
    }
    lappend lines "      \}"
    return $lines
}

# READER
# A group is a dict: type, name (list of its arguments), attributes (a list
# of name-value pairs in file order, a complex attribute's value being the
# list of its arguments) and groups (its child groups in order).

proc ::ebbs::liberty::read {file} {
    return [parse [::ebbs::slurp "liberty" $file] $file]
}

proc ::ebbs::liberty::parse {text {where "liberty"}} {
    variable source $text
    variable place $where
    variable tokens [tokens $text $where]
    variable next 0
    set library [group]
    if {[dict get $library type] ne "library"} {
        fail "top group is '[dict get $library type]', not library"
    }
    if {$next < [llength $tokens]} {
        fail "text after the library group"
    }
    unset source tokens
    return $library
}

# Tokens as {kind text offset}; kinds are word, string and the punctuation itself
proc ::ebbs::liberty::tokens {text where} {
    set tokens {}
    set at 0
    set end [string length $text]
    while {$at < $end} {
        if {[regexp -start $at {\A(?:[ \t\r\n]|\\\n)+} $text match]} {
            incr at [string length $match]
            continue
        }
        if {[string range $text $at $at+1] eq "/*"} {
            set close [string first "*/" $text $at+2]
            if {$close < 0} {
                error "$where line [line $text $at]: comment is not closed"
            }
            set at [expr {$close + 2}]
            continue
        }
        if {[regexp -start $at {\A"([^"\\\n]*)"} $text match inner]} {
            lappend tokens [list string $inner $at]
        } elseif {[regexp -start $at {\A[A-Za-z0-9_.+-]+} $text match]} {
            lappend tokens [list word $match $at]
        } elseif {[regexp -start $at {\A[(){}:;,]} $text match]} {
            lappend tokens [list $match $match $at]
        } else {
            regexp -start $at {\A[^\n]{1,10}} $text snippet
            error "$where line [line $text $at]: unexpected '$snippet'"
        }
        incr at [string length $match]
    }
    return $tokens
}

proc ::ebbs::liberty::line {text offset} {
    return [expr {[regexp -all \n [string range $text 0 $offset-1]] + 1}]
}

proc ::ebbs::liberty::fail {message} {
    variable source
    variable place
    variable tokens
    variable next
    if {$next < [llength $tokens]} {
        set at "line [line $source [lindex $tokens $next 2]]"
    } else {
        set at "end of file"
    }
    error "$place $at: $message"
}

proc ::ebbs::liberty::peek {} {
    variable tokens
    variable next
    return [lindex $tokens $next 0]
}

# Next token, which must be of one of KINDS; returns its text
proc ::ebbs::liberty::take {kinds what} {
    variable tokens
    variable next
    if {$next >= [llength $tokens]} {
        fail "expected $what"
    }
    lassign [lindex $tokens $next] kind text
    if {$kind ni $kinds} {
        fail "expected $what, found '$text'"
    }
    incr next
    return $text
}

proc ::ebbs::liberty::arguments {} {
    take ( "'('"
    set args {}
    if {[peek] eq ")"} {
        take ) "')'"
        return $args
    }
    while 1 {
        lappend args [take {word string} "an argument"]
        if {[take {, )} "',' or ')'"] eq ")"} {
            return $args
        }
    }
}

proc ::ebbs::liberty::group {} {
    set type [take word "a group name"]
    set name [arguments]
    take [list \{] "'\{' after $type"
    return [body $type $name]
}

proc ::ebbs::liberty::body {type name} {
    set attributes {}
    set groups {}
    while {[peek] ne "\}"} {
        set key [take word "an attribute or group name, or '\}' closing $type"]
        switch -- [peek] {
            : {
                take : "':'"
                lappend attributes [list $key [take {word string} "a value for $key"]]
                take \; "';' after $key"
            }
            ( {
                set args [arguments]
                if {[take {; \{} "';' or '\{' after $key (...)"] eq ";"} {
                    lappend attributes [list $key $args]
                } else {
                    lappend groups [body $key $args]
                }
            }
            default {
                take {: (} "':' or '(' after $key"
            }
        }
    }
    take [list \}] "'\}'"
    return [dict create type $type name $name attributes $attributes groups $groups]
}

# LOOK-UPS

# Value of attribute NAME of GROUP; DEFAULT if given and the attribute is absent
proc ::ebbs::liberty::attribute {group name args} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "[dict get $group type] ([join [dict get $group name] ,]): no attribute $name"
}

# Child groups of TYPE, and of name NAME if given
proc ::ebbs::liberty::groups {group type args} {
    set out {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type
                && (![llength $args] || [dict get $child name] eq [lindex $args 0])} {
            lappend out $child
        }
    }
    return $out
}

proc ::ebbs::liberty::one {group type name} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "[dict get $group type] ([join [dict get $group name] ,]): [llength $found] groups $type ($name)"
    }
    return [lindex $found 0]
}

proc ::ebbs::liberty::cells {library} {
    set names {}
    foreach cell [groups $library cell] {
        lappend names [dict get $cell name]
    }
    return $names
}

proc ::ebbs::liberty::cell {library name} {
    return [one $library cell $name]
}

proc ::ebbs::liberty::pin {cell name} {
    return [one $cell pin $name]
}

proc ::ebbs::liberty::pin_names {cell} {
    set names {}
    foreach pin [groups $cell pin] {
        lappend names [dict get $pin name]
    }
    return $names
}

# Timing groups of a pin, filtered by -related PIN and -type TYPE
proc ::ebbs::liberty::timing {pin args} {
    return [filtered $pin timing $args {-related related_pin -type timing_type}]
}

# internal_power groups of a pin, filtered by -related PIN and -when EXPR
# (an empty -when selects the groups without one)
proc ::ebbs::liberty::internal_power {pin args} {
    return [filtered $pin internal_power $args {-related related_pin -when when}]
}

proc ::ebbs::liberty::filtered {pin type options names} {
    set out {}
    foreach option [dict keys $options] {
        if {![dict exists $names $option]} {
            error "$type: unknown option $option"
        }
    }
    foreach group [groups $pin $type] {
        set keep 1
        dict for {option value} $options {
            if {[attribute $group [dict get $names $option] ""] ne $value} {
                set keep 0
            }
        }
        if {$keep} {
            lappend out $group
        }
    }
    return $out
}

# Table TYPE of GROUP (cell_rise, rise_constraint, fall_power ...) as a dict
# of index_1, index_2 (empty for 1-D) and values, a list of rows of numbers
proc ::ebbs::liberty::table {group type} {
    set tables [groups $group $type]
    if {[llength $tables] != 1} {
        error "[dict get $group type]: [llength $tables] tables $type"
    }
    set table [lindex $tables 0]
    set out [dict create index_1 {} index_2 {}]
    foreach key {index_1 index_2} {
        set args [attribute $table $key {}]
        if {[llength $args] > 1} {
            error "$type: $key has [llength $args] strings"
        }
        dict set out $key [numbers [lindex $args 0] "$type $key"]
    }
    set rows {}
    foreach row [attribute $table values] {
        lappend rows [numbers $row "$type values"]
    }
    dict set out values $rows
    return $out
}

proc ::ebbs::liberty::numbers {text where} {
    if {[string trim $text] eq ""} {
        return {}
    }
    set out {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "$where: '$item' is not a number"
        }
        lappend out $item
    }
    return $out
}

# Value of TABLE at X (first index) and Y (second index), linear between the
# index points and beyond them
proc ::ebbs::liberty::lookup {table x {y ""}} {
    set index1 [dict get $table index_1]
    set values [dict get $table values]
    if {![llength [dict get $table index_2]]} {
        return [interpolate $index1 [lindex $values 0] $x]
    }
    set column {}
    foreach row $values {
        lappend column [interpolate [dict get $table index_2] $row $y]
    }
    return [interpolate $index1 $column $x]
}

proc ::ebbs::liberty::interpolate {points values x} {
    set n [llength $points]
    if {$n == 1} {
        return [lindex $values 0]
    }
    set k 0
    while {$k < $n - 2 && $x > [lindex $points $k+1]} {
        incr k
    }
    set x0 [lindex $points $k]
    set x1 [lindex $points $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / double($x1 - $x0)}]
}
