source [file join [file dirname [info script]] measure.tcl]

set period [expr {1 / 1.95e9}]
set delay 10e-9
set tail 5e-9
set slope_mv_per_db 20.0

lassign [measure::waveform [measure::slurp [file join $env(SIGNOFF_DIR) step.txt]]] times vout pin
set edges [measure::edges $times $pin]
if {[llength $edges] != 2} {
    error "expected a rise and a fall of the input, found [llength $edges] level changes"
}

# each level runs from its edge to the next edge or the end of the run
foreach start $edges end [list [lindex $edges 1] [lindex $times end]] {
    set settled [measure::mean $times $vout [expr {$end - $tail}] $end]
    set deviation [measure::deviation $times $vout $period [expr {$start + $delay}] $end $settled]
    puts [format "settle_db = %.3f" [expr {1000 * $deviation / $slope_mv_per_db}]]
}
