source [file join [file dirname [info script]] measure.tcl]

set found [measure::figures [measure::slurp [file join $env(SIGNOFF_DIR) run.log]] \
    {temp_c intercept_v pin_dbm vout_v early_v late_v}]
set temps [dict get $found temp_c]
set intercepts [dict get $found intercept_v]
set pins [dict get $found pin_dbm]
set outs [dict get $found vout_v]
set runs [llength $temps]
set levels [expr {[llength $pins] / max($runs, 1)}]
set early [dict get $found early_v]
set late [dict get $found late_v]
if {$runs != 3 || [llength $intercepts] != 3 || $levels < 2 || [llength $pins] != $runs * $levels || [llength $outs] != [llength $pins]
        || [llength $early] != [llength $pins] || [llength $late] != [llength $pins]} {
    error "expected three runs of two or more levels, found $runs temperatures, [llength $intercepts] intercepts, [llength $pins] levels and [llength $outs] outputs"
}

# split into runs at 27 C, the cold end and the hot end
set levels_dbm [lrange $pins 0 [expr {$levels - 1}]]
set order [lsort -real -indices $temps]
foreach end {cold reference hot} run $order {
    set first [expr {$run * $levels}]
    set last [expr {$first + $levels - 1}]
    if {[lrange $pins $first $last] ne $levels_dbm} {
        error "the run at [lindex $temps $run] C does not sweep the same levels"
    }
    set temp($end) [lindex $temps $run]
    set intercept($end) [lindex $intercepts $run]
    set sweep($end) [lrange $outs $first $last]
}
if {abs($temp(reference) - 27) > 0.01 || $temp(cold) >= $temp(reference) || $temp(hot) <= $temp(reference)} {
    error "expected runs below, at and above 27 C, found $temps"
}

# mean error of each end against the 27 C line
set slope_mv_per_db [expr {1000 * [lindex [measure::fit $levels_dbm $sweep(reference)] 0]}]
foreach end {cold hot} {
    set offsets [measure::offsets $levels_dbm $sweep($end) $levels_dbm $sweep(reference)]
    set error_mv($end) [expr {1000 * [measure::mean_of $offsets]}]
    puts [format "${end}_error_mv = %.2f" $error_mv($end)]
}

# the coefficient tilts the law about 27 C, so it balances the two ends when their errors are equal
set balance_db [expr {($error_mv(hot) - $error_mv(cold)) / 2 / $slope_mv_per_db}]
set present [expr {1000 * ($intercept(hot) - $intercept(cold)) / ($temp(hot) - $temp(cold))}]
set change [measure::coefficient_change $temp(cold) $error_mv(cold) $temp(hot) $error_mv(hot)]
puts [format "balance_db = %.3f" $balance_db]
puts [format "present_mv_per_k = %.4f" $present]
puts [format "change_mv_per_k = %.4f" $change]
puts [format "coefficient_mv_per_k = %.4f" [expr {$present + $change}]]

# change between the halves of each level's window
foreach change [measure::settling $early $late] {
    puts [format "settle_mv = %.3f" [expr {1000 * $change}]]
}
