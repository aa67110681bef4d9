namespace eval measure {}

proc measure::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc measure::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# name = number lines of an ngspice log, as {name {v1 v2 ...}}; the optional names may be absent
proc measure::figures {text names {optional {}}} {
    set found [dict create]
    foreach name [concat $names $optional] {
        dict set found $name {}
    }
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names && $name ni $optional} {
            continue
        }
        if {![number $value]} {
            error "figure $name is not a number: $value"
        }
        dict lappend found $name $value
    }
    foreach name $names {
        if {[llength [dict get $found $name]] == 0} {
            error "figure $name is missing"
        }
    }
    return $found
}

# least-squares line y = a + b x, as {b a}
proc measure::fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs two or more points in matching lists ($n x, [llength $ys] y)"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} {
        error "a line needs two distinct x values"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $den}]
    set a [expr {($sy - $b * $sx) / $n}]
    return [list $b $a]
}

# distance of each output from the line fitted to the reference sweep, in output units
proc measure::offsets {pins outs ref_pins ref_outs} {
    if {[llength $pins] != [llength $outs]} {
        error "levels and outputs differ in number"
    }
    lassign [fit $ref_pins $ref_outs] slope intercept
    if {$slope <= 0} {
        error "the reference sweep does not rise (slope $slope)"
    }
    set result {}
    foreach p $pins v $outs {
        lappend result [expr {$v - ($intercept + $slope * $p)}]
    }
    return $result
}

# error in dB of each output against the line fitted to the reference sweep
proc measure::law_error {pins outs ref_pins ref_outs} {
    set slope [lindex [fit $ref_pins $ref_outs] 0]
    set errors {}
    foreach offset [offsets $pins $outs $ref_pins $ref_outs] {
        lappend errors [expr {$offset / $slope}]
    }
    return $errors
}

proc measure::mean_of {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# change of a coefficient that adds k (T - T0) to the output and makes the errors at two temperatures equal
proc measure::coefficient_change {cold_temp cold_error hot_temp hot_error} {
    if {$hot_temp <= $cold_temp} {
        error "the hot temperature $hot_temp is not above the cold one $cold_temp"
    }
    expr {($cold_error - $hot_error) / double($hot_temp - $cold_temp)}
}

# rise between neighbouring levels
proc measure::steps {outs} {
    if {[llength $outs] < 2} {
        error "steps need two or more levels"
    }
    set result {}
    foreach v [lrange $outs 0 end-1] w [lrange $outs 1 end] {
        lappend result [expr {$w - $v}]
    }
    return $result
}

# change between the two halves of each level's window, from the lists of their means
proc measure::settling {early late} {
    if {[llength $early] != [llength $late]} {
        error "[llength $early] first halves and [llength $late] second halves"
    }
    lmap a $early b $late {expr {abs($b - $a)}}
}

# largest value and its index
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set best 0
    set i 0
    foreach value $values {
        if {![number $value]} {
            error "not a number: $value"
        }
        if {$value > [lindex $values $best]} {
            set best $i
        }
        incr i
    }
    return [list [lindex $values $best] $best]
}

# subcircuit definitions of a netlist, as {name {ports lines}}
proc measure::subcircuits {text} {
    set text [regsub -all {\n\s*\+} $text " "]
    set result [dict create]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set result $name [list $ports {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne ""} {
                    lassign [dict get $result $name] ports lines
                    lappend lines $words
                    dict set result $name [list $ports $lines]
                }
            }
        }
    }
    return $result
}

# collector and emitter node of every npn13G2 below an instance, as {path c e}
proc measure::npn_pairs {text top_instance top_cell top_nodes} {
    set cells [subcircuits $text]
    set pairs {}
    npn_walk $cells $top_instance [string tolower $top_cell] [string tolower $top_nodes] pairs
    return $pairs
}

proc measure::npn_walk {cells path cell nodes pairs_name} {
    upvar 1 $pairs_name pairs
    if {![dict exists $cells $cell]} {
        error "subcircuit $cell is not in the netlist"
    }
    lassign [dict get $cells $cell] ports lines
    if {[llength $ports] != [llength $nodes]} {
        error "$path: $cell has [llength $ports] ports, [llength $nodes] given"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach words $lines {
        set instance [lindex $words 0]
        if {[string index $instance 0] ne "x"} {
            continue
        }
        set args {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend args $word
        }
        set model [lindex $args end]
        set local {}
        foreach node [lrange $args 0 end-1] {
            if {[dict exists $map $node]} {
                lappend local [dict get $map $node]
            } elseif {$node in {0 gnd}} {
                lappend local 0
            } else {
                lappend local $path.$node
            }
        }
        if {$model in {npn13g2 npn13g2l npn13g2v}} {
            lappend pairs [list $path.$instance [lindex $local 0] [lindex $local 2]]
        } elseif {[dict exists $cells $model]} {
            npn_walk $cells $path.$instance $model $local pairs
        } elseif {$model ni {rsil rppd rhigh cap_cmim cparasitic isolbox sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} {
            error "subcircuit $model is not in the netlist"
        }
    }
}

# nodes of one instance line in a netlist
proc measure::instance_nodes {text name} {
    set text [regsub -all {\n\s*\+} [string tolower $text] " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq [string tolower $name]} {
            return [lrange $words 1 end-1]
        }
    }
    error "instance $name is not in the netlist"
}

# columns of a wrdata file, as {times values1 values2 ...}; every vector comes with its own copy of the scale
proc measure::waveform {text} {
    set width 0
    set rows 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$width == 0} {
            set width [llength $words]
            if {$width % 2} {
                error "a waveform row holds time and value pairs, not $width values"
            }
            for {set i 0} {$i < $width} {incr i} {
                set column($i) {}
            }
        } elseif {[llength $words] != $width} {
            error "waveform row [expr {$rows + 1}] has [llength $words] values, not $width"
        }
        set i 0
        foreach word $words {
            if {![number $word]} {
                error "not a number in waveform row [expr {$rows + 1}]: $word"
            }
            lappend column($i) $word
            incr i
        }
        incr rows
    }
    if {$rows < 2} {
        error "a waveform needs two or more rows"
    }
    set result [list $column(0)]
    for {set i 1} {$i < $width} {incr i 2} {
        lappend result $column($i)
    }
    return $result
}

# sample spacing of a uniform time grid
proc measure::spacing {times} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    if {$step <= 0} {
        error "the time grid does not rise"
    }
    foreach t [lrange $times 0 end-1] u [lrange $times 1 end] {
        if {abs($u - $t - $step) > 0.01 * $step} {
            error "the time grid is not uniform near $t"
        }
    }
    return $step
}

# mean of the samples from t1 to t2
proc measure::mean {times values t1 t2} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in number"
    }
    set picked {}
    foreach t $times v $values {
        if {$t >= $t1 && $t <= $t2} {
            lappend picked $v
        }
    }
    if {[llength $picked] == 0} {
        error "no samples from $t1 to $t2"
    }
    mean_of $picked
}

# times where a stimulus crosses halfway between its lowest and highest level
proc measure::edges {times levels} {
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$high <= $low} {
        error "the stimulus never changes level"
    }
    set middle [expr {($low + $high) / 2.0}]
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $levels 0]
    foreach t [lrange $times 1 end] v [lrange $levels 1 end] {
        if {($v0 - $middle) * ($v - $middle) < 0 || ($v == $middle && $v0 != $middle)} {
            lappend result [expr {$t0 + ($middle - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

# largest distance from a settled value of the mean over one period, for every period that lies from t1 to t2
proc measure::deviation {times values period t1 t2 settled} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in number"
    }
    set step [spacing $times]
    set count [expr {round($period / $step)}]
    if {$count < 1} {
        error "the period is shorter than the sample spacing"
    }
    set first -1
    set last -1
    set i 0
    foreach t $times {
        if {$t >= $t1 && $first < 0} {
            set first $i
        }
        if {$t <= $t2} {
            set last $i
        }
        incr i
    }
    if {$first < 0 || $last - $first + 1 < $count} {
        error "no whole period from $t1 to $t2"
    }
    set sum 0.0
    for {set i $first} {$i < $first + $count} {incr i} {
        set sum [expr {$sum + [lindex $values $i]}]
    }
    set worst [expr {abs($sum / $count - $settled)}]
    for {set i [expr {$first + $count}]} {$i <= $last} {incr i} {
        set sum [expr {$sum + [lindex $values $i] - [lindex $values [expr {$i - $count}]]}]
        set worst [expr {max($worst, abs($sum / $count - $settled))}]
    }
    return $worst
}
