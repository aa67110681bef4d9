source [file join [file dirname [info script]] measure.tcl]

set found [measure::figures [measure::slurp [file join $env(SIGNOFF_DIR) run.log]] {pin_dbm vout_v ref_vout_v}]

set pins [dict get $found pin_dbm]
if {[llength $pins] != 8 || [llength [dict get $found ref_vout_v]] != 8} {
    error "expected 8 levels at the corner and at the reference"
}
foreach error [measure::law_error $pins [dict get $found vout_v] $pins [dict get $found ref_vout_v]] {
    puts [format "error_db = %.3f" $error]
}
