source [file join [file dirname [info script]] measure.tcl]

set found [measure::figures [measure::slurp [file join $env(SIGNOFF_DIR) run.log]] {pin_dbm vout_v}]

set pins [dict get $found pin_dbm]
set outs [dict get $found vout_v]
if {[llength $pins] != 8 || [llength $outs] != 8} {
    error "expected 8 levels"
}
lassign [measure::fit $pins $outs] slope
puts [format "mv_per_db = %.3f" [expr {1000 * $slope}]]
foreach step [measure::steps $outs] {
    puts [format "step_mv = %.2f" [expr {1000 * $step}]]
}
