# prints the results tables of the README from a sign-off run's values.csv and, for the rows on the
# extracted core, the same rows from a run on the schematic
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
        set about ""
        regexp {about = "([^"]*)"} $body -> about
        dict set limits $name [list [join $bound ", "] $unit $note $about]
    }
}

# values of a run by row and corner, and the rows in the order met
proc read_values {path} {
    set values [dict create]
    set order {}
    foreach line [lrange [split [string trim [measure::slurp $path]] \n] 1 end] {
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
    return [list $values $order]
}

proc cell {values row corner} {
    if {![dict exists $values $row,$corner]} {
        return ""
    }
    set list [lsort -real [dict get $values $row,$corner]]
    set low [format %.4g [lindex $list 0]]
    set high [format %.4g [lindex $list end]]
    expr {$low == $high ? $low : "$low to $high"}
}

lassign [read_values [lindex $argv 0]] values order

puts "| Row | Limit | Unit | [join $corners { | }] |"
puts "|---|---|---|[string repeat ---| [llength $corners]]"
foreach row $order {
    lassign [dict get $limits $row] bound unit note about
    set cells {}
    foreach corner $corners {
        lappend cells [cell $values $row $corner]
    }
    puts "| $row$note | $bound | $unit | [join $cells { | }] |"
}

# rows on the extracted core, against the same rows on the schematic
if {[llength $argv] < 2} {
    exit
}
lassign [read_values [lindex $argv 1]] schematic
puts ""
puts "| Row | Netlist | [join $corners { | }] |"
puts "|---|---|[string repeat ---| [llength $corners]]"
foreach row $order {
    if {![dict exists $limits $row] || ![string match "*(extracted)*" [lindex [dict get $limits $row] 3]]} {
        continue
    }
    foreach {name run} [list schematic $schematic extracted $values] {
        set cells {}
        foreach corner $corners {
            lappend cells [cell $run $row $corner]
        }
        puts "| $row | $name | [join $cells { | }] |"
    }
}
