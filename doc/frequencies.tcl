# slope and intercept of the transfer sweeps that `make frequencies` runs at several input frequencies
source [file join [file dirname [info script]] .. benches measure.tcl]

if {[llength $argv] != 1} {
    error "usage: tclsh doc/frequencies.tcl SPEC_FOLDER"
}
set spec [lindex $argv 0]
if {![file isdirectory [file join $spec law]]} {
    error "no law runs in $spec"
}

proc hertz {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m)?$} $word -> number suffix]} {
        error "not a frequency: $word"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scale [string tolower $suffix]]}
}

# the last .param frf of a run wins, and signoff appends the one of --at after the deck's default
set rows {}
foreach folder [glob -nocomplain -type d [file join $spec law *]] {
    set frequency ""
    foreach line [split [measure::slurp [file join $folder run.sp]] \n] {
        if {[regexp -nocase {^\.param\s+frf\s*=\s*(\S+)} $line -> word]} {
            set frequency [hertz $word]
        }
    }
    if {$frequency eq ""} {
        error "$folder/run.sp sets no frf"
    }
    set found [measure::figures [measure::slurp [file join $folder run.log]] {pin_dbm vout_v}]
    set pins [dict get $found pin_dbm]
    set outs [dict get $found vout_v]
    if {[llength $pins] != 8 || [llength $outs] != 8} {
        error "$folder/run.log: expected 8 levels"
    }
    lassign [measure::fit $pins $outs] slope offset
    lappend rows [list $frequency [expr {1000 * $slope}] [expr {-$offset / $slope}] [file tail $folder]]
}
if {[llength $rows] == 0} {
    error "no law runs in $spec"
}

puts [format "%-10s %-14s %-15s %s" "f (GHz)" "slope (mV/dB)" "intercept (dBm)" run]
foreach row [lsort -real -index 0 $rows] {
    lassign $row frequency slope intercept folder
    puts [format "%-10.3g %-14.2f %-15.1f %s" [expr {$frequency / 1e9}] $slope $intercept $folder]
}
