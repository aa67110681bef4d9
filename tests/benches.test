package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# runs a post script in a fresh folder holding the given files, as {name text ...}
proc post_on {script files} {
    global root env
    set folder [makeDirectory post-[clock microseconds]]
    foreach {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join $root benches $script] 2>@1]
    } finally {
        file delete -force $folder
    }
}

# runs a post script on a case log laid down as run.log
proc post {script case} {
    global here
    set handle [open [file join $here cases $case]]
    set text [read $handle]
    close $handle
    post_on $script [list run.log $text]
}

# wrdata rows of a -40 to -10 dBm step at 20 ns and back at 50 ns, 50 ps apart, with bumps on the output as
# {from to volts}; the output is 0.6 V low and 1.2 V high
proc step_wave {bumps {rows 1601}} {
    set text ""
    for {set i 0} {$i < $rows} {incr i} {
        set t [expr {$i * 50e-12}]
        if {$t < 20e-9 || $t >= 50.1e-9} {
            set v 0.6
        } else {
            set v 1.2
        }
        if {$t < 20e-9} {
            set p -40.0
        } elseif {$t < 20.1e-9} {
            set p [expr {-40.0 + 30.0 * ($t - 20e-9) / 0.1e-9}]
        } elseif {$t < 50e-9} {
            set p -10.0
        } elseif {$t < 50.1e-9} {
            set p [expr {-10.0 - 30.0 * ($t - 50e-9) / 0.1e-9}]
        } else {
            set p -40.0
        }
        foreach {from to size} $bumps {
            if {$t >= $from && $t < $to} {
                set v [expr {$v + $size}]
            }
        }
        append text [format " %.6e %.9e %.6e %.6e\n" $t $v $t $p]
    }
    return $text
}

set law_settling [join {
    "settle_mv = 0.200" "settle_mv = 0.200" "settle_mv = 0.200" "settle_mv = 4.000" "settle_mv = 0.200"
    "settle_mv = 0.200" "settle_mv = 0.200" "settle_mv = 0.200" "settle_mv = 0.000" "settle_mv = 0.000"
    "settle_mv = 0.000" "settle_mv = 0.000" "settle_mv = 0.000" "settle_mv = 0.300" "settle_mv = 0.000"
    "settle_mv = 0.000"} \n]

test law-post "half a dB low and half a dB high at the top, 20.333 mV/dB, a level still moving 4 mV" -body {
    post law.tcl law_run.log
} -result [join [list {*}{
    "error_db = -0.500" "error_db = -0.500" "error_db = -0.500" "error_db = -0.500"
    "error_db = -0.500" "error_db = -0.500" "error_db = -0.500" "error_db = 0.500"
    "mv_per_db = 20.333" "step_mv = 100.00" "step_mv = 100.00" "step_mv = 100.00" "step_mv = 100.00"
    "step_mv = 100.00" "step_mv = 100.00" "step_mv = 120.00"} $law_settling] \n]

test law-post-reference "at 27 C and 3.3 V the corner sweep is its own reference" -body {
    post law.tcl law_tt.log
} -match regexp -result "^[join [list {*}[lrepeat 8 {error_db = -?0\.000}] {mv_per_db = 20\.000} \
    {*}[lrepeat 7 {step_mv = 100\.00}] {*}[lrepeat 8 {settle_mv = 0\.600}]] \n]\$"

test law-post-short "a reference sweep with a level missing fails" -body {
    post law.tcl law_short.log
} -returnCodes error -match glob -result "*expected 8 levels of ref_vout_v*"

test law-post-hot-reference "a reference sweep that ran at 125 C fails" -body {
    post law.tcl law_hot_reference.log
} -returnCodes error -match glob -result "*not at 27 C and 3.3 V*"

test law-post-cold-corner "a corner away from 27 C with no reference sweep fails" -body {
    post law.tcl law_tt_cold.log
} -returnCodes error -match glob -result "*not at 27 C and 3.3 V*"

test law-post-missing "a log with no output levels fails" -body {
    post law.tcl figures.log
} -returnCodes error -match glob -result "*missing*"

test step-post "a 6 mV bump after the rise and a 4 mV dip after the fall read 0.3 and 0.2 dB" -body {
    post_on step.tcl [list step.txt [step_wave {22e-9 28e-9 0.05 32e-9 36e-9 0.006 62e-9 65e-9 -0.004}]]
} -result "settle_db = 0.300\nsettle_db = 0.200"

test step-post-early "a bump within 10 ns of the step is left out" -body {
    post_on step.tcl [list step.txt [step_wave {52e-9 58e-9 -0.1}]]
} -result "settle_db = 0.000\nsettle_db = 0.000"

test step-post-missing "a run that wrote no waveform fails" -body {
    post_on step.tcl {}
} -returnCodes error -match glob -result "*step.txt*"

test step-post-garbled "a garbled waveform row fails" -body {
    post_on step.tcl [list step.txt "[step_wave {}] 8.0e-08 nan 8.0e-08 -40\n"]
} -returnCodes error -match glob -result "*not a number*"

test step-post-cut "a run cut before the fall fails" -body {
    post_on step.tcl [list step.txt [step_wave {} 900]]
} -returnCodes error -match glob -result "*expected a rise and a fall*"

set intercept_result [join [list {*}{
    "cold_error_mv = 6.00" "hot_error_mv = -4.00" "balance_db = -0.250" "present_mv_per_k = 0.3100"
    "change_mv_per_k = 0.0606" "coefficient_mv_per_k = 0.3706"} {*}[lrepeat 12 "settle_mv = 0.200"]] \n]

test intercept-post "cold 6 mV high and hot 4 mV low on average against a 20 mV/dB line, 0.31 mV/K drawn" -body {
    post intercept.tcl intercept_run.log
} -result $intercept_result

test intercept-post-order "the ends are found by temperature, whatever the order of the runs" -body {
    post intercept.tcl intercept_swapped.log
} -result $intercept_result

test intercept-post-moving "a level whose window halves differ by 3 mV reads 3 mV" -body {
    set handle [open [file join $here cases intercept_run.log]]
    set text [string map {"early_v = 0.899900" "early_v = 0.898500" "late_v = 0.900100" "late_v = 0.901500"} [read $handle]]
    close $handle
    lrange [split [post_on intercept.tcl [list run.log $text]] \n] 6 end
} -result [list {*}[lrepeat 1 "settle_mv = 0.200"] "settle_mv = 3.000" {*}[lrepeat 10 "settle_mv = 0.200"]]

test intercept-post-unsettled-missing "a run that printed no window halves fails" -body {
    set handle [open [file join $here cases intercept_run.log]]
    set text [regsub -all -line {^late_v = .*$} [read $handle] ""]
    close $handle
    post_on intercept.tcl [list run.log $text]
} -returnCodes error -match glob -result "*late_v is missing*"

test intercept-post-short "a hot run with a level missing fails" -body {
    post intercept.tcl intercept_short.log
} -returnCodes error -match glob -result "*expected three runs*"

test intercept-post-garbled "a garbled temperature fails" -body {
    set handle [open [file join $here cases intercept_run.log]]
    set text [string map {"temp_c = 125" "temp_c = 1.2.5"} [read $handle]]
    close $handle
    post_on intercept.tcl [list run.log $text]
} -returnCodes error -match glob -result "*temp_c is not a number*"

test intercept-post-no-intercept "a run that printed no intercept voltage fails" -body {
    set handle [open [file join $here cases intercept_run.log]]
    set text [string map {"intercept_v = 0.12348\n" ""} [read $handle]]
    close $handle
    post_on intercept.tcl [list run.log $text]
} -returnCodes error -match glob -result "*2 intercepts*"

test intercept-post-no-reference "runs with none at 27 C fail" -body {
    set handle [open [file join $here cases intercept_run.log]]
    set text [string map {"temp_c = 27" "temp_c = 60"} [read $handle]]
    close $handle
    post_on intercept.tcl [list run.log $text]
} -returnCodes error -match glob -result "*below, at and above 27 C*"

cleanupTests
