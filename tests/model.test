package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set build [makeDirectory model-[pid]]

# the testbench reads its case file from the repository root
cd $root

# compiles a top with the model, once a run
proc compile {top} {
    global root build
    set image [file join $build $top.vvp]
    if {![file exists $image]} {
        exec iverilog -g2012 -o $image [file join $root model $top.sv] [file join $root model moult.sv] 2>@1
    }
    return $image
}

proc sweep {case args} {
    global here
    exec vvp -n [compile sweep] +params=[file join $here cases $case] {*}$args 2>@1
}

# a plain decimal, which nan and inf are not
proc plain {text} {
    regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text
}

test model-tb "the testbench passes every check" -body {
    set output [exec vvp -n [compile tb] 2>@1]
    list [regexp -all -line {^FAIL} $output] [lindex [split $output \n] end]
} -result {0 {tb: 40 passed, 0 failed}}

test model-sweep "a sweep from -60 to 0 dBm prints 61 levels in order, each with a number" -body {
    set output [sweep model_params.txt +lim=8,8,8,8,8 +slope=16 +from=-60 +to=0 +step=1]
    set pins {}
    set numbers 0
    foreach {- pin vout} [regexp -all -inline -line {^pin_dbm = (\S+)\nvout_v = (\S+)$} $output] {
        lappend pins $pin
        incr numbers [expr {[plain $pin] && [plain $vout]}]
    }
    set expected {}
    for {set p -60} {$p <= 0} {incr p} {
        lappend expected $p
    }
    list [llength $pins] [expr {$pins eq $expected}] $numbers [lindex [split $output \n] end]
} -result {61 1 61 {sweep_done = 61}}

test model-sweep-step "a -40 to -10 dBm step held 20 ns starts and ends at the sweep's -40 dBm level" -body {
    regexp -line {^vout_v = (\S+)$} [sweep model_params.txt +from=-40 +to=-40 +step=1] -> level
    set output [sweep model_params.txt +step_from=-40 +step_to=-10 +hold=20n]
    set rows [regexp -all -inline -line {^time_ns = (\S+)\nvout_v = (\S+)$} $output]
    list [expr {[llength $rows] / 3}] [lindex $rows 1] [expr {abs([lindex $rows 2] - $level) < 1e-6}] \
        [lindex $rows end-1] [expr {abs([lindex $rows end] - $level) < 1e-6}] [lindex [split $output \n] end]
} -result {1200 0.0500 1 60.0000 1 {step_done = 1200}}

test model-sweep-code "a code out of range is refused" -body {
    sweep model_params.txt +lim=8,8,16,8,8
} -returnCodes error -match glob -result "*LIM3_CODE 16 is outside 0 to 15*"

test model-params-missing-keyword "a file without its rterm line fails" -body {
    sweep model_no_rterm.txt
} -returnCodes error -match glob -result "*model_no_rterm.txt: expected keyword rterm, found 'tail_ref'*"

test model-params-short-table "a stage table with a pair fewer than its count fails" -body {
    sweep model_short_table.txt
} -returnCodes error -match glob \
    -result "*model_short_table.txt: found keyword rect where stage5 input 4 of 4 was expected*"

test model-params-long-table "a stage table with a pair more than its count fails" -body {
    sweep model_long_table.txt
} -returnCodes error -match glob -result "*model_long_table.txt: expected keyword rect, found '1'*"

test model-params-tail-count "a tail list of 15 currents fails" -body {
    sweep model_tail_count.txt
} -returnCodes error -match glob -result "*model_tail_count.txt: tail count must be 16, not 15*"

test model-params-not-number "a current written with a unit suffix fails" -body {
    sweep model_not_number.txt
} -returnCodes error -match glob -result "*model_not_number.txt: rect output 3 of 4 is '150u', which is not a number*"

test model-params-no-end "a file without its end line fails" -body {
    sweep model_no_end.txt
} -returnCodes error -match glob -result "*model_no_end.txt: the file ends where keyword end was expected*"

cleanupTests
