source [file join [file dirname [info script]] measure.tcl]

set found [measure::figures [measure::slurp [file join $env(SIGNOFF_DIR) run.log]] \
    {temp_c vdd_v pin_dbm vout_v early_v late_v} {ref_temp_c ref_vdd_v ref_vout_v ref_early_v ref_late_v}]

proc only {found name} {
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        error "expected one $name, found [llength $values]"
    }
    return [lindex $values 0]
}

proc levels {found names} {
    foreach name $names {
        if {[llength [dict get $found $name]] != 8} {
            error "expected 8 levels of $name, found [llength [dict get $found $name]]"
        }
    }
}

# the corner sweep is its own reference at 27 C and 3.3 V, and a separate reference sweep must have run there
set pins [dict get $found pin_dbm]
levels $found {pin_dbm vout_v early_v late_v}
set outs [dict get $found vout_v]
if {[llength [dict get $found ref_vout_v]] == 0} {
    set temp [only $found temp_c]
    set supply [only $found vdd_v]
    set ref_outs $outs
    set settling [list [dict get $found early_v] [dict get $found late_v]]
} else {
    levels $found {ref_vout_v ref_early_v ref_late_v}
    set temp [only $found ref_temp_c]
    set supply [only $found ref_vdd_v]
    set ref_outs [dict get $found ref_vout_v]
    set settling [list [dict get $found early_v] [dict get $found late_v] \
        [dict get $found ref_early_v] [dict get $found ref_late_v]]
}
if {abs($temp - 27) > 0.01 || abs($supply - 3.3) > 0.001} {
    error "the reference sweep ran at $temp C and $supply V, not at 27 C and 3.3 V"
}

foreach error [measure::law_error $pins $outs $pins $ref_outs] {
    puts [format "error_db = %.3f" $error]
}
lassign [measure::fit $pins $outs] slope
puts [format "mv_per_db = %.3f" [expr {1000 * $slope}]]
foreach step [measure::steps $outs] {
    puts [format "step_mv = %.2f" [expr {1000 * $step}]]
}

# change between the halves of each level's window, every sweep
foreach {early late} $settling {
    foreach change [measure::settling $early $late] {
        puts [format "settle_mv = %.3f" [expr {1000 * $change}]]
    }
}
