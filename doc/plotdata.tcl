# writes the data behind the committed plots from a sign-off run's law, step, ripple and s11 benches
source [file join [file dirname [info script]] .. benches measure.tcl]

if {[llength $argv] != 2} {
    error "usage: tclsh doc/plotdata.tcl SPEC_FOLDER OUTPUT_FOLDER"
}
lassign $argv run out
if {![file isdirectory $run]} {
    error "no sign-off run in $run"
}
set corners {tt slow_cold slow_hot fast_cold}
file mkdir $out

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# law
foreach corner $corners {
    set text ""
    foreach name {run.log post.log} {
        append text [measure::slurp [file join $run law $corner $name]] \n
    }
    set found [measure::figures $text {pin_dbm vout_v error_db}]
    set rows {}
    foreach pin [dict get $found pin_dbm] vout [dict get $found vout_v] error [dict get $found error_db] {
        lappend rows [list $pin $vout $error]
    }
    write_rows [file join $out law_$corner.dat] $rows
}

# step response, the rise and then the fall as two blocks, in ns from each input edge
foreach corner $corners {
    set path [file join $run step $corner step.dat]
    lassign [measure::waveform [measure::slurp $path]] times vout pin
    set edges [measure::edges $times $pin]
    if {[llength $edges] != 2} {
        error "$path: expected a rise and a fall of the input, found [llength $edges] level changes"
    }
    set rows {}
    foreach edge $edges {
        foreach t $times v $vout {
            set ns [expr {($t - $edge) * 1e9}]
            if {$ns >= -2 && $ns <= 20} {
                lappend rows [list [format %.3f $ns] $v]
            }
        }
        lappend rows {} {}
    }
    write_rows [file join $out step_$corner.dat] [lrange $rows 0 end-2]
}

# ripple at each level
foreach corner $corners {
    set path [file join $run ripple $corner run.log]
    set found [measure::figures [measure::slurp $path] {pin_dbm vpp_mv}]
    if {[llength [dict get $found pin_dbm]] != [llength [dict get $found vpp_mv]]} {
        error "$path: levels and ripple figures differ in number"
    }
    set rows {}
    foreach pin [dict get $found pin_dbm] vpp [dict get $found vpp_mv] {
        lappend rows [list $pin $vpp]
    }
    write_rows [file join $out ripple_$corner.dat] $rows
}

# s11 against frequency, in GHz
foreach corner $corners {
    set path [file join $run s11 $corner s11.dat]
    lassign [measure::waveform [measure::slurp $path]] hertz s11
    set rows {}
    foreach f $hertz db $s11 {
        lappend rows [list [format %.4g [expr {$f / 1e9}]] $db]
    }
    write_rows [file join $out s11_$corner.dat] $rows
}
