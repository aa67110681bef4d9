# device sizes in um, nmos as {w l ng}
set term_w 6
set term_l 41.7
set input_cap 20
set input_res_w 0.5
set input_res_l 20
set coupling_cap 40
set base_w 0.5
set base_l 147
set load_w 1
set load_l 54.5
set follower_cascode {32 0.45 16}
set follower_source {32 1 16}
set rectifier_cascode {24 0.45 12}
set rectifier_source {24 1 12}
set stages 5

set here [file dirname [file normalize [info script]]]
set pdk $env(PDK_ROOT)/ihp-sg13g2
set env(KLAYOUT_PATH) $pdk/libs.tech/klayout

# drawing helpers
proc snap {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vbar {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# cuts go in last, so that no later metal is painted over a contact
set cuts {}
set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}}

proc cut {layer x y {padx 0.05} {pady 0.05}} {
    global cuts metals
    set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
    foreach metal [dict get $metals $layer] {
        set grow [expr {$metal eq "metal6" ? 1.0 - $half : 0}]
        rect $metal [expr {$x - $half - max($padx, $grow)}] [expr {$y - $half - max($pady, $grow)}] \
            [expr {$x + $half + max($padx, $grow)}] [expr {$y + $half + max($pady, $grow)}]
    }
    lappend cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc cut_area {layer x1 y1 x2 y2} {
    global cuts metals
    foreach metal [dict get $metals $layer] { rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] }
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { cut via$level $x $y 0.1 0.1 }
}

proc place {cell x y {orient ""}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# kit cells and pcells, one klayout run each
proc kit_cell {name arguments} {
    global here
    exec klayout -zz {*}$arguments -rd name=$name -rd out=$name.gds -r $here/pcell.py 2>@1
    gds read $name.gds
}

proc pcell {name cell params} { kit_cell $name [list -rd cell=$cell -rd params=$params] }

gds readonly true
kit_cell npn13G2 [list -rd library=$pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds -rd cell=npn13G2]
pcell term rsil "w=${term_w}u l=${term_l}u"
pcell input_cap cmim "w=${input_cap}u l=${input_cap}u"
pcell input_res rppd "w=${input_res_w}u l=${input_res_l}u b=0"
pcell coupling_cap cmim "w=${coupling_cap}u l=${coupling_cap}u"
pcell base_res rsil "w=${base_w}u l=${base_l}u"
pcell load_res rsil "w=${load_w}u l=${load_l}u"

# hv nmos from magic's generator with guard ring, gate taps at both ends joined in metal2,
# drain and source buses in metal2 across the fingers
proc nmos {size} {
    lassign $size w l ng
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w [expr {double($w) / $ng}] l $l nf $ng \
        guard 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 100]
    set pitch [expr {$l + 0.38}]
    set finger [expr {double($w) / $ng}]
    dict create cell $cell l $l ng $ng pitch $pitch finger $finger \
        half [expr {($ng * $pitch + 0.3) / 2.0}] top [expr {$finger / 2.0}]
}

foreach device {follower_cascode follower_source rectifier_cascode rectifier_source} {
    set mos($device) [nmos [set $device]]
}

proc nmos_extent {device} { expr {[dict get $device half] + 0.68} }

# place one nmos centred at (x, y); returns the y of its drain and source buses and of its top gate bar
proc nmos_at {device x y} {
    dict with device {}
    place $cell $x $y
    set drain [expr {$y + $finger / 4.0}]
    set source [expr {$y - $finger / 4.0}]
    set first [expr {$x - $ng * $pitch / 2.0}]
    set last [expr {$x + $ng * $pitch / 2.0}]
    hbar metal2 [expr {$first - 0.15}] [expr {$last + 0.15}] $drain 0.3
    hbar metal2 [expr {$first - 0.15}] [expr {$last + 0.15}] $source 0.3
    for {set k 0} {$k <= $ng} {incr k} {
        cut via1 [expr {$first + $k * $pitch}] [expr {$k % 2 == 0 ? $drain : $source}] 0.03 0.05
    }
    foreach sign {1 -1} {
        rect metal2 [expr {$first + $pitch / 2.0 - $l / 2.0}] [expr {$y + $sign * ($top + 0.075)}] \
            [expr {$last - $pitch / 2.0 + $l / 2.0}] [expr {$y + $sign * ($top + 0.365)}]
    }
    list $drain $source [expr {$y + $top + 0.075}]
}

# cascode over source device: gates to their tracks, source to the rail and the link between them
# in a metal2 channel beside the column; returns the y of the cascode drain bus
proc nmos_column {low up x side track_low track_up} {
    global y_low y_up rail
    lassign [nmos_at $low $x $y_low] drain source gate
    lassign [nmos_at $up $x $y_up] up_drain up_source up_gate
    foreach device [list $low $up] bar [list $gate $up_gate] track [list $track_low $track_up] {
        set tap [expr {$x + $side * [dict get $device pitch] / 2.0}]
        vbar metal2 $tap $bar [expr {$track + 0.15}] 0.3
        cut via2 $tap $track
    }
    set channel [expr {$x + $side * ([dict get $low half] + 1.74)}]
    foreach y [list $drain $source $up_source] { extend_bus $y $x $low $channel }
    vbar metal2 $channel [expr {$rail - 0.5}] [expr {$source + 0.15}] 0.6
    vbar metal2 $channel [expr {$drain - 0.15}] [expr {$up_source + 0.15}] 0.6

    set outer [expr {[dict get $low half] + 0.44}]
    rect metal1 [expr {$x - $outer}] [expr {$rail - 0.5}] [expr {$x + $outer}] [expr {$y_low - [dict get $low top] - 0.59}]
    set outer [expr {min([dict get $low half], [dict get $up half]) + 0.44}]
    rect metal1 [expr {$x - $outer}] [expr {$y_low + [dict get $low top] + 0.59}] \
        [expr {$x + $outer}] [expr {$y_up - [dict get $up top] - 0.59}]
    return $up_drain
}

proc extend_bus {y x device to} {
    set edge [expr {[dict get $device ng] * [dict get $device pitch] / 2.0 + 0.15}]
    hbar metal2 [expr {min($x - $edge, $to - 0.3)}] [expr {max($x + $edge, $to + 0.3)}] $y 0.3
}

# npn13G2 unit centred at (x, y): collector and base taps in metal2 to the given bus heights
set pitch 6.7

proc npn_at {x y collector base} {
    place npn13G2 $x $y
    cut via1 $x [expr {$y + 1.15}]
    vbar metal2 $x [expr {$y + 1.0}] [expr {$collector + 0.15}] 0.3
    cut via2 $x $collector
    cut via1 $x [expr {$y - 1.16}]
    vbar metal2 $x [expr {$base - 0.15}] [expr {$y - 1.31}] 0.3
    cut via2 $x $base
    foreach dx {-0.5 0 0.5} { cut via2 [expr {$x + $dx}] $y }
}

# dummy unit: collector, base and emitter shorted and taken to the vss rail in metal4
proc npn_dummy {x y} {
    place npn13G2 $x $y
    cut via1 $x [expr {$y + 1.15}]
    cut via1 $x [expr {$y - 1.16}]
    vbar metal2 $x [expr {$y - 1.31}] [expr {$y + 1.3}] 0.3
    stack $x $y 2 4
    vbar metal4 $x $y 0 0.4
}

# vertical levels
set rail 5.0
set finger_low [expr {max([dict get $mos(follower_source) finger], [dict get $mos(rectifier_source) finger])}]
set finger_up [expr {max([dict get $mos(follower_cascode) finger], [dict get $mos(rectifier_cascode) finger])}]
set y_low [expr {$rail + 0.5 + $finger_low / 2.0 + 1.01}]
set track_nb [expr {$y_low + $finger_low / 2.0 + 1.6}]
set track_sb [expr {$track_nb + 0.9}]
set y_up [expr {$track_sb + 0.55 + $finger_up / 2.0 + 1.01}]
set track_nc [expr {$y_up + $finger_up / 2.0 + 1.6}]
set track_sc [expr {$track_nc + 0.9}]
set bus_inn [expr {$track_sc + 2.0}]
set bus_inp [expr {$bus_inn + 2.0}]
set y_rect [expr {$bus_inp + 4.6}]
set bus_spare [expr {$y_rect + 5.0}]
set bus_sumin [expr {$y_rect + 7.0}]
set bus_bn [expr {$bus_sumin + 2.5}]
set base_bn [expr {$bus_bn + 1.5}]
set bus_vb [expr {$bus_bn + 3.0}]
set base_bp [expr {$bus_bn + 4.5}]
set bus_bp [expr {$bus_bn + 6.0}]
set y_pair [expr {$bus_bp + 4.5}]
set bus_ca [expr {$y_pair + 5.0}]
set bus_cb [expr {$y_pair + 7.0}]
set jog_n [expr {$y_pair + 8.5}]
set jog_p [expr {$y_pair + 10.3}]
set y_follower [expr {$y_pair + 12.1}]
set load_bottom [expr {$y_pair + 10.1}]
set cap_bottom [expr {$y_follower + 3.6}]
set line_p [expr {$cap_bottom + $coupling_cap / 2.0}]
set line_n [expr {$cap_bottom + $coupling_cap + 3.0}]
set vdd_bottom [expr {$load_bottom + $load_l + 1.4}]
set top [expr {max($vdd_bottom + 5.0, $line_n + 2.0)}]

# horizontal pitch
set tile [expr {ceil(max($base_l + 9.0, 20 * $pitch + 8.0))}]
set width [expr {($stages + 1) * $tile}]
set gap 2.3
set sink_half [expr {max([nmos_extent $mos(follower_cascode)], [nmos_extent $mos(follower_source)])}]
set rect_half [expr {max([nmos_extent $mos(rectifier_cascode)], [nmos_extent $mos(rectifier_source)])}]
set sink_offset [expr {$gap / 2.0 + $sink_half}]
set rect_offset [expr {$sink_offset + $sink_half + $gap + $rect_half}]

load core

# rectifier: row of 18 units between dummies, each output unit in the middle of its eight
proc rectifier_at {x0} {
    global tile pitch y_rect bus_inp bus_inn bus_spare bus_sumin track_sb track_sc mos rect_offset
    set xc [expr {$x0 + $tile / 2.0}]
    set unit {}
    for {set k 0} {$k < 20} {incr k} { lappend unit [expr {$xc + ($k - 9.5) * $pitch}] }

    npn_dummy [lindex $unit 0] $y_rect
    npn_dummy [lindex $unit 19] $y_rect
    for {set k 1} {$k <= 18} {incr k} {
        set output [expr {$k == 5 || $k == 14}]
        set on_inp [expr {($k < 10) != $output}]
        npn_at [lindex $unit $k] $y_rect [expr {$output ? $bus_sumin : $bus_spare}] [expr {$on_inp ? $bus_inp : $bus_inn}]
    }
    foreach {first last} {1 9 10 18} {
        hbar metal3 [expr {[lindex $unit $first] - 0.95}] [expr {[lindex $unit $last] + 0.95}] $y_rect 0.6
    }
    set left [expr {[lindex $unit 1] - 0.5}]
    set right [expr {[lindex $unit 18] + 0.5}]
    hbar metal3 $left $right $bus_inp 0.3
    hbar metal3 $left $right $bus_inn 0.3

    # sinks, emitter pair a on the left; emitters up in metal4 at a unit boundary
    foreach side {-1 1} {
        set x [expr {$xc + $side * $rect_offset}]
        set drain [nmos_column $mos(rectifier_source) $mos(rectifier_cascode) $x $side $track_sb $track_sc]
        set target [expr {$x - $side * 2.5}]
        set boundary [expr {$xc + round(($target - $xc) / $pitch) * $pitch}]
        extend_bus $drain $x $mos(rectifier_cascode) $boundary
        stack $boundary $drain 2 4
        vbar metal4 $boundary $drain $y_rect 0.4
        cut via3 $boundary $y_rect
    }
}

# limiter: pair of 16 interdigitated units between dummies, loads and followers above,
# base resistors and coupling caps, follower sinks in the bottom rows
proc limiter_at {x0 stage} {
    global tile pitch y_pair y_follower bus_bp bus_bn bus_ca bus_cb bus_vb base_bp base_bn jog_n jog_p
    global bus_inp bus_inn track_nb track_nc cap_bottom coupling_cap load_bottom load_l load_w
    global base_l base_w vdd_bottom top mos sink_offset stages line_p line_n
    set xc [expr {$x0 + $tile / 2.0}]

    # pair row
    set unit {}
    for {set k 0} {$k < 18} {incr k} { lappend unit [expr {$xc + ($k - 8.5) * $pitch}] }
    npn_dummy [lindex $unit 0] $y_pair
    npn_dummy [lindex $unit 17] $y_pair
    for {set k 1} {$k <= 16} {incr k} {
        if {$k % 2} { npn_at [lindex $unit $k] $y_pair $bus_ca $bus_bp } else { npn_at [lindex $unit $k] $y_pair $bus_cb $bus_bn }
    }
    hbar metal3 [expr {[lindex $unit 1] - 0.95}] [expr {[lindex $unit 16] + 0.95}] $y_pair 0.6

    # base resistors, mirrored about the vb bus
    set origin [expr {$xc - $base_l / 2.0}]
    set left [expr {$origin - 0.2}]
    set right [expr {$origin + $base_l + 0.2}]
    place base_res $origin [expr {$base_bp + $base_w / 2.0}] 90
    place base_res $origin [expr {$base_bn + $base_w / 2.0}] 90
    foreach {y bus} [list $base_bp $bus_bp $base_bn $bus_bn] {
        cut via1 $left $y 0.03 0.05
        vbar metal2 $left $y $bus 0.3
        cut via2 $left $bus
        cut via1 $right $y 0.03 0.05
        vbar metal2 $right $y $bus_vb 0.3
    }
    cut via2 $right $bus_vb
    set bus_end [expr {[lindex $unit 16] + 0.5}]
    hbar metal3 [expr {$left - 0.3}] $bus_end $bus_bp 0.3
    hbar metal3 [expr {$left - 0.3}] $bus_end $bus_bn 0.3
    set follower_end [expr {max([lindex $unit 16], $xc + 8 * $pitch) + 0.5}]
    hbar metal3 [expr {[lindex $unit 1] - 0.5}] $follower_end $bus_ca 0.3
    hbar metal3 [expr {[lindex $unit 1] - 0.5}] $follower_end $bus_cb 0.3

    # coupling caps, top plate in from the previous stage, bottom plate down to the base bus
    set c1 [expr {$x0 + 2.6}]
    set c2 [expr {$c1 + $coupling_cap + 1.8}]
    place coupling_cap $c1 $cap_bottom
    place coupling_cap $c2 $cap_bottom
    foreach {x bus} [list [expr {$c1 + $coupling_cap / 4.0}] $bus_bp [expr {$c2 + $coupling_cap / 4.0}] $bus_bn] {
        rect metal5 [expr {$x - 0.5}] [expr {$cap_bottom - 1.6}] [expr {$x + 0.5}] [expr {$cap_bottom - 0.5}]
        cut via4 $x [expr {$cap_bottom - 1.2}]
        vbar metal4 $x [expr {$cap_bottom - 1.2}] $bus 0.4
        cut via3 $x $bus
    }

    # tail to the top edge, between the caps
    set tail_x [expr {$c1 + $coupling_cap + 0.9}]
    cut via3 $tail_x $y_pair
    vbar metal4 $tail_x $y_pair $top 0.6
    pin T$stage metal4 [expr {$tail_x - 0.3}] [expr {$top - 0.6}] [expr {$tail_x + 0.3}] $top

    # loads, mirrored about the follower group centre
    foreach {x bus} [list [expr {$xc + 6 * $pitch - 1.5}] $bus_ca [expr {$xc + 6 * $pitch + 1.5}] $bus_cb] {
        place load_res [expr {$x - $load_w / 2.0}] $load_bottom
        rect metal1 [expr {$x - $load_w / 2.0 + 0.02}] [expr {$load_bottom + $load_l + 0.07}] \
            [expr {$x + $load_w / 2.0 - 0.02}] [expr {$vdd_bottom + 0.5}]
        cut via1 $x [expr {$load_bottom - 0.2}]
        vbar metal2 $x [expr {$bus - 0.15}] [expr {$load_bottom - 0.2}] 0.3
        cut via2 $x $bus
    }

    # followers: the n pair on the left, the p pair on the right
    foreach {first bus jog drop mid} [list 4 $bus_ca $jog_n [expr {$xc - 1.5 * $pitch}] [expr {$xc + 4.5 * $pitch}] \
                                          7 $bus_cb $jog_p [expr {$xc + 1.5 * $pitch}] [expr {$xc + 7.5 * $pitch}]] {
        foreach k [list $first [expr {$first + 1}]] {
            npn_at [expr {$xc + $k * $pitch}] $y_follower [expr {$vdd_bottom + 0.5}] $bus
        }
        hbar metal3 [expr {$mid - $pitch / 2.0 - 0.95}] [expr {$mid + $pitch / 2.0 + 0.95}] $y_follower 0.6
        cut via2 $mid $y_follower
        vbar metal2 $mid [expr {$jog - 0.15}] [expr {$y_follower + 0.15}] 0.3
        cut via2 $mid $jog
        hbar metal3 [expr {$drop - 0.2}] [expr {$mid + 0.2}] $jog 0.6
        cut via3 $drop $jog
        lappend outputs $mid $drop
    }
    lassign $outputs n_mid n_drop p_mid p_drop

    # outputs down to the rectifier inputs and the sinks
    cut via3 $n_drop $bus_inn
    cut via3 $p_drop $bus_inp

    # sinks: the n side on the left
    foreach side {-1 1} drop [list $n_drop $p_drop] jog [list $jog_n $jog_p] {
        set x [expr {$xc + $side * $sink_offset}]
        set drain [nmos_column $mos(follower_source) $mos(follower_cascode) $x $side $track_nb $track_nc]
        extend_bus $drain $x $mos(follower_cascode) $drop
        vbar metal4 $drop $drain $jog 0.4
        stack $drop $drain 2 4
    }

    # outputs up to the next stage in topmetal1: p into c1 at mid height, n over c1 into c2
    if {$stage < $stages} {
        set next [expr {$x0 + $tile}]
        foreach {mid line} [list $n_mid $line_n $p_mid $line_p] {
            set riser [expr {$y_follower + 5.0}]
            cut via3 $mid $y_follower
            vbar metal4 $mid $y_follower $riser 0.4
            cut via4 $mid $riser
            cut via5 $mid $riser
            vbar metal6 $mid [expr {$riser - 1.0}] [expr {$line + 1.0}] 2.0
        }
        hbar metal6 [expr {$p_mid - 1.0}] [expr {$next + 4.6}] $line_p 2.0
        next_n_line [expr {$n_mid - 1.0}] $next
    }
}

# n line over c1 of the stage at x0, down into its c2
proc next_n_line {from x0} {
    global line_n coupling_cap cap_bottom
    set drop [expr {$x0 + 2.6 + $coupling_cap + 1.8 + $coupling_cap / 2.0}]
    hbar metal6 $from [expr {$drop + 1.0}] $line_n 2.0
    vbar metal6 $drop [expr {$cap_bottom + $coupling_cap - 2.0}] [expr {$line_n + 1.0}] 2.0
}

# input block: rfin line, termination, rec0 coupling and bias resistors
proc input_block {} {
    global tile line_p line_n term_w term_l input_cap input_res_l input_res_w bus_inp bus_inn

    hbar metal6 0 [expr {$tile + 4.6}] $line_p 2.0
    pin RFIN metal6 0 [expr {$line_p - 1.0}] 1.0 [expr {$line_p + 1.0}]

    # termination, along the line
    set origin [expr {$tile - 9.0 - $term_l - 0.2}]
    place term $origin [expr {$line_p + $term_w / 2.0}] 90
    set half [expr {$term_w / 2.0 - 0.2}]
    set x [expr {$origin - 0.2}]
    cut_area via1 [expr {$x - 0.1}] [expr {$line_p - $half}] [expr {$x + 0.1}] [expr {$line_p + $half}]
    foreach level {2 3 4} {
        cut_area via$level [expr {$x - 0.9}] [expr {$line_p - $half}] [expr {$x + 0.1}] [expr {$line_p + $half}]
    }
    cut_area via5 [expr {$x - 0.9}] [expr {$line_p - 0.9}] [expr {$x + 0.1}] [expr {$line_p + 0.9}]
    rect metal6 [expr {$x - 2.0}] [expr {$line_p - 2.0}] [expr {$x + 1.2}] [expr {$line_p + 2.0}]
    set x [expr {$origin + $term_l + 0.2}]
    cut_area via1 [expr {$x - 0.1}] [expr {$line_p - $half}] [expr {$x + 0.1}] [expr {$line_p + $half}]
    foreach level {2 3} {
        cut_area via$level [expr {$x - 0.1}] [expr {$line_p - $half}] [expr {$x + 0.9}] [expr {$line_p + $half}]
    }
    set ground [expr {$x + 0.4}]
    vbar metal4 $ground 0 [expr {$line_n + 0.5}] 1.2

    # lim1's other input is ac ground, in topmetal1 from the termination's ground
    cut via4 $ground $line_n
    cut via5 $ground $line_n
    next_n_line [expr {$ground - 1.0}] $tile

    # coupling caps and bias resistors of rec0, mirrored about the gap between the resistors
    set cap_p [expr {$origin - 5.2 - $input_cap}]
    set cap_y [expr {$line_p - $input_cap / 2.0}]
    place input_cap $cap_p $cap_y
    set rec0_p [expr {$cap_p + 2.0}]
    set rec0_n [expr {$rec0_p - 6.0}]
    set res_top [expr {$cap_y - 1.98}]
    set res_bottom [expr {$res_top - $input_res_l}]
    rect metal5 [expr {$rec0_p - 0.5}] [expr {$cap_y - 1.6}] [expr {$rec0_p + 0.5}] [expr {$cap_y - 0.5}]
    cut via4 $rec0_p [expr {$cap_y - 1.2}]
    vbar metal4 $rec0_p [expr {$cap_y - 1.2}] [expr {$bus_inp - 0.2}] 0.4
    cut via3 $rec0_p $bus_inp
    vbar metal4 $rec0_n [expr {$res_top + 0.4}] [expr {$bus_inn - 0.2}] 0.4
    cut via3 $rec0_n $bus_inn
    foreach x [list $rec0_p $rec0_n] {
        place input_res [expr {$x - $input_res_w / 2.0}] $res_bottom
        stack $x [expr {$res_top + 0.28}] 1 4
        stack $x [expr {$res_bottom - 0.28}] 1 3
    }
    hbar metal3 0 [expr {$rec0_p + 0.3}] [expr {$res_bottom - 0.28}] 0.6
    pin VF metal3 0 [expr {$res_bottom - 0.58}] 1.0 [expr {$res_bottom + 0.02}]

    set cap_n [expr {$rec0_n - 3.0 - $input_cap}]
    set cap_y [expr {$res_bottom + 2.0}]
    place input_cap $cap_n $cap_y
    set y [expr {$cap_y + $input_cap / 2.0}]
    hbar metal6 [expr {$cap_n + $input_cap - 2.0}] [expr {$rec0_n + 1.0}] $y 2.0
    cut via5 $rec0_n $y
    cut via4 $rec0_n $y
    set x [expr {$cap_n + $input_cap / 2.0}]
    rect metal5 [expr {$x - 0.5}] [expr {$cap_y - 1.6}] [expr {$x + 0.5}] [expr {$cap_y - 0.5}]
    cut via4 $x [expr {$cap_y - 1.2}]
    vbar metal4 $x 0 [expr {$cap_y - 1.2}] 0.4
}

# core
input_block
rectifier_at 0
for {set stage 1} {$stage <= $stages} {incr stage} {
    set x0 [expr {$stage * $tile}]
    limiter_at $x0 $stage
    rectifier_at $x0
}

# rails and global buses, pins on the right edge
foreach {name y1 y2} [list VSS 0 $rail VDD $vdd_bottom $top] {
    foreach metal {metal1 metal2 metal3} { rect $metal 0 $y1 $width $y2 }
    if {$name eq "VSS"} { rect metal4 0 $y1 $width $y2 }
    cut_area via1 0.5 [expr {$y1 + 0.5}] [expr {$width - 0.5}] [expr {$y1 + 1.5}]
    cut_area via2 0.5 [expr {$y1 + 2.0}] [expr {$width - 0.5}] [expr {$y1 + 3.0}]
    if {$name eq "VSS"} { cut_area via3 0.5 [expr {$y1 + 3.5}] [expr {$width - 0.5}] [expr {$y1 + 4.5}] }
    pin $name metal3 [expr {$width - 2.0}] $y1 $width $y2
}
foreach {name y} [list NB $track_nb SB $track_sb NC $track_nc SC $track_sc SPARE $bus_spare SUMIN $bus_sumin VB $bus_vb] {
    hbar metal3 0 $width $y 0.6
    pin $name metal3 [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}

foreach item $cuts {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

select top cell
puts "core [box values]"
gds write core.gds
quit -noprompt
