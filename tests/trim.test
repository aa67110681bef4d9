package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root trim trim.tcl]
source [file join $root benches measure.tcl]

proc cases {name} {
    global here
    set handle [open [file join $here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# a successive-detection staircase: stage gains of 10 dB plus their errors and lsb dB a code from mid-scale, every
# stage output clipped at the limit level, tanh rectifiers at 0.76 of full scale at the clip, REC0 weighted up
# to fill the top segment, and the rectifier currents scaled by the slope code; the clip makes each knee sharp
proc law {options codes} {
    set errors {0 0 0 0 0}
    set lsb 0.1
    set slope_lsb 0.01
    set slope_error 0.0
    set limit -9.5
    dict with options {}

    set gains {}
    foreach error $errors stage {lim1 lim2 lim3 lim4 lim5} {
        lappend gains [expr {10.0 + $error + $lsb * ([dict get $codes $stage] - 8)}]
    }
    set scale [expr {0.2674 * (1.0 + $slope_error) * (1.0 + $slope_lsb * ([dict get $codes slope] - 16))}]

    set text ""
    for {set pin -60} {$pin <= 0} {incr pin} {
        set level $pin
        set sum [expr {1.45 * tanh(pow(10.0, (min($level, $limit) - $limit) / 20.0))}]
        foreach gain $gains {
            set level [expr {$level + $gain}]
            set sum [expr {$sum + tanh(pow(10.0, (min($level, $limit) - $limit) / 20.0))}]
        }
        append text "pin_dbm = $pin\nvout_v = [format %.6f [expr {0.13 + $scale * $sum}]]\n"
    }
    append text "sweep_done = 61\n"
}

proc counted {options codes} {
    incr ::calls
    law $options $codes
}

# the law with its top readings dipping by up to 0.6 mV
proc dipped {options codes} {
    set text [law $options $codes]
    foreach {pin dip} {-2 0.0003 -1 0.0006 0 0.0004} {
        regexp "pin_dbm = $pin\nvout_v = (\\S+)" $text -> volts
        set text [string map [list "pin_dbm = $pin\nvout_v = $volts" \
            "pin_dbm = $pin\nvout_v = [format %.6f [expr {$volts - $dip}]]"] $text]
    }
    return $text
}

# a straight 20 mV/dB line with no knees
proc straight {codes} {
    set text ""
    for {set pin -60} {$pin <= 0} {incr pin} {
        append text "pin_dbm = $pin\nvout_v = [expr {1.4 + 0.02 * ($pin + 10)}]\n"
    }
    append text "sweep_done = 61\n"
}

# the same stages without a clip: each limits as tanh at the limit level and each rectifier reads tanh of its
# input against that level, so the law has no sharp knee
proc soft {options codes} {
    set errors {0 0 0 0 0}
    set lsb 0.1
    set slope_lsb 0.01
    set slope_error 0.0
    set limit -9.5
    dict with options {}
    set top [expr {pow(10, $limit / 20.0)}]
    set scale [expr {0.2674 * (1.0 + $slope_error) * (1.0 + $slope_lsb * ([dict get $codes slope] - 16))}]
    set text ""
    for {set pin -60} {$pin <= 0} {incr pin} {
        set a [expr {pow(10, $pin / 20.0)}]
        set sum [expr {1.45 * tanh($a / $top)}]
        foreach error $errors stage {lim1 lim2 lim3 lim4 lim5} {
            set g [expr {pow(10, (10.0 + $error + $lsb * ([dict get $codes $stage] - 8)) / 20.0)}]
            set a [expr {$top * tanh($g * $a / $top)}]
            set sum [expr {$sum + tanh($a / $top)}]
        }
        append text "pin_dbm = $pin\nvout_v = [format %.6f [expr {0.13 + $scale * $sum}]]\n"
    }
    append text "sweep_done = 61\n"
}

# the real-number model on a parameter file of block runs at tt, with input-referred stage gain errors in dB
# planted by scaling each stage table's inputs
proc planted {errors} {
    global here
    set handle [open [file join $here cases trim_model_tt.txt]]
    set text [read $handle]
    close $handle
    set out ""
    foreach line [split $text \n] {
        if {[regexp {^stage(\d) (\d+) (.*)$} $line -> k n pairs]} {
            set g [expr {pow(10, [lindex $errors $k-1] / 20.0)}]
            set line "stage$k $n [join [lmap {x y} $pairs {list [expr {$x / $g}] $y}]]"
        }
        append out $line \n
    }
    set path [file join [makeDirectory trim-model] planted-[join $errors _].txt]
    set handle [open $path w]
    puts -nonewline $handle $out
    close $handle
    return $path
}

proc model {params codes} {
    global image root
    if {![info exists image]} {
        set image [file join [makeDirectory trim-model] sweep.vvp]
        exec iverilog -g2012 -o $image [file join $root model sweep.sv] [file join $root model moult.sv] 2>@1
    }
    set lims [join [lmap stage {lim1 lim2 lim3 lim4 lim5} {dict get $codes $stage}] ,]
    exec vvp -n $image +params=$params +lim=$lims +slope=[dict get $codes slope] +from=-60 +to=0 +step=1
}

# the law error before and after a trim, printed, and whether the trim lowered it
proc errors {name result} {
    puts [format "%s: law error %.4f dB rms (%.3f dB peak) at mid-scale, %.4f dB rms (%.3f dB peak) trimmed,\
        codes %s" $name [dict get $result error_before_db] [dict get $result peak_before_db] \
        [dict get $result error_after_db] [dict get $result peak_after_db] \
        [lmap stage {lim1 lim2 lim3 lim4 lim5 slope} {dict get $result $stage}]]
    expr {[dict get $result error_after_db] < [dict get $result error_before_db]}
}

proc fitted_slope {options codes} {
    set volts [trim::readings [law $options $codes]]
    set pins {}
    for {set pin -45} {$pin <= -10} {incr pin} {
        lappend pins $pin
    }
    expr {1000 * [lindex [measure::fit $pins [lrange $volts 15 50]] 0]}
}

# codes that make the stage gains equal at their mean and the slope 20 mV/dB with the stage codes found; lim5
# keeps mid-scale when it is held
proc ideal {options lim5 result} {
    set errors {0 0 0 0 0}
    set lsb 0.1
    dict with options {}
    set mean [expr {[tcl::mathop::+ {*}[lrange $errors 0 3]] / 4.0}]
    set codes {}
    foreach error $errors stage {lim1 lim2 lim3 lim4 lim5} {
        if {$stage eq "lim5" && $lim5 eq "held"} {
            lappend codes 8
        } else {
            lappend codes [expr {8 - ($error - $mean) / $lsb}]
        }
    }
    set low [fitted_slope $options [dict replace $result slope 16]]
    set high [fitted_slope $options [dict replace $result slope 17]]
    lappend codes [expr {16 + (20.0 - $low) / ($high - $low)}]
}

# codes further than one LSB from the ideal ones
proc misses {options lim5 result} {
    set found {}
    foreach stage {lim1 lim2 lim3 lim4 lim5 slope} code [ideal $options $lim5 $result] {
        if {abs([dict get $result $stage] - $code) > 1.0} {
            lappend found [format "%s %d against %.2f" $stage [dict get $result $stage] $code]
        }
    }
    return $found
}

proc trimmed {options lim5 {measure law}} {
    misses $options $lim5 [trim::run [list $measure $options]]
}

proc codes {result} {
    lmap stage {lim1 lim2 lim3 lim4 lim5 slope} {dict get $result $stage}
}

# runs the trim as a script on a stand-in model that logs its arguments and prints a case
proc script {case} {
    global root here
    set folder [makeDirectory trim-[clock microseconds]]
    set log [file join $folder args.txt]
    try {
        set output [exec tclsh [file join $root trim trim.tcl] sh -c \
            [format {echo "$@" >> '%s'; cat '%s'} $log [file join $here cases $case]] model]
        set handle [open $log]
        set calls [split [string trim [read $handle]] \n]
        close $handle
        return [list $output [llength $calls] [lindex $calls 0]]
    } finally {
        file delete -force $folder
    }
}

# the trim on the synthetic law

test trim-zero "no stage errors leave every code at mid-scale" -body {
    codes [trim::run {law {}}]
} -result {8 8 8 8 8 16}

test trim-rising "errors rising from LIM1 to LIM5" -body {
    trimmed {errors {-0.4 -0.2 0.0 0.2 0.4}} held
} -result {}

test trim-falling "errors falling from LIM1 to LIM5" -body {
    trimmed {errors {0.4 0.2 0.0 -0.2 -0.4}} held
} -result {}

test trim-mixed "unequal errors of both signs, a slope 6 % high" -body {
    trimmed {errors {0.5 -0.3 0.1 -0.5 0.2} slope_error 0.06} held
} -result {}

test trim-weak-dacs "code steps 40 % below nominal, a slope 6 % high" -body {
    trimmed {errors {0.25 -0.2 0.3 -0.3 0.0} lsb 0.06 slope_lsb 0.006 slope_error 0.06} held
} -result {}

test trim-strong-dacs "code steps 40 % above nominal, a slope 10 % low" -body {
    trimmed {errors {-0.6 0.4 0.2 0.0 0.3} lsb 0.14 slope_lsb 0.014 slope_error -0.1} held
} -result {}

test trim-lim5 "with the law 4 dB higher the knee of REC5 is inside the sweep and LIM5 is trimmed" -body {
    trimmed {errors {0.2 -0.1 0.0 0.1 -0.4} limit -5.5} trimmed
} -result {}

test trim-lim5-weak "LIM5 trimmed with code steps 40 % below nominal" -body {
    trimmed {errors {0.2 -0.1 0.0 0.1 -0.3} limit -5.5 lsb 0.06 slope_lsb 0.014} trimmed
} -result {}

test trim-measured-lsb "code steps 40 % below nominal, where a nominal step would stop LIM1 short" -body {
    trimmed {errors {-0.37 -0.38 -0.34 0.11 -0.03} limit -5.3 lsb 0.06 slope_lsb 0.014 slope_error 0.04} trimmed
} -result {}

test trim-lim5-notes "LIM5 trimmed leaves no note" -body {
    dict get [trim::run {law {errors {0.2 -0.1 0.0 0.1 -0.4} limit -5.5}}] notes
} -result {}

test trim-held "LIM5 is held at mid-scale, and the note says why" -body {
    set result [trim::run {law {errors {0.0 0.0 0.0 0.0 0.5}}}]
    list [dict get $result lim5] [dict get $result notes]
} -result {8 {{LIM5_CODE held at 8: the knee that LIM5 moves belongs one segment (10.0 dB) below the last knee\
    (-49.51 dBm), at -59.51 dBm, which is less than 3 dB inside the sweep}}}

test trim-range "a stage beyond the reach of its code stops at the end of the range with a note" -body {
    set result [trim::run {law {errors {1.2 0.0 0.0 -0.4 0.0}}}]
    list [dict get $result lim1] [dict get $result notes]
} -match glob -result {0 {{LIM5_CODE held*} {LIM1_CODE is at 0 with a segment of 10.* dB against 10.* dB}}}

test trim-calls "a trim makes at most ten sweeps: one at mid-scale, one a stage, the slope's and a last one" -body {
    set calls 0
    trim::run {counted {errors {0.5 -0.3 0.1 -0.5 0.2}}}
    expr {$calls >= 7 && $calls <= 10}
} -result 1

test trim-slope "the slope after the trim is within one LSB of 20 mV/dB" -body {
    expr {abs([dict get [trim::run {law {errors {0.5 -0.3 0.1 -0.5 0.2} slope_error -0.08}}] slope_mv_per_db] - 20.0) < 0.2}
} -result 1

test trim-dip "a top that dips by 0.6 mV changes nothing" -body {
    trimmed {errors {0.3 -0.2 0.1 -0.4 0.0}} held dipped
} -result {}

test trim-garbled "a garbled sweep stops the trim with the reading named" -body {
    trim::run [list apply {{text codes} {return $text}} [cases trim_garbled.txt]]
} -returnCodes error -result "reading 31 (-30 dBm): vout_v is not a number: 0.98.1"

test trim-straight "a straight law, which no stage code changes, keeps the stage codes at mid-scale and trims the slope" -body {
    set result [trim::run straight]
    list [lmap stage {lim1 lim2 lim3 lim4 lim5 slope} {dict get $result $stage}] [dict get $result notes]
} -result {{8 8 8 8 8 16} {}}

# the trim on laws without sharp knees

test trim-soft "the soft law at nominal gains: the trim lowers its error" -body {
    errors soft [trim::run {soft {}}]
} -result 1

test trim-soft-lim2 "LIM2 0.43 dB high: its code falls about 4 codes against the nominal law's trim" -body {
    set nominal [dict get [trim::run {soft {}}] lim2]
    set result [trim::run {soft {errors {0 0.43 0 0 0}}}]
    errors soft-lim2 $result
    set moved [expr {[dict get $result lim2] - $nominal}]
    expr {$moved <= -3 && $moved >= -5 ? "moved" : "moved $moved"}
} -result moved

test trim-soft-lim3 "LIM3 0.43 dB low: its code rises about 4 codes against the nominal law's trim" -body {
    set nominal [dict get [trim::run {soft {}}] lim3]
    set result [trim::run {soft {errors {0 0 -0.43 0 0}}}]
    errors soft-lim3 $result
    set moved [expr {[dict get $result lim3] - $nominal}]
    expr {$moved >= 3 && $moved <= 5 ? "moved" : "moved $moved"}
} -result moved

test trim-soft-planted "errors of +0.5, -0.4, +0.3, -0.5 and +0.4 dB: the trim lowers the law error" -body {
    errors soft-planted [trim::run {soft {errors {0.5 -0.4 0.3 -0.5 0.4}}}]
} -result 1

test trim-model "the model at tt: the trim lowers the law error" -body {
    errors model [trim::run [list model [planted {0 0 0 0 0}]]]
} -result 1

test trim-model-planted "the model at tt with +0.5, -0.4, +0.3, -0.5 and +0.4 dB on the stages: the trim lowers the error" -body {
    errors model-planted [trim::run [list model [planted {0.5 -0.4 0.3 -0.5 0.4}]]]
} -result 1

test trim-model-two "the model at tt with +0.8 dB on LIM1 and -0.8 dB on LIM4: the trim lowers the error" -body {
    errors model-two [trim::run [list model [planted {0.8 0 0 -0.8 0}]]]
} -result 1

test trim-garbled-middle "a sweep garbled in the middle of the trim stops it with the reading named" -body {
    set calls 0
    trim::run [list apply {{codes} {
        incr ::calls
        set text [soft {} $codes]
        if {$::calls == 4} {
            set text [string map {"pin_dbm = -30\nvout_v = " "pin_dbm = -30\nvout_v = 0.9x"} $text]
        }
        return $text
    }}]
} -returnCodes error -match glob -result "reading 31 (-30 dBm): vout_v is not a number: 0.9x*"

# sweeps read from the cases

test readings-law "a whole sweep gives its 61 readings" -body {
    set volts [trim::readings [cases trim_law.txt]]
    list [llength $volts] [lindex $volts 0] [lindex $volts end]
} -result {61 0.441467 1.443544}

test readings-flat-ends "flat ends that dip below -50 dBm and above -10 dBm pass" -body {
    llength [trim::readings [cases trim_flat_ends.txt]]
} -result 61

test readings-missing "a missing level fails at the reading after the gap" -body {
    trim::readings [cases trim_missing.txt]
} -returnCodes error -result "reading 24 is at -36 dBm, expected -37 dBm (1 dB steps from -60 dBm)"

test readings-garbled "a reading that is not a number fails" -body {
    trim::readings [cases trim_garbled.txt]
} -returnCodes error -result "reading 31 (-30 dBm): vout_v is not a number: 0.98.1"

test readings-nan "nan is not a reading" -body {
    trim::readings [string map {"vout_v = 1.052082" "vout_v = nan"} [cases trim_law.txt]]
} -returnCodes error -match glob -result "*vout_v is not a number: nan"

test readings-truncated "a sweep cut short fails" -body {
    trim::readings [cases trim_truncated.txt]
} -returnCodes error -result "the sweep ends after 40 readings, expected 61 from -60 to 0 dBm"

test readings-step5 "a sweep in 5 dB steps fails at its second reading" -body {
    trim::readings [cases trim_step5.txt]
} -returnCodes error -result "reading 2 is at -55 dBm, expected -59 dBm (1 dB steps from -60 dBm)"

test readings-shallow "a rise under 10 mV a step inside -50 to -10 dBm fails" -body {
    trim::readings [cases trim_shallow.txt]
} -returnCodes error -result "VOUT rises 6.0 mV from -34 to -33 dBm (readings 27 and 28), less than 10 mV"

test readings-no-done "a sweep without sweep_done fails" -body {
    trim::readings [string map {"sweep_done = 61" ""} [cases trim_law.txt]]
} -returnCodes error -result "the sweep has no sweep_done line"

test readings-done-count "a sweep_done count that disagrees fails" -body {
    trim::readings [string map {"sweep_done = 61" "sweep_done = 60"} [cases trim_law.txt]]
} -returnCodes error -result "sweep_done = 60, but the sweep holds 61 readings"

test readings-no-vout "a level without its reading fails" -body {
    trim::readings [string map {"vout_v = 1.052082\n" ""} [cases trim_law.txt]]
} -returnCodes error -result "reading 31 (-30 dBm) has no vout_v"

# the trim as a script

test script-run "the script passes the codes and the sweep to the model and prints the codes" -body {
    lassign [script trim_law.txt] output calls first
    list [lrange [split $output \n] 0 5] [regexp {\nslope_mv_per_db = 20\.00\d\n} $output] $calls $first
} -result {{{lim1_code = 8} {lim2_code = 8} {lim3_code = 8} {lim4_code = 8} {lim5_code = 8} {slope_code = 16}} 1 7\
    {+lim=8,8,8,8,8 +slope=16 +from=-60 +to=0 +step=1}}

test script-garbled "the script exits with the message on a garbled sweep" -body {
    script trim_garbled.txt
} -returnCodes error -result "trim failed: reading 31 (-30 dBm): vout_v is not a number: 0.98.1"

test script-model-fails "the script exits when the model fails" -body {
    exec tclsh [file join $root trim trim.tcl] sh -c {exit 3}
} -returnCodes error -match glob -result "trim failed: *"

cleanupTests
