source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] .. trim trim.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set codes [blocks::codes [file join $root trim codes.spice] [blocks::process_index]]
set vvp [blocks::model $root $folder]

# the corner, and the line of the same process at 27 C and 3.3 V
set params [blocks::fitted $folder corner $env(SIGNOFF_CORNER) 0]
lassign [blocks::law [blocks::sweep $vvp $params $codes -55 -10 1]] pins vout
if {[blocks::at_reference]} {
    set ref_params $params
    set ref_vout $vout
} else {
    set ref_params [blocks::fitted $folder reference $env(SIGNOFF_CORNER) 1]
    lassign [blocks::law [blocks::sweep $vvp $ref_params $codes -55 -10 1]] ref_pins ref_vout
    if {$ref_pins ne $pins} {
        error "the reference sweep's levels differ from the corner's"
    }
}

set errors [measure::law_error $pins $vout $pins $ref_vout]
puts [format "%8s  %9s  %9s  %8s" Pin/dBm VOUT/V ref/V error/dB]
foreach pin $pins v $vout ref $ref_vout error $errors {
    puts [format "%8d  %9.5f  %9.5f  %8.3f" $pin $v $ref $error]
}
foreach error $errors {
    puts [format "error_db = %.4f" $error]
}

# the production trim at 27 C and 3.3 V on the model of this process, from the same reference block runs
proc measure_model {vvp params codes} {
    blocks::sweep $vvp $params $codes -60 0 1
}
set result [trim::run [list measure_model $vvp $ref_params]]
set stale 0
foreach name {lim1 lim2 lim3 lim4 lim5 slope} {
    set code [dict get $result $name]
    puts "${name}_code = $code"
    if {$code != [dict get $codes $name]} {
        puts "stale: ${name}_code is $code, trim/codes.spice holds [dict get $codes $name]"
        incr stale
    }
}
puts [format "slope_mv_per_db = %.3f" [dict get $result slope_mv_per_db]]
foreach name {error_before_db error_after_db peak_before_db peak_after_db} {
    puts [format "trim_$name = %.4f" [dict get $result $name]]
}
foreach note [dict get $result notes] {
    puts "trim: $note"
}
puts "stale_codes = $stale"
