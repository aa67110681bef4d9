# prints the results table of the README from a sign-off run's values.csv
set corners {tt slow_cold slow_hot fast_cold}

source [file join [file dirname [info script]] measure.tcl]

# limits and units of every row, from the configuration and the locked file it includes
set limits [dict create]
foreach file {signoff/moult.limits.toml signoff/moult.toml} {
    set blocks [split [string map [list {[[spec]]} \x01] [measure::slurp $file]] \x01]
    foreach body [lrange $blocks 1 end] {
        regexp {^[^\[]*} $body body
        regexp {name = "([^"]+)"} $body -> name
        set bound {}
        if {[regexp {\nmin = (\S+)} $body -> low]} {
            lappend bound ">= $low"
        }
        if {[regexp {\nmax = (\S+)} $body -> high]} {
            lappend bound "<= $high"
        }
        set unit ""
        regexp {unit = "([^"]*)"} $body -> unit
        set note [expr {[regexp {stretch = true} $body] ? " (stretch)" : ""}]
        dict set limits $name [list [join $bound ", "] $unit $note]
    }
}

set values [dict create]
set order {}
foreach line [lrange [split [string trim [measure::slurp [lindex $argv 0]]] \n] 1 end] {
    lassign [split $line ,] row where value
    if {$value eq ""} {
        continue
    }
    set corner [lindex [split $where " "] 0]
    if {[string match "*sample*" $where]} {
        set corner tt
    }
    if {$row ni $order} {
        lappend order $row
    }
    dict lappend values $row,$corner $value
}

puts "| Row | Limit | Unit | [join $corners { | }] |"
puts "|---|---|---|[string repeat ---| [llength $corners]]"
foreach row $order {
    lassign [dict get $limits $row] bound unit note
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $row,$corner]} {
            lappend cells ""
            continue
        }
        set list [lsort -real [dict get $values $row,$corner]]
        set low [format %.4g [lindex $list 0]]
        set high [format %.4g [lindex $list end]]
        lappend cells [expr {$low == $high ? $low : "$low to $high"}]
    }
    puts "| $row$note | $bound | $unit | [join $cells { | }] |"
}
