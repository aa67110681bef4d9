source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] .. trim trim.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set committed [blocks::codes [file join $root trim codes.spice] [blocks::process_index]]

# the production trim at 27 C and 3.3 V on the model of this process
set params [blocks::fitted $folder reference $env(SIGNOFF_CORNER) 1]
set vvp [blocks::model $root $folder]
proc measure_model {vvp params codes} {
    blocks::sweep $vvp $params $codes -60 0 1
}
set result [trim::run [list measure_model $vvp $params]]

set stale 0
foreach name {lim1 lim2 lim3 lim4 lim5 slope} {
    set code [dict get $result $name]
    puts "${name}_code = $code"
    if {$code != [dict get $committed $name]} {
        puts "stale: ${name}_code is $code, trim/codes.spice holds [dict get $committed $name]"
        incr stale
    }
}
puts [format "slope_mv_per_db = %.3f" [dict get $result slope_mv_per_db]]
puts "knees: [join [lmap knee [dict get $result knees] {format %.2f $knee}] {, }] dBm"
foreach note [dict get $result notes] {
    puts "trim: $note"
}
puts "stale_codes = $stale"
