source [file join [file dirname [info script]] measure.tcl]

set log [lindex $argv 0]
set handle [open $log]
set found [measure::figures [read $handle] {pin_dbm vout_v}]
close $handle

puts [format "%8s  %8s" "Pin/dBm" "VOUT/V"]
foreach pin [dict get $found pin_dbm] vout [dict get $found vout_v] {
    puts [format "%8.1f  %8.4f" $pin $vout]
}
