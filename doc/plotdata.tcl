# writes the data behind doc/transfer.png and doc/law_error.png from a sign-off run's law bench
source [file join [file dirname [info script]] .. benches measure.tcl]

set run [lindex $argv 0]
set out [lindex $argv 1]
file mkdir $out

foreach corner {tt slow_cold slow_hot fast_cold} {
    set text ""
    foreach name {run.log post.log} {
        append text [measure::slurp [file join $run law $corner $name]] \n
    }
    set found [measure::figures $text {pin_dbm vout_v error_db}]
    set handle [open [file join $out law_$corner.dat] w]
    foreach pin [dict get $found pin_dbm] vout [dict get $found vout_v] error [dict get $found error_db] {
        puts $handle "$pin $vout $error"
    }
    close $handle
}
