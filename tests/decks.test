package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]

# the control section of a bench deck, run on a known circuit of tests/cases in a fresh folder; returns the
# folder, which the caller deletes
proc run_known {bench circuit} {
    global here root
    set deck [measure::slurp [file join $root $bench]]
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $deck -> control]} {
        error "$bench has no control section"
    }
    set folder [makeDirectory known-[clock microseconds]]
    set handle [open [file join $folder run.sp] w]
    puts $handle [measure::slurp [file join $here cases $circuit]]
    puts $handle ".options method=gear reltol=1e-4"
    puts $handle $control
    puts $handle ".end"
    close $handle
    exec sh -c "cd $folder && ngspice -b run.sp > run.log 2>&1"
    return $folder
}

proc figure {folder name} {
    dict get [measure::figures [measure::slurp [file join $folder run.log]] [list $name]] $name
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

# magnitude and phase in degrees of a complex product, as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc two_pole {gain f1 f2 f} {
    cdiv [list $gain 0.0] [cmul [list 1.0 [expr {$f / $f1}]] [list 1.0 [expr {$f / $f2}]]]
}

# phase margin of a two-pole loop, from its unity-gain frequency found by bisection
proc margin {gain f1 f2} {
    set low $f1
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [two_pole $gain $f1 $f2 $middle] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [two_pole $gain $f1 $f2 $low] re im
    expr {180 + 180 / acos(-1) * atan2($im, $re)}
}

test s11-known "75 ohm with the 100 fF pad, worst at 2.7 GHz" -body {
    set folder [run_known benches/s11.sp known_s11.cir]
    set worst -1e9
    foreach f {0.7e9 2.7e9} {
        set admittance [list [expr {1 / 75.0}] [expr {2 * acos(-1) * $f * 100e-15}]]
        set z [cdiv {1.0 0.0} $admittance]
        lassign [cdiv [list [expr {[lindex $z 0] - 50}] [lindex $z 1]] [list [expr {[lindex $z 0] + 50}] [lindex $z 1]]] re im
        set worst [expr {max($worst, 20 * log10(hypot($re, $im)))}]
    }
    set result [near [figure $folder worst_db] $worst 0.01]
    file delete -force $folder
    set result
} -result ok

test loops-known "two-pole loops of 65 and 35 degrees, each under its own name, the follower at three levels" -body {
    set folder [run_known benches/loops.sp known_loops.cir]
    set result [list [near [figure $folder ztat_pm_deg] [margin 1000.0 1e5 2e8] 0.5]]
    foreach value [figure $folder follower_pm_deg] {
        lappend result [near $value [margin [expr {1000.0 * 1000 / 1050}] 1e6 4e8] 0.5]
    }
    foreach value [figure $folder follower_level_mv] {
        lappend result [expr {$value < 0.01}]
    }
    file delete -force $folder
    set result
} -result {ok ok ok ok 1 1 1}

# the loop of known_loops_peaked.cir, its phase as a sum of angles, so that no unwrapping is needed
proc peaked {f} {
    set z 2e8
    set gain [expr {100.0 * 1000 / 1050 * (1 + pow($f / $z, 2)) / hypot(1, $f / 1e6) / (1 + pow($f / (10 * $z), 2)) \
        / hypot(1, $f / 8e9)}]
    set phase [expr {180 / acos(-1) * (2 * atan($f / $z) - atan($f / 1e6) - 2 * atan($f / (10 * $z)) - atan($f / 8e9))}]
    list $gain $phase
}

# margins at every 0 db crossing of the peaked loop, by a fine scan and bisection
proc peaked_margins {} {
    set margins {}
    set step [expr {pow(10, 1 / 2000.0)}]
    set f 1e3
    set above [expr {[lindex [peaked $f] 0] > 1}]
    while {$f < 20e9} {
        set next [expr {$f * $step}]
        set now [expr {[lindex [peaked $next] 0] > 1}]
        if {$now != $above} {
            set low $f
            set high $next
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {([lindex [peaked $middle] 0] > 1) == $above} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend margins [expr {180 + [lindex [peaked $low] 1]}]
            set above $now
        }
        set f $next
    }
    return $margins
}

test loops-every-crossing "a follower loop that crosses 0 db three times, the last with the least margin, gives a margin at each crossing" -body {
    set folder [run_known benches/loops.sp known_loops_peaked.cir]
    set expected [peaked_margins]
    set values [figure $folder follower_pm_deg]
    set result [list [llength $expected] [llength $values]]
    foreach value $values want [concat $expected $expected $expected] {
        lappend result [near $value $want 0.5]
    }
    file delete -force $folder
    set result
} -result {3 9 ok ok ok ok ok ok ok ok ok}

# the settling window runs to the middle of the next input edge, where an rc with no delay has begun to move
# by about 0.3 mV, so the settled figure is held below 0.02 dB rather than at the rc's own 0.001 dB
test step-known "a 1 ns rc rises and falls in ln 9 ns over a 0.6 V swing, and has settled after 10 ns" -body {
    set folder [run_known benches/step.sp known_step.cir]
    set tau 1e-9
    set result [list \
        [near [figure $folder swing_v] 0.6 0.001] \
        [near [figure $folder rise_ns] [expr {log(9) * $tau * 1e9}] 0.01] \
        [near [figure $folder fall_ns] [expr {log(9) * $tau * 1e9}] 0.01]]
    set env(SIGNOFF_DIR) $folder
    foreach line [split [exec tclsh [file join $root benches step.tcl]] \n] {
        regexp {settle_db = (\S+)} $line -> settle
        lappend result [expr {$settle < 0.02}]
    }
    file delete -force $folder
    set result
} -result {ok ok ok 1 1}

test known-missing "a deck with no control section fails" -body {
    run_known tests/cases/known_s11.cir known_s11.cir
} -returnCodes error -match glob -result "*no control section*"

cleanupTests
