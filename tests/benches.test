package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# runs a post script on a case log laid down as run.log in a fresh folder
proc post {script case} {
    global here root env
    set folder [makeDirectory post-[clock microseconds]]
    file copy -force [file join $here cases $case] [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
    try {
        return [exec tclsh [file join $root benches $script] 2>@1]
    } finally {
        file delete -force $folder
    }
}

test law-post "half a dB low everywhere and half a dB high at the top level" -body {
    post law.tcl law_run.log
} -result [join {
    "error_db = -0.500" "error_db = -0.500" "error_db = -0.500" "error_db = -0.500"
    "error_db = -0.500" "error_db = -0.500" "error_db = -0.500" "error_db = 0.500"} \n]

test law-post-short "a reference sweep with a level missing fails" -body {
    post law.tcl law_short.log
} -returnCodes error -match glob -result "*expected 8 levels*"

test slope-post "20 mV/dB less 10 mV, with the last step 20 mV larger" -body {
    post slope.tcl law_run.log
} -result [join {
    "mv_per_db = 20.333" "step_mv = 100.00" "step_mv = 100.00" "step_mv = 100.00" "step_mv = 100.00"
    "step_mv = 100.00" "step_mv = 100.00" "step_mv = 120.00"} \n]

test slope-post-missing "a log with no output levels fails" -body {
    post slope.tcl figures.log
} -returnCodes error -match glob -result "*expected 8 levels*"

cleanupTests
