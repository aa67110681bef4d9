source [file join [file dirname [info script]] blocks.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set codes [blocks::codes [file join $root trim codes.spice] [blocks::process_index]]
set pins {-55 -50 -45 -40 -35 -30 -25 -20 -15 -10}

set params [blocks::fitted $folder corner $env(SIGNOFF_CORNER) 0]
set vvp [blocks::model $root $folder]
lassign [blocks::law [blocks::sweep $vvp $params $codes -55 -10 5]] model_pins model_vout
lassign [blocks::chain $root $folder $pins] chain_pins chain_vout chain_settling
if {$model_pins ne $chain_pins} {
    error "the model's levels ($model_pins) differ from the chain's ($chain_pins)"
}

# error in dB at the transistors' own slope
set slope [lindex [measure::fit $chain_pins $chain_vout] 0]
if {$slope <= 0} {
    error "the chain's output does not rise"
}
puts [format "chain_mv_per_db = %.3f" [expr {1000 * $slope}]]
puts [format "%8s  %9s  %9s  %8s" Pin/dBm chain/V model/V error/dB]
foreach pin $pins chain $chain_vout model $model_vout {
    puts [format "%8d  %9.5f  %9.5f  %8.3f" $pin $chain $model [expr {($model - $chain) / $slope}]]
}
foreach chain $chain_vout model $model_vout {
    puts [format "error_db = %.4f" [expr {($model - $chain) / $slope}]]
}

# change between the halves of each chain level's window
foreach change $chain_settling {
    puts [format "settle_mv = %.3f" [expr {1000 * $change}]]
}
