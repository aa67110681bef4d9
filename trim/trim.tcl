namespace eval trim {
    # sweep
    variable first -60
    variable last 0

    # rise test, slope fit and shape windows, dBm
    variable rise_from -50
    variable rise_to -10
    variable min_rise 0.010
    variable fit_from -45
    variable fit_to -10
    variable shape_from -50
    variable shape_to -10

    # stage codes: each is moved by probe codes for its sensitivity, and ridge (dB squared a code squared, against
    # the mean square error of the law) holds the codes that the law cannot tell apart near mid-scale
    variable probe 4
    variable ridge 2e-5

    # slope code steps and the slope aimed for
    variable slope_lsb_mv 0.2
    variable slope_mv 20.0
    variable slope_rounds 3
}

proc trim::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# vout_v of a sweep from first to last in 1 dB steps, checked
proc trim::readings {text} {
    variable first
    variable last
    variable rise_from
    variable rise_to
    variable min_rise
    set count [expr {$last - $first + 1}]
    set pins {}
    set volts {}
    set done ""

    foreach line [split $text \n] {
        if {![regexp {^\s*(pin_dbm|vout_v|sweep_done)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        set reading [llength $pins]
        if {$done ne ""} {
            error "$name = $value follows sweep_done"
        }
        switch -- $name {
            pin_dbm {
                if {[llength $volts] < $reading} {
                    error "reading $reading ([lindex $pins end] dBm) has no vout_v"
                }
                incr reading
                if {![number $value]} {
                    error "reading $reading: pin_dbm is not a number: $value"
                }
                if {$reading > $count} {
                    error "reading $reading ($value dBm) lies past the end of the sweep at $last dBm"
                }
                set expected [expr {$first + $reading - 1}]
                if {abs($value - $expected) > 1e-6} {
                    error "reading $reading is at $value dBm, expected $expected dBm (1 dB steps from $first dBm)"
                }
                lappend pins $expected
            }
            vout_v {
                if {[llength $volts] == $reading} {
                    error "vout_v = $value has no pin_dbm of its own (after $reading readings)"
                }
                if {![number $value]} {
                    error "reading $reading ([lindex $pins end] dBm): vout_v is not a number: $value"
                }
                lappend volts $value
            }
            sweep_done {
                set done $value
            }
        }
    }

    if {[llength $volts] < [llength $pins]} {
        error "reading [llength $pins] ([lindex $pins end] dBm) has no vout_v"
    }
    if {[llength $pins] < $count} {
        error "the sweep ends after [llength $pins] readings, expected $count from $first to $last dBm"
    }
    if {$done eq ""} {
        error "the sweep has no sweep_done line"
    }
    if {![string is integer -strict $done] || $done != $count} {
        error "sweep_done = $done, but the sweep holds $count readings"
    }

    # the ends may be flat and may dip, the middle of the law may not
    for {set pin $rise_from} {$pin < $rise_to} {incr pin} {
        set i [expr {$pin - $first}]
        set rise [expr {[lindex $volts $i+1] - [lindex $volts $i]}]
        if {$rise < $min_rise} {
            error [format "VOUT rises %.1f mV from %d to %d dBm (readings %d and %d), less than %.0f mV" \
                [expr {1000 * $rise}] $pin [expr {$pin + 1}] [expr {$i + 1}] [expr {$i + 2}] [expr {1000 * $min_rise}]]
        }
    }
    return $volts
}

# least-squares slope of y against x
proc trim::fit {xs ys} {
    set n [llength $xs]
    set sx [tcl::mathop::+ {*}$xs]
    set sy [tcl::mathop::+ {*}$ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}
}

# slope in mV/dB over the fit window
proc trim::slope {volts} {
    variable first
    variable fit_from
    variable fit_to
    set pins {}
    for {set pin $fit_from} {$pin <= $fit_to} {incr pin} {
        lappend pins $pin
    }
    expr {1000.0 * [fit $pins [lrange $volts $fit_from-$first $fit_to-$first]]}
}

proc trim::clamp {code top} {
    expr {max(0, min($top, $code))}
}

proc trim::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# next code of a trim from the {code value} pairs of its sweeps so far. The step is taken by the LSB that the pairs
# show once the code has moved, held within half and one and a half times the nominal LSB, because the real one
# can be 40 % off and a nominal step then stops short or overshoots.
proc trim::toward {seen aim nominal top} {
    lassign [lindex $seen end] code value
    set codes [lmap pair $seen {lindex $pair 0}]
    set lsb $nominal
    if {[tcl::mathfunc::max {*}$codes] > [tcl::mathfunc::min {*}$codes]} {
        set lsb [expr {max(0.5 * $nominal, min(1.5 * $nominal, [fit $codes [lmap pair $seen {lindex $pair 1}]]))}]
    }
    clamp [expr {$code + round(($aim - $value) / $lsb)}] $top
}

# readings over the shape window less their least-squares line, in dB at the slope given in V/dB
proc trim::shape {volts slope} {
    variable first
    variable shape_from
    variable shape_to
    set pins {}
    for {set pin $shape_from} {$pin <= $shape_to} {incr pin} {
        lappend pins $pin
    }
    set ys [lrange $volts $shape_from-$first $shape_to-$first]
    set b [fit $pins $ys]
    set a [expr {[mean $ys] - $b * [mean $pins]}]
    lmap pin $pins y $ys {expr {($y - $a - $b * $pin) / $slope}}
}

proc trim::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum / [llength $values])}
}

proc trim::peak {values} {
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

# mean square of the shape e + S x over its levels, and the ridge on x
proc trim::cost {e columns x} {
    variable ridge
    set sum 0.0
    for {set i 0} {$i < [llength $e]} {incr i} {
        set r [lindex $e $i]
        foreach column $columns dx $x {
            set r [expr {$r + [lindex $column $i] * $dx}]
        }
        set sum [expr {$sum + $r * $r}]
    }
    expr {$sum / [llength $e] + $ridge * [tcl::mathop::+ {*}[lmap dx $x {expr {$dx * $dx}}]]}
}

# solution of the square system a x = b by gaussian elimination with partial pivoting
proc trim::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $p $k])} {
                set p $i
            }
        }
        set row [lindex $a $p]
        lset a $p [lindex $a $k]
        lset a $k $row
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $f * [lindex $a $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $a $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# stage code changes from mid-scale that best straighten the shape e, from each stage's shape change a code:
# least squares with the ridge, then each code rounded and tried one either way on the same linear model
proc trim::dot {u v} {
    set sum 0.0
    foreach a $u b $v {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

proc trim::stage_codes {e columns} {
    variable ridge
    set n [llength $columns]
    set levels [llength $e]
    set a {}
    set b {}
    for {set i 0} {$i < $n} {incr i} {
        set ci [lindex $columns $i]
        set row [lmap cj $columns {expr {[dot $ci $cj] / $levels}}]
        lset row $i [expr {[lindex $row $i] + $ridge}]
        lappend a $row
        lappend b [expr {-[dot $ci $e] / $levels}]
    }
    set x [solve $a $b]

    set best {}
    set best_cost {}
    set tries [list [lmap dx $x {expr {[clamp [expr {8 + round($dx)}] 15] - 8}}]]
    for {set index 0} {$index < $n} {incr index} {
        set next {}
        foreach try $tries {
            foreach step {-1 0 1} {
                lappend next [lreplace $try $index $index [expr {[clamp [expr {8 + [lindex $try $index] + $step}] 15] - 8}]]
            }
        }
        set tries [lsort -unique $next]
    }
    foreach try $tries {
        set c [cost $e $columns $try]
        if {$best eq "" || $c < $best_cost} {
            set best $try
            set best_cost $c
        }
    }
    list $best $x
}

proc trim::run {measure} {
    variable probe
    variable slope_lsb_mv
    variable slope_mv
    variable slope_rounds
    set stages {lim1 lim2 lim3 lim4 lim5}
    set codes {lim1 8 lim2 8 lim3 8 lim4 8 lim5 8 slope 16}
    set notes {}

    # the law at mid-scale and with each stage code moved by the probe, the offset and slope taken out of each
    set volts [readings [{*}$measure $codes]]
    set volts_per_db [expr {[slope $volts] / 1000.0}]
    if {$volts_per_db <= 0} {
        error "the law at mid-scale does not rise over the fit window"
    }
    set e [shape $volts $volts_per_db]
    set columns {}
    foreach stage $stages {
        set probed [readings [{*}$measure [dict replace $codes $stage [expr {8 + $probe}]]]]
        lappend columns [lmap d [shape $probed $volts_per_db] e0 $e {expr {($d - $e0) / $probe}}]
    }
    lassign [stage_codes $e $columns] steps solution
    foreach stage $stages dx $steps {
        dict set codes $stage [expr {8 + $dx}]
    }

    # the slope, on the trimmed stage codes, until its code stays
    set seen {}
    for {set round 1} {$round <= $slope_rounds} {incr round} {
        set volts [readings [{*}$measure $codes]]
        set fitted [slope $volts]
        lappend seen [list [dict get $codes slope] $fitted]
        set next [toward $seen $slope_mv $slope_lsb_mv 31]
        if {$next == [dict get $codes slope]} {
            break
        }
        dict set codes slope $next
    }
    # a last sweep where the rounds ended on a code that was not swept
    if {[lindex $seen end 0] != [dict get $codes slope]} {
        set volts [readings [{*}$measure $codes]]
        set fitted [slope $volts]
    }
    set after [shape $volts [expr {$fitted / 1000.0}]]

    foreach stage $stages x $solution {
        set code [dict get $codes $stage]
        if {($code == 15 && $x > 7.5) || ($code == 0 && $x < -8.5)} {
            lappend notes [format "%s_CODE is at %d, where the least-squares solution asked for %.1f" \
                [string toupper $stage] $code [expr {8 + $x}]]
        }
    }
    set short [expr {($slope_mv - $fitted) / $slope_lsb_mv}]
    if {([dict get $codes slope] == 31 && $short >= 0.5) || ([dict get $codes slope] == 0 && $short <= -0.5)} {
        lappend notes [format "SLOPE_CODE is at %d with %.2f mV/dB" [dict get $codes slope] $fitted]
    }
    if {[rms $after] > [rms $e]} {
        lappend notes [format "the trimmed law's error of %.3f dB rms is above the %.3f dB of mid-scale" \
            [rms $after] [rms $e]]
    }
    dict merge $codes [dict create slope_mv_per_db $fitted notes $notes \
        error_before_db [rms $e] error_after_db [rms $after] peak_before_db [peak $e] peak_after_db [peak $after]]
}

# the model, called with the codes and the sweep as plusargs
proc trim::command {words codes} {
    variable first
    variable last
    set lims [join [lmap stage {lim1 lim2 lim3 lim4 lim5} {dict get $codes $stage}] ,]
    if {[catch {exec -ignorestderr -- {*}$words +lim=$lims +slope=[dict get $codes slope] +from=$first +to=$last \
            +step=1} text]} {
        error "[lindex $words 0] failed: $text"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh trim/trim.tcl COMMAND ARG ..."
        exit 2
    }
    if {[catch {trim::run [list trim::command $argv]} result]} {
        puts stderr "trim failed: $result"
        exit 1
    }
    foreach stage {lim1 lim2 lim3 lim4 lim5 slope} {
        puts "${stage}_code = [dict get $result $stage]"
    }
    puts [format "slope_mv_per_db = %.3f" [dict get $result slope_mv_per_db]]
    puts [format "error_before_db = %.4f\nerror_after_db = %.4f" [dict get $result error_before_db] \
        [dict get $result error_after_db]]
    foreach note [dict get $result notes] {
        puts "note = $note"
    }
}
