package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches blocks.tcl]

# a waveform on a grid whose steps wander between lo and hi picoseconds, from a fixed seed
proc grid {lo hi stop} {
    expr {srand(11)}
    set times {}
    set t 0.0
    while {$t <= $stop} {
        lappend times $t
        set t [expr {$t + ($lo + ($hi - $lo) * rand()) * 1e-12}]
    }
    return $times
}

proc near {got want tolerance} {
    expr {abs($got - $want) <= $tolerance}
}

set period [expr {1.0 / $blocks::freq}]
set w [expr {2 * acos(-1) * $blocks::freq}]
set times [grid 0.5 2.5 6e-9]
# a window of two periods that starts and ends between samples
set t1 [expr {3.3 * $period}]
set t2 [expr {5.3 * $period}]

test blocks-fundamental-constant "a constant reads its value as the mean and no carrier, on an uneven grid" -body {
    lassign [blocks::fundamental $times [lmap t $times {expr 1.0}] $t1 $t2] amplitude mean
    list [near $amplitude 0 1e-4] [near $mean 1.0 1e-4]
} -result {1 1}

test blocks-fundamental-sine "a sine on an offset reads its amplitude and the offset, on an uneven grid" -body {
    set values [lmap t $times {expr {0.1 + 0.3 * sin($w * $t + 0.4)}}]
    lassign [blocks::fundamental $times $values $t1 $t2] amplitude mean
    list [near $amplitude 0.3 1e-4] [near $mean 0.1 1e-4]
} -result {1 1}

test blocks-fundamental-coarse "the carrier on a 2 to 10 ps grid, as ngspice writes it, within 0.1 %" -body {
    set coarse [grid 2 10 6e-9]
    set values [lmap t $coarse {expr {0.3 * cos($w * $t)}}]
    lassign [blocks::fundamental $coarse $values $t1 $t2] amplitude mean
    list [near $amplitude 0.3 3e-4] [near $mean 0 1e-4]
} -result {1 1}

test blocks-fundamental-outside "a window past the waveform's end is refused" -body {
    blocks::fundamental $times [lmap t $times {expr 1.0}] $t1 7e-9
} -returnCodes error -match glob -result {the waveform does not cover*}

test blocks-termination "a 62 ohm termination is read back from the pad's share of a 50 ohm source" -body {
    set x [expr {62.0 / (50 + 62)}]
    near [blocks::termination [list [expr {$x * 0.999}] $x [expr {$x * 1.002}]]] 62 1e-9
} -result 1

test blocks-termination-none "no pad level is refused" -body {
    blocks::termination {}
} -returnCodes error -result {no pad level to read the termination from}

# magnitude and unwrapped phase of 1 / (1 - (f/f0)^2 + j f / (f0 q)), 50 points a decade as in the output deck
proc response {f0 q} {
    set frequencies {}
    set magnitude {}
    set phase {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e6 * pow(10, $k / 50.0)}]
        set x [expr {$f / $f0}]
        set re [expr {1 - $x * $x}]
        set im [expr {$x / $q}]
        lappend frequencies $f
        lappend magnitude [expr {1 / hypot($re, $im)}]
        lappend phase [expr {-atan2($im, $re)}]
    }
    list $frequencies $magnitude $phase
}

test blocks-second-order "f0 and Q of a known second-order response, between its frequency points" -body {
    lassign [blocks::second_order {*}[response 437e6 0.62]] f0 q
    list [near $f0 437e6 [expr {437e6 * 0.003}]] [near $q 0.62 [expr {0.62 * 0.01}]]
} -result {1 1}

test blocks-second-order-flat "a response whose phase never turns is refused" -body {
    blocks::second_order {1e6 1e7 1e8} {1 1 1} {0 -0.1 -0.2}
} -returnCodes error -result {the output section's phase never turns by 90 degrees}

test blocks-share "the share of a known scale is fitted back" -body {
    set predicted {1e-6 5e-6 2e-5 8e-5 2e-4}
    near [blocks::share [lmap p $predicted {expr {0.93 * $p}}] $predicted] 0.93 1e-12
} -result 1

test blocks-share-far "a share far from 1 is refused" -body {
    blocks::share {1e-6 2e-6} {2e-6 4e-6}
} -returnCodes error -match glob -result {the drawn core's sum takes 0.500 *}

# a dac log as the deck prints it, with every tail code and the three slope codes
proc dac_log {} {
    set log ""
    for {set code 0} {$code < 16} {incr code} {
        append log "tail $code = -[expr {(92 + $code) * 1e-6}]\n"
    }
    foreach code {0 16 31} {
        append log "sink $code = [expr {(100 + 10 * $code) * 1e-6}]\n"
    }
    return $log
}

test blocks-dac "the dac log gives every current, as a magnitude" -body {
    array set current [blocks::dac_currents [dac_log]]
    list [array size current] $current(tail,0) $current(tail,15) $current(sink,31)
} -result {19 9.2e-5 0.000107 0.00041}

test blocks-dac-missing "a dac log without code 7's tail is refused" -body {
    blocks::dac_currents [regsub -line {^tail 7 = .*$} [dac_log] {}]
} -returnCodes error -result {no single tail current at code 7 in blocks_dac.log}

test blocks-dac-garbled "a dac log with a current that is not a number is refused" -body {
    blocks::dac_currents [regsub -line {^sink 16 = .*$} [dac_log] {sink 16 = nan}]
} -returnCodes error -result {no single sink current at code 16 in blocks_dac.log}

test blocks-dac-twice "a dac log that holds a code twice, as two runs written into one, is refused" -body {
    blocks::dac_currents "[dac_log][dac_log]"
} -returnCodes error -result {no single tail current at code 0 in blocks_dac.log}

test blocks-missing-data "a block run that wrote no data file is refused" -body {
    measure::waveform [measure::slurp [file join [makeDirectory blocks-[pid]] summer.dat]]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
