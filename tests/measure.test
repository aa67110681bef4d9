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

cleanupTests
