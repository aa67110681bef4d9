# prints the results tables of the README from a sign-off run's values.csv and, beside it, the rows on the
# extracted core from a run on the schematic, or every row from a run at mid-scale codes (--untrimmed);
# doc/characteristics.tcl sources it for its readers
source [file join [file dirname [info script]] measure.tcl]

namespace eval results {
    variable corners {tt slow_cold slow_hot fast_cold}
    variable configurations {signoff/moult.limits.toml signoff/moult.toml}
}

# a TOML value as Tcl: a string, a list of strings or numbers, or the word as written
proc results::toml_value {text} {
    set text [string trim $text]
    if {[string index $text 0] ne "\""} {
        regsub {\s+#.*$} $text "" text
    }
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set result {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend result [toml_value $item]
            }
        }
        return $result
    }
    return $text
}

# every [[spec]] row of the configuration and the locked file that it includes, in file order,
# as {name {key value ...}} with min, max, unit, stretch, about, figure and corners always present
proc results::rows {{files ""}} {
    variable configurations
    if {$files eq ""} {
        set files $configurations
    }
    set rows [dict create]
    foreach file $files {
        set row ""
        foreach line [concat [split [measure::slurp $file] \n] {[end]}] {
            if {[regexp {^\s*\[} $line]} {
                if {$row ne ""} {
                    if {![dict exists $row name]} {
                        error "$file: a \[\[spec\]\] row without a name"
                    }
                    dict set rows [dict get $row name] $row
                }
                set row [expr {[string trim $line] eq {[[spec]]} ? {min "" max "" unit "" stretch false about "" figure "" corners {}} : ""}]
                continue
            }
            if {$row ne "" && [regexp {^\s*(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set row $key [toml_value $value]
            }
        }
    }
    return $rows
}

# limits as the README writes them
proc results::bound {row} {
    set bound {}
    if {[dict get $row min] ne ""} {
        lappend bound ">= [dict get $row min]"
    }
    if {[dict get $row max] ne ""} {
        lappend bound "<= [dict get $row max]"
    }
    join $bound ", "
}

# the lines of a values.csv as {row where value unit}; a line that does not parse is an error
proc results::records {path} {
    set lines [split [string trim [measure::slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path: not a values.csv (first line: [lindex $lines 0])"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != 5} {
            error "$path:$number: expected 5 fields: $line"
        }
        lassign $fields row where value unit
        if {$row eq "" || $where eq ""} {
            error "$path:$number: no row or place: $line"
        }
        if {$value eq ""} {
            continue
        }
        if {![measure::number $value]} {
            error "$path:$number: not a number: $line"
        }
        lappend records [list $row $where $value $unit]
    }
    return $records
}

# values of a run by row and corner, and the rows in the order met
proc results::read_values {path} {
    set values [dict create]
    set order {}
    foreach record [records $path] {
        lassign $record row where value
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

proc results::cell {values row corner} {
    if {![dict exists $values $row,$corner]} {
        return ""
    }
    set list [lsort -real [dict get $values $row,$corner]]
    set low [format %.4g [lindex $list 0]]
    set high [format %.4g [lindex $list end]]
    expr {$low == $high ? $low : "$low to $high"}
}

proc results::print {argv} {
    variable corners
    set limits [rows]
    lassign [read_values [lindex $argv 0]] values order

    puts "| Row | Limit | Unit | [join $corners { | }] |"
    puts "|---|---|---|[string repeat ---| [llength $corners]]"
    foreach row $order {
        if {![dict exists $limits $row]} {
            error "row $row of [lindex $argv 0] is not in the configuration"
        }
        set spec [dict get $limits $row]
        set note [expr {[dict get $spec stretch] eq "true" ? " (stretch)" : ""}]
        set cells {}
        foreach corner $corners {
            lappend cells [cell $values $row $corner]
        }
        puts "| $row$note | [bound $spec] | [dict get $spec unit] | [join $cells { | }] |"
    }

    # a second run beside the first: the rows on the extracted core against the schematic, or every row that
    # both runs hold against a run at mid-scale codes
    if {[llength $argv] < 2} {
        return
    }
    set mode schematic
    set other [lindex $argv 1]
    if {[lindex $argv 1] eq "--untrimmed"} {
        set mode untrimmed
        set other [lindex $argv 2]
    }
    lassign [read_values $other] second
    set names [expr {$mode eq "schematic" ? {schematic extracted} : {mid-scale trimmed}}]
    puts ""
    puts "| Row | [expr {$mode eq "schematic" ? "Netlist" : "Codes"}] | [join $corners { | }] |"
    puts "|---|---|[string repeat ---| [llength $corners]]"
    foreach row $order {
        if {$mode eq "schematic" && ![string match "*(extracted)*" [dict get $limits $row about]]} {
            continue
        }
        if {$mode eq "untrimmed" && [lsearch -glob [dict keys $second] $row,*] < 0} {
            continue
        }
        foreach name $names run [list $second $values] {
            set cells {}
            foreach corner $corners {
                lappend cells [cell $run $row $corner]
            }
            puts "| $row | $name | [join $cells { | }] |"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    results::print $argv
}
