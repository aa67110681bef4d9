package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches measure.tcl]

proc near {a b} {
    expr {abs($a - $b) < 1e-9}
}

proc cases {name} {
    set handle [open [file join [file dirname [info script]] cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test fit-line "recovers slope and intercept of an exact line" -body {
    set pins {-45 -40 -35 -30 -25 -20 -15 -10}
    set outs {}
    foreach p $pins {
        lappend outs [expr {1.4 + 0.02 * ($p + 10)}]
    }
    lassign [measure::fit $pins $outs] slope intercept
    list [near $slope 0.02] [near $intercept 1.6]
} -result {1 1}

test fit-falling "keeps the sign of a falling line" -body {
    lassign [measure::fit {0 1 2} {3 1 -1}] slope intercept
    list [near $slope -2] [near $intercept 3]
} -result {1 1}

test fit-short "one point is refused" -body {
    measure::fit {1} {2}
} -returnCodes error -match glob -result "a line needs*"

test fit-mismatch "lists of unequal length are refused" -body {
    measure::fit {1 2 3} {2 3}
} -returnCodes error -match glob -result "a line needs*"

test law-error "a bump of half a dB at one level reads +0.5 there and 0 elsewhere" -body {
    set pins {-45 -40 -35 -30}
    set ref {}
    foreach p $pins {
        lappend ref [expr {1.0 + 0.02 * $p}]
    }
    set outs $ref
    lset outs 2 [expr {[lindex $ref 2] + 0.01}]
    set result {}
    foreach e [measure::law_error $pins $outs $pins $ref] {
        lappend result [format %.3f $e]
    }
    set result
} -result {0.000 0.000 0.500 0.000}

test law-error-offset "a corner 20 mV low everywhere reads -1 dB at every level" -body {
    set pins {-45 -35 -25 -10}
    set ref {}
    set outs {}
    foreach p $pins {
        lappend ref [expr {1.0 + 0.02 * $p}]
        lappend outs [expr {1.0 + 0.02 * $p - 0.02}]
    }
    set result {}
    foreach e [measure::law_error $pins $outs $pins $ref] {
        lappend result [format %.3f $e]
    }
    set result
} -result {-1.000 -1.000 -1.000 -1.000}

test law-error-falling "a falling reference sweep is refused" -body {
    measure::law_error {1 2} {1 1} {1 2} {2 1}
} -returnCodes error -match glob -result "*does not rise*"

test steps-rise "steps are later minus earlier" -body {
    measure::steps {0.1 0.3 0.6}
} -match glob -result {0.19999999999999998 0.3*}

test steps-short "one level has no step" -body {
    measure::steps {0.1}
} -returnCodes error -match glob -result "steps need*"

test worst-first "largest value first in the list" -body {
    measure::worst {5 1 3}
} -result {5 0}

test worst-last "largest value last in the list" -body {
    measure::worst {3 1 5}
} -result {5 2}

test worst-empty "an empty list is refused" -body {
    measure::worst {}
} -returnCodes error -match glob -result "no values*"

test worst-garbled "a word that is no number is refused" -body {
    measure::worst {1.2 abc 0.3}
} -returnCodes error -match glob -result "not a number*"

test worst-nan "nan is refused" -body {
    measure::worst {1.2 nan}
} -returnCodes error -match glob -result "not a number*"

test figures-read "figures come back in the order printed" -body {
    set found [measure::figures [cases figures.log] {pin_dbm vout_v ref_vout_v}]
    list [dict get $found pin_dbm] [dict get $found vout_v] [dict get $found ref_vout_v]
} -result {{-45 -40} {0.512 0.611} {0.5 0.6}}

test figures-missing "a figure that was never printed is an error" -body {
    measure::figures [cases figures.log] {pin_dbm error_db}
} -returnCodes error -result "figure error_db is missing"

test figures-garbled "a garbled value is an error" -body {
    measure::figures "vout_v = 0.5\nvout_v = 1.2.3\n" {vout_v}
} -returnCodes error -match glob -result "figure vout_v is not a number*"

test npn-pairs "finds every npn13G2 with its collector and emitter, through two levels" -body {
    measure::npn_pairs [cases npn.spice] xdut stage {a b vdd 0}
} -result {{xdut.x1.xq1 xdut.n1 xdut.tail} {xdut.x1.xq2 xdut.n2 xdut.tail} {xdut.xq3 vdd b}}

test npn-missing "an instance of a cell that is not defined is an error" -body {
    measure::npn_pairs ".subckt top a\nx1 a b nocell\n.ends\n" x top {a}
} -returnCodes error -result "subcircuit nocell is not in the netlist"

test npn-ports "a wrong number of nodes is an error" -body {
    measure::npn_pairs [cases npn.spice] xdut stage {a b vdd}
} -returnCodes error -match glob -result "*has 4 ports, 3 given"

test instance-nodes "reads the nodes of an instance over continuation lines" -body {
    measure::instance_nodes "* bench\nxdut a b\n+ c 0 moult\nr1 a 0 1k\n" xdut
} -result {a b c 0}

test instance-missing "an instance that is not there is an error" -body {
    measure::instance_nodes "r1 a 0 1k\n" xdut
} -returnCodes error -result "instance xdut is not in the netlist"

test offsets-volts "offsets are in output units, positive above the line" -body {
    set pins {-45 -35 -25}
    set ref {}
    set outs {}
    foreach p $pins {
        lappend ref [expr {1.0 + 0.02 * $p}]
        lappend outs [expr {1.0 + 0.02 * $p + 0.003}]
    }
    set result {}
    foreach offset [measure::offsets $pins $outs $pins $ref] {
        lappend result [format %.4f $offset]
    }
    set result
} -result {0.0030 0.0030 0.0030}

test coefficient-undercompensated "cold 6 mV high and hot 4 mV low over 165 K asks for 10/165 mV/K more" -body {
    format %.5f [measure::coefficient_change -40 6.0 125 -4.0]
} -result 0.06061

test coefficient-overcompensated "cold low and hot high asks for less" -body {
    format %.5f [measure::coefficient_change -40 -4.0 125 6.0]
} -result -0.06061

test coefficient-order "temperatures in the wrong order are refused" -body {
    measure::coefficient_change 125 1.0 -40 2.0
} -returnCodes error -match glob -result "*is not above*"

test waveform-read "two vectors with their scales come back as times and two columns" -body {
    measure::waveform " 0.0 1.0 0.0 -40\n 1e-9 1.5 1e-9 -10\n"
} -result {{0.0 1e-9} {1.0 1.5} {-40 -10}}

test waveform-ragged "a short row is an error" -body {
    measure::waveform "0 1 0 2\n1e-9 1\n"
} -returnCodes error -match glob -result "waveform row 2 has 2 values*"

test waveform-garbled "a value that is no number is an error" -body {
    measure::waveform "0 1\n1e-9 nan\n"
} -returnCodes error -match glob -result "not a number in waveform row 2*"

test waveform-empty "an empty file is an error" -body {
    measure::waveform "\n"
} -returnCodes error -match glob -result "*two or more rows"

test edges-step "a rise at 20 ns and a fall at 50 ns" -body {
    set times {}
    set levels {}
    for {set i 0} {$i <= 80} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend levels [expr {$i <= 20 || $i > 50 ? -40 : -10}]
    }
    set result {}
    foreach t [measure::edges $times $levels] {
        lappend result [format %.1f [expr {$t * 1e9}]]
    }
    set result
} -result {20.5 50.5}

test edges-flat "a stimulus that never changes is an error" -body {
    measure::edges {0 1 2} {-40 -40 -40}
} -returnCodes error -result "the stimulus never changes level"

# 0.6 V with a 3 mV ripple at twice a 1 ns period, 20 samples a period
proc ripple_wave {bumps} {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 50e-12}]
        set v [expr {0.6 + 0.003 * sin(4 * acos(-1) * $t / 1e-9)}]
        foreach {from to size} $bumps {
            if {$t >= $from && $t < $to} {
                set v [expr {$v + $size}]
            }
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test deviation-bump "a 2 mV bump of 3 ns reads 2 mV through the ripple" -body {
    lassign [ripple_wave {10e-9 13e-9 0.002}] times values
    format %.6f [measure::deviation $times $values 1e-9 5e-9 20e-9 0.6]
} -result 0.002000

test deviation-dip "a dip reads as a positive distance" -body {
    lassign [ripple_wave {10e-9 13e-9 -0.002}] times values
    format %.6f [measure::deviation $times $values 1e-9 5e-9 20e-9 0.6]
} -result 0.002000

test deviation-window "a bump before the window is left out" -body {
    lassign [ripple_wave {2e-9 5e-9 0.05 10e-9 13e-9 0.002}] times values
    format %.6f [measure::deviation $times $values 1e-9 6e-9 20e-9 0.6]
} -result 0.002000

test deviation-worst "the larger of two bumps counts, in either order" -body {
    lassign [ripple_wave {8e-9 11e-9 0.001 14e-9 17e-9 -0.004}] times values
    set first [measure::deviation $times $values 1e-9 5e-9 20e-9 0.6]
    lassign [ripple_wave {8e-9 11e-9 -0.004 14e-9 17e-9 0.001}] times values
    set second [measure::deviation $times $values 1e-9 5e-9 20e-9 0.6]
    list [format %.6f $first] [format %.6f $second]
} -result {0.004000 0.004000}

test deviation-short "a window shorter than a period is an error" -body {
    lassign [ripple_wave {}] times values
    measure::deviation $times $values 1e-9 5e-9 5.5e-9 0.6
} -returnCodes error -match glob -result "no whole period*"

test deviation-uneven "a grid that is not uniform is an error" -body {
    measure::deviation {0 1e-9 3e-9 4e-9} {0 0 0 0} 1e-9 0 4e-9 0
} -returnCodes error -match glob -result "*not uniform*"

test mean-window "mean of the samples inside the window only" -body {
    measure::mean {0 1 2 3 4} {9 1 2 3 9} 1 3
} -result 2.0

test mean-empty "a window with no sample is an error" -body {
    measure::mean {0 1 2} {1 1 1} 5 6
} -returnCodes error -match glob -result "no samples*"

test settling-halves "changes between halves in either direction" -body {
    lmap change [measure::settling {1.0 2.0 3.0} {1.5 1.75 3.0}] {format %.2f $change}
} -result {0.50 0.25 0.00}

test settling-unequal "halves of unequal count fail" -body {
    measure::settling {1.0 2.0} {1.0}
} -returnCodes error -match glob -result "*2 first halves and 1 second halves*"

cleanupTests
