source [file join [file dirname [info script]] measure.tcl]

set found [measure::figures [measure::slurp [lindex $argv 0]] {pin_dbm vout_v}]

puts [format "%8s  %8s" "Pin/dBm" "VOUT/V"]
foreach pin [dict get $found pin_dbm] vout [dict get $found vout_v] {
    puts [format "%8.1f  %8.4f" $pin $vout]
}
