namespace eval trim {
    # sweep
    variable first -60
    variable last 0

    # rise test and slope fit windows, dBm
    variable rise_from -50
    variable rise_to -10
    variable min_rise 0.010
    variable fit_from -45
    variable fit_to -10

    # nominal code steps and the slope aimed for
    variable lim_lsb_db 0.1
    variable slope_lsb_mv 0.2
    variable slope_mv 20.0

    # a knee needs two readings below it, and the error of LIM5 can put the knee of REC5 a dB further down, so
    # LIM5 is trimmed only when one segment below the last knee lies this far inside the sweep
    variable reach 3.0

    # segments of a staircase whose stages the codes can equalise, dB
    variable segment_low 8.0
    variable segment_high 12.0

    # rounds of stage and slope codes, before a round of the slope code alone and the final sweep
    variable rounds 4

    # a knee drops the rise by more than this and by more than a share of the strongest knee below the top one,
    # and lies this far in dB from any stronger knee
    variable min_drop 0.0003
    variable share 0.3
    variable spacing 6.0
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

# levels where the rise falls most steeply, highest first
proc trim::knees {volts} {
    variable first
    variable min_drop
    variable share
    variable spacing
    set n [llength $volts]
    set drops {0.0}
    for {set i 1} {$i < $n - 1} {incr i} {
        lappend drops [expr {2 * [lindex $volts $i] - [lindex $volts $i-1] - [lindex $volts $i+1]}]
    }
    lappend drops 0.0

    # a knee between two levels shares its drop between them in proportion to its distance from each, so
    # knees are looked for in pairs of neighbouring drops; the curvature of the law around a knee is taken off
    # as a line through the drops on either side of its pair
    set pairs {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lappend pairs [expr {[lindex $drops $i] + [lindex $drops $i+1]}]
    }
    set candidates {}
    for {set i 2} {$i < $n - 3} {incr i} {
        set pair [lindex $pairs $i]
        if {$pair < $min_drop || [lindex $pairs $i-1] > $pair || [lindex $pairs $i+1] >= $pair} {
            continue
        }
        set before [lindex $drops $i-1]
        set after [lindex $drops $i+2]
        set lower [expr {[lindex $drops $i] - (2 * $before + $after) / 3.0}]
        set upper [expr {[lindex $drops $i+1] - ($before + 2 * $after) / 3.0}]
        lappend candidates [list [expr {$first + $i + $upper / ($lower + $upper)}] $pair]
    }

    # the top knee, where REC0 flattens the law, is the strongest by far, so the others are held to a share of
    # the strongest below it; a ripple between knees is weaker than the knee beside it and is dropped
    set candidates [lsort -real -decreasing -index 1 $candidates]
    set knees {}
    set largest {}
    foreach candidate $candidates {
        lassign $candidate level pair
        if {[llength $knees] >= 2 && $pair < $share * $largest} {
            break
        }
        if {[llength [lmap knee $knees {expr {abs($knee - $level) < $spacing ? 1 : [continue]}}]] == 0} {
            lappend knees $level
            if {[llength $knees] == 2} {
                set largest $pair
            }
        }
    }
    return [lsort -real -decreasing $knees]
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

# one sweep: its readings, its knees from REC0 down and the segments between them
proc trim::sweep {measure codes} {
    set volts [readings [{*}$measure $codes]]
    set knees [knees $volts]
    set segments {}
    foreach upper [lrange $knees 0 end-1] lower [lrange $knees 1 end] {
        lappend segments [expr {$upper - $lower}]
    }
    list $volts $knees $segments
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

proc trim::run {measure} {
    variable first
    variable segment_low
    variable segment_high
    variable reach
    variable rounds
    variable lim_lsb_db
    variable slope_lsb_mv
    variable slope_mv
    set codes {lim1 8 lim2 8 lim3 8 lim4 8 lim5 8 slope 16}
    set seen {}
    set notes {}

    # the segments are brought to their mean at mid-scale, which keeps the codes centred. A law whose ripple is
    # too small to show the knees of REC0 to REC4 has no segments to compare, and its stage codes stay at
    # mid-scale while the slope is still trimmed.
    lassign [sweep $measure $codes] volts knees segments
    set stages {}
    set found [expr {[llength $knees] ? " (at [join [lmap knee $knees {format %.2f $knee}] {, }] dBm)" : ""}]
    if {[llength $knees] < 5 || [llength $knees] > 6} {
        lappend notes "LIM1_CODE to LIM5_CODE held at 8: the law shows [llength $knees] knees$found, not the five of\
            REC0 to REC4 and at most one more that the segments need"
    } elseif {[tcl::mathfunc::min {*}[lrange $segments 0 3]] < $segment_low
            || [tcl::mathfunc::max {*}[lrange $segments 0 3]] > $segment_high} {
        lappend notes "LIM1_CODE to LIM5_CODE held at 8: the knees$found are not a staircase of stage gains, with\
            segments of [join [lmap segment [lrange $segments 0 3] {format %.1f $segment}] {, }] dB outside\
            $segment_low to $segment_high dB"
    } else {
        set target [mean [lrange $segments 0 3]]
        set stages {lim1 lim2 lim3 lim4}
        if {[lindex $knees 4] - $target >= $first + $reach} {
            lappend stages lim5
        } else {
            lappend notes [format "LIM5_CODE held at 8: the knee that LIM5 moves belongs one segment (%.1f dB) below\
                the last knee (%.2f dBm), at %.2f dBm, which is less than %.0f dB inside the sweep" \
                $target [lindex $knees 4] [expr {[lindex $knees 4] - $target}] $reach]
        }
    }
    set trimmed [llength $stages]

    # stage gains and slope together
    for {set round 1} {$round <= $rounds} {incr round} {
        if {$round > 1} {
            lassign [sweep $measure $codes] volts knees segments
        }
        if {$trimmed && ([llength $knees] < 5 || [llength $knees] > 6)} {
            error [format "the knees of REC0 to REC4 were lost in round %d: the law shows %d" $round [llength $knees]]
        }
        if {[llength $segments] < $trimmed} {
            error [format "no knee found below the last knee at %.2f dBm in round %d, though the sweep reaches %.1f dB\
                below it" [lindex $knees 4] $round [expr {[lindex $knees 4] - $first}]]
        }
        foreach stage $stages segment [lrange $segments 0 $trimmed-1] {
            dict lappend seen $stage [list [dict get $codes $stage] $segment]
            dict set codes $stage [toward [dict get $seen $stage] $target $lim_lsb_db 15]
        }
        dict lappend seen slope [list [dict get $codes slope] [slope $volts]]
        dict set codes slope [toward [dict get $seen slope] $slope_mv $slope_lsb_mv 31]
    }

    # slope alone, on the final staircase
    lassign [sweep $measure $codes] volts knees segments
    dict lappend seen slope [list [dict get $codes slope] [slope $volts]]
    dict set codes slope [toward [dict get $seen slope] $slope_mv $slope_lsb_mv 31]

    # final sweep, and codes left at the end of their range
    lassign [sweep $measure $codes] volts knees segments
    set fitted [slope $volts]
    foreach stage $stages segment [lrange $segments 0 $trimmed-1] {
        set short [expr {($target - $segment) / $lim_lsb_db}]
        if {([dict get $codes $stage] == 15 && $short >= 0.5) || ([dict get $codes $stage] == 0 && $short <= -0.5)} {
            lappend notes [format "%s_CODE is at %d with a segment of %.2f dB against %.2f dB" \
                [string toupper $stage] [dict get $codes $stage] $segment $target]
        }
    }
    set short [expr {($slope_mv - $fitted) / $slope_lsb_mv}]
    if {([dict get $codes slope] == 31 && $short >= 0.5) || ([dict get $codes slope] == 0 && $short <= -0.5)} {
        lappend notes [format "SLOPE_CODE is at %d with %.2f mV/dB" [dict get $codes slope] $fitted]
    }
    dict merge $codes [dict create slope_mv_per_db $fitted knees $knees notes $notes]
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
    foreach note [dict get $result notes] {
        puts "note = $note"
    }
}
