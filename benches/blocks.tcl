source [file join [file dirname [info script]] measure.tcl]

namespace eval blocks {
    variable freq 1.95e9
    variable hold 4
    variable window 2
    variable lead 3
    variable slope_codes {0 16 31}
    variable summer_steps 17
    variable summer_step 100e-6
    variable summer_hold 6e-9
}

# pad levels, volts peak, 2 dB apart, because coarser tables put a ripple of their own spacing into the law
proc blocks::amplitudes {} {
    set result {}
    for {set k 0} {$k < 37} {incr k} {
        lappend result [expr {1e-4 * pow(10, $k * 2 / 20.0)}]
    }
    return $result
}

proc blocks::bits {code count} {
    set result {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        lappend result [expr {($code >> $k) & 1 ? "hi" : "0"}]
    }
    return $result
}

proc blocks::supply {reference} {
    expr {$reference ? "3.3" : "{vdd}"}
}

proc blocks::supply_value {reference} {
    global env
    expr {$reference ? 3.3 : $env(SIGNOFF_VDD)}
}

proc blocks::common {reference} {
    global env
    return "\n.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd vdd 0 [supply $reference]
vhi hi 0 [supply $reference]
vbg vbg_src 0 1.2
rbg vbg_src vbg 1k
xptat nb nc vb vf sum vdd 0 ptat
xztat vbg vz vz zb zc nb nc vdd 0 ztat
"
}

# rectifier collectors held at the levels of the summer's fold input and spare diode, the output read there
proc blocks::rectifier {name inp inn bias} {
    lassign $bias sb sc
    return "x$name $inp $inn ${name}_out ${name}_spare $sb $sc vdd 0 rectifier
v$name vdd ${name}_out 0.65
v${name}_spare vdd ${name}_spare 0.93
"
}

proc blocks::stage {name inp inn outp outn} {
    return "x$name $inp $inn $outp $outn ${name}_tail vb nb nc vdd 0 limiter
x${name}_dac ${name}_tail [bits 8 4] nb nc vdd 0 tail_dac
xw${name}p $outp 0 cparasitic c=15f
xw${name}n $outn 0 cparasitic c=15f
"
}

# dac currents at every code of the tail dac, and at the ends and middle of the slope dac, whose binary-weighted
# sinks put its other codes on a line; a rectifier's tail is read through a copy of its own sink. Every slope dac
# adds to the operating point's gmin stepping, and 32 of them do not converge.
proc blocks::dac_deck {reference} {
    variable slope_codes
    set deck "moult blocks: dac currents[common $reference]"
    set emitters [expr {$reference ? "2.0" : "{vdd-1.3}"}]
    append deck "\n* tail dac at each code, into the level of a pair's emitters\n"
    for {set code 0} {$code < 16} {incr code} {
        append deck "xtail$code tail$code [bits $code 4] nb nc vdd 0 tail_dac\n"
        append deck "vtail$code tail$code 0 $emitters\n"
    }
    append deck "\n* slope dac at single-bit codes, into a rectifier tail sink\n"
    foreach code $slope_codes {
        append deck "xslope$code zb zc [bits $code 5] sb$code sc$code vdd 0 slope_dac
xcascode$code sink$code sc$code mid$code 0 sg13_hv_nmos w=24u l=0.45u ng=12 m=1
xsink$code mid$code sb$code 0 0 sg13_hv_nmos w=24u l=1u ng=12 m=1
vsink$code sink$code 0 $emitters
"
    }
    append deck "\n.control\n[expr {$reference ? "option temp=27" : ""}]\nop\n"
    for {set code 0} {$code < 16} {incr code} {
        append deck "let current = i(vtail$code)\necho tail $code = \$&current\n"
    }
    foreach code $slope_codes {
        append deck "let current = i(vsink$code)\necho sink $code = \$&current\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# output section at the reference slope code against a current added to the rectifiers', in steps, then its
# response in the middle of the law; the kit's hbt self-heating stalls a dc sweep here, so the steps are a
# transient
proc blocks::output_deck {reference} {
    variable summer_steps
    variable summer_step
    variable summer_hold
    set points "0 0"
    for {set k 1} {$k < $summer_steps} {incr k} {
        set t [expr {$k * $summer_hold}]
        set current [expr {$k * $summer_step}]
        append points " $t [expr {($k - 1) * $summer_step}] [expr {$t + 0.1e-9}] $current"
    }
    return "moult blocks: output section[common $reference]
xslope zb zc [bits 16 5] sb sc vdd 0 slope_dac
xrep vf vf repin spare sb sc vdd 0 rectifier
[join [lmap k {0 1 2 3 4 5} {string cat "xrec$k vf vf sumin spare sb sc vdd 0 rectifier"}] \n]
isig sumin 0 dc 0 ac 1 pwl($points)
xsum sumin spare repin sum nb nc vdd 0 summer
xfilt sum fin vout 0 filter
xfol fin vout vout nb nc vdd 0 follower
rload vout 0 1k
cload vout 0 2p
xwsumin sumin 0 cparasitic c=20f
xwspare spare 0 cparasitic c=20f
xwsum sum 0 cparasitic c=20f
xwout vout 0 cparasitic c=30f
xwfilter sum 0 cparasitic c=20f
xwfollower vout 0 cparasitic c=20f

.control
[expr {$reference ? "option temp=27" : ""}]
save v(vout) i(isig)
tran 50p [expr {$summer_steps * $summer_hold}] 0 50p
wrdata summer.dat v(vout)
alter isig dc = 600u
ac dec 50 1meg 10g
let magnitude = mag(v(vout))
let phase = cph(v(vout))
wrdata filter.dat magnitude phase
.endc
.end
"
}

# pad levels as pwl points, each stepping at a zero crossing of the carrier after a lead with no signal, and the
# end of the last level
proc blocks::schedule {} {
    variable freq
    variable hold
    variable lead
    set period [expr {1.0 / $freq}]
    set t [expr {$lead * $period}]
    set points "0 0 $t 0"
    foreach amplitude [amplitudes] {
        append points " [expr {$t + 1e-12}] $amplitude [expr {$t + $hold * $period}] $amplitude"
        set t [expr {$t + $hold * $period}]
    }
    list $points $t
}

# the input stage from a 50 ohm source and the limiter tile behind it, as the level steps
proc blocks::tran_deck {reference} {
    variable freq
    lassign [schedule] points stop
    set deck "moult blocks: input stage and limiter tile at the bench frequency[common $reference]
xslope zb zc [bits 16 5] sb sc vdd 0 slope_dac

* 50 ohm source, its level stepping at zero crossings of the carrier
vamp amp 0 pwl($points)
bsource source 0 v = 2 * v(amp) * sin(2 * pi * $freq * time)
rsource source sac 50
csource sac pad 100p

* pad: termination, rec0 on its own coupling, limiter 1 with its rectifier
xterm pad 0 term
xwpad pad 0 cparasitic c=20f
xc0p pad r0p cap_cmim w=20u l=20u m=1
xr0p r0p vf 0 rppd w=0.5u l=20u b=0 m=1
xr0n r0n vf 0 rppd w=0.5u l=20u b=0 m=1
xc0n r0n 0 cap_cmim w=20u l=20u m=1
[rectifier rec0 r0p r0n {sb sc}][stage lim1 pad 0 dp dn][rectifier rec1 dp dn {sb sc}]
* tile: limiter 2 behind limiter 1, with its rectifier, and limiter 3 as its load
[stage dut dp dn op on][rectifier rec op on {sb sc}][stage load op on lp ln]
.option klu
.control
[expr {$reference ? "option temp=27" : ""}]
save v(amp) v(dp) v(dn) v(op) v(on) vrec#branch v(pad) vrec0#branch
* trapezoidal steps of at most 15 ps under klu, as in the law sweeps
option method=trap
tran 15p $stop 0 15p
let stage_in = v(dp) - v(dn)
let stage_out = v(op) - v(on)
let rec = vrec#branch
let rec0 = vrec0#branch
wrdata tile.dat v(amp) stage_in stage_out rec v(pad) rec0
.endc
.end
"
    return $deck
}

# the drawn core from a 50 ohm source as the level steps, its stages read at their outputs and its rectifiers
# at the sum
proc blocks::core_deck {reference} {
    variable freq
    lassign [schedule] points t
    set deck "moult blocks: drawn core at the bench frequency[common $reference]
xslope zb zc [bits 16 5] sb sc vdd 0 slope_dac
[join [lmap k {1 2 3 4 5} {string cat "xtail$k t$k [bits 8 4] nb nc vdd 0 tail_dac"}] \n]

vamp amp 0 pwl($points)
bsource source 0 v = 2 * v(amp) * sin(2 * pi * $freq * time)
rsource source sac 50
csource sac rfin 100p

xcore rfin sumin spare t1 t2 t3 t4 t5 vb vf nb nc sb sc vdd 0 core
vsum vdd sumin 0.65
vspare vdd spare 0.93
xwrf rfin 0 cparasitic c=20f
.option klu

.control
[expr {$reference ? "option temp=27" : ""}]
save v(amp) v(rfin) vsum#branch [join [lmap k {1 2 3 4 5} {string cat "v(xcore.o${k}p) v(xcore.o${k}n)"}]]
* trapezoidal steps of at most 15 ps under klu, as in the law sweeps
option method=trap
tran 15p $t 0 15p
[join [lmap k {1 2 3 4 5} {string cat "let o$k = v(xcore.o${k}p) - v(xcore.o${k}n)"}] \n]
let sum = vsum#branch
wrdata core.dat v(amp) v(rfin) o1 o2 o3 o4 o5 sum
.endc
.end
"
    return $deck
}

proc blocks::spice {folder name deck} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b $name.sp 2>@1} log]
    } finally {
        cd $here
    }
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    if {$failed || [regexp -line -nocase {^\s*error|timestep too small|aborted} $log]} {
        error "ngspice failed on $name.sp, see [file join $folder $name.log]"
    }
    return $log
}

# amplitude of the carrier in a waveform over t1 to t2, and the mean, with the waveform straight between its
# samples and cut at t1 and t2, so that an uneven grid and a window between samples read as they should
proc blocks::fundamental {times values t1 t2} {
    variable freq
    if {[llength $times] != [llength $values]} {
        error "times and values differ in number"
    }
    if {$t2 <= $t1 || [lindex $times 0] > $t1 || [lindex $times end] < $t2} {
        error "the waveform does not cover the window $t1 to $t2"
    }
    set w [expr {2 * acos(-1) * $freq}]
    set c 0.0
    set s 0.0
    set m 0.0
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {$tb > $t1 && $ta < $t2 && $tb > $ta} {
            set k [expr {($vb - $va) / ($tb - $ta)}]
            set lo [expr {max($ta, $t1)}]
            set hi [expr {min($tb, $t2)}]
            set vlo [expr {$va + $k * ($lo - $ta)}]
            set vhi [expr {$va + $k * ($hi - $ta)}]
            set h [expr {$hi - $lo}]
            # integral of (vlo + k (t - lo)) exp(j w t) from lo to hi
            set dc [expr {cos($w * $hi) - cos($w * $lo)}]
            set ds [expr {sin($w * $hi) - sin($w * $lo)}]
            set c [expr {$c + $vlo * $ds / $w + $k * ($h * sin($w * $hi) / $w + $dc / ($w * $w))}]
            set s [expr {$s - $vlo * $dc / $w + $k * (-$h * cos($w * $hi) / $w + $ds / ($w * $w))}]
            set m [expr {$m + 0.5 * $h * ($vlo + $vhi)}]
        }
        set ta $tb
        set va $vb
    }
    set span [expr {$t2 - $t1}]
    list [expr {2 * hypot($c, $s) / $span}] [expr {$m / $span}]
}

# pairs whose first value rises, past any point where it stalls at the top of a limited stage
proc blocks::rising {pairs} {
    set result [lrange $pairs 0 1]
    foreach {x y} [lrange $pairs 2 end] {
        if {$x > [lindex $result end-1]} {
            lappend result $x $y
        }
    }
    return $result
}

# value of a rectifier table at an amplitude, straight between points, for the fit of the core's share
proc blocks::table {pairs amplitude} {
    set previous {}
    foreach {x y} $pairs {
        if {$amplitude <= $x} {
            if {$previous eq ""} {
                return $y
            }
            lassign $previous x0 y0
            return [expr {$y0 + ($y - $y0) * ($amplitude - $x0) / ($x - $x0)}]
        }
        set previous [list $x $y]
    }
    return [lindex $pairs end]
}

# a rectifier table with its rise above idle scaled
proc blocks::scaled {pairs share} {
    set idle [lindex $pairs 1]
    set result {}
    foreach {x y} $pairs {
        lappend result $x [expr {$idle + $share * ($y - $idle)}]
    }
    return $result
}

proc blocks::median {values} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {[llength $sorted] / 2}]
}

# tail and sink currents of the dac deck's log, as an array list keyed kind,code
proc blocks::dac_currents {log} {
    variable slope_codes
    set result {}
    foreach {kind codes} [list tail {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} sink $slope_codes] {
        foreach code $codes {
            set lines [regexp -all -inline -line "^$kind $code = (\\S+)\\s*$" $log]
            if {[llength $lines] != 2 || ![measure::number [lindex $lines 1]]} {
                error "no single $kind current at code $code in blocks_dac.log"
            }
            lappend result $kind,$code [expr {abs([lindex $lines 1])}]
        }
    }
    return $result
}

# termination from the pad's share of a 50 ohm source's open-circuit voltage, the median over the levels given
proc blocks::termination {dividers} {
    if {[llength $dividers] == 0} {
        error "no pad level to read the termination from"
    }
    set x [median $dividers]
    if {$x <= 0 || $x >= 1} {
        error "the pad takes $x of the source, which no termination gives"
    }
    expr {50 * $x / (1 - $x)}
}

# f0 and Q of a second-order low-pass from its magnitude and phase (radians) against frequency: f0 where the
# phase has turned 90 degrees from its start, straight in log frequency between the points about it, and Q the
# magnitude there over the first point's
proc blocks::second_order {frequencies magnitude phase} {
    set start [lindex $phase 0]
    set quarter [expr {acos(-1) / 2}]
    set previous {}
    foreach f $frequencies m $magnitude p $phase {
        set turned [expr {abs($p - $start)}]
        if {$turned >= $quarter} {
            if {$previous eq ""} {
                error "the output section's phase starts turned by 90 degrees"
            }
            lassign $previous f1 m1 turned1
            set u [expr {($quarter - $turned1) / ($turned - $turned1)}]
            set f0 [expr {$f1 * pow($f / $f1, $u)}]
            set q [expr {$m1 * pow($m / $m1, $u) / [lindex $magnitude 0]}]
            return [list $f0 $q]
        }
        set previous [list $f $m $turned]
    }
    error "the output section's phase never turns by 90 degrees"
}

# share of the leaf rectifiers' current that reaches the drawn core's sum, by least squares through zero
proc blocks::share {measured predicted} {
    set num 0.0
    set den 0.0
    foreach m $measured p $predicted {
        set num [expr {$num + $m * $p}]
        set den [expr {$den + $p * $p}]
    }
    if {$den == 0} {
        error "no rectified current to fit the drawn core's share to"
    }
    set share [expr {$num / $den}]
    if {$share < 0.8 || $share > 1.2} {
        error [format "the drawn core's sum takes %.3f of the leaf rectifiers' current, far from 1" $share]
    }
    return $share
}

# runs the block decks in folder and writes the model's parameter file there
proc blocks::parameters {folder corner reference} {
    variable freq
    variable hold
    variable window
    variable lead
    set period [expr {1.0 / $freq}]

    variable summer_steps
    variable summer_step
    variable summer_hold
    variable slope_codes
    array set current [dac_currents [spice $folder blocks_dac [dac_deck $reference]]]
    set found(tail) [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {set current(tail,$code)}]
    set unit [expr {($current(sink,31) - $current(sink,0)) / 31.0}]
    set sink {}
    for {set code 0} {$code < 32} {incr code} {
        lappend sink [expr {$current(sink,0) + $code * $unit}]
    }
    set slope [lmap value $sink {expr {$value / [lindex $sink 16]}}]
    if {abs([lindex $sink 16] / $current(sink,16) - 1) > 0.005} {
        error [format "the slope dac is not linear: code 16 reads %.4g A against %.4g A on the line through codes 0\
            and 31" $current(sink,16) [lindex $sink 16]]
    }

    spice $folder blocks_output [output_deck $reference]
    lassign [measure::waveform [measure::slurp [file join $folder summer.dat]]] times vout
    set summer {}
    for {set k 0} {$k < $summer_steps} {incr k} {
        set t2 [expr {($k + 1) * $summer_hold}]
        lappend summer [expr {$k * $summer_step}] [measure::mean $times $vout [expr {$t2 - 2e-9}] $t2]
    }

    lassign [measure::waveform [measure::slurp [file join $folder filter.dat]]] frequencies magnitude phase
    lassign [second_order $frequencies $magnitude $phase] f0 q

    # rectifiers from the tile of leaf cells, each against its own input amplitude
    spice $folder blocks_tran [tran_deck $reference]
    lassign [measure::waveform [measure::slurp [file join $folder tile.dat]]] \
        times amp stage_in stage_out rec_current pad rec0_current
    set t2 [expr {$lead * $period}]
    set idle [lindex [fundamental $times $rec_current [expr {$t2 - $window * $period}] $t2] 1]
    set idle0 [lindex [fundamental $times $rec0_current [expr {$t2 - $window * $period}] $t2] 1]
    set rect [list 0 $idle]
    set rect0 [list 0 $idle0]
    foreach amplitude [amplitudes] {
        set t2 [expr {$t2 + $hold * $period}]
        set t1 [expr {$t2 - $window * $period}]
        lappend rect [lindex [fundamental $times $stage_out $t1 $t2] 0] [lindex [fundamental $times $rec_current $t1 $t2] 1]
        lappend rect0 [lindex [fundamental $times $pad $t1 $t2] 0] [lindex [fundamental $times $rec0_current $t1 $t2] 1]
    }
    set rect [rising $rect]
    set rect0 [rising $rect0]

    # stages and the termination from the drawn core, and the share of the leaf rectifiers' current that
    # reaches its sum, fitted over every level
    spice $folder blocks_core [core_deck $reference]
    lassign [measure::waveform [measure::slurp [file join $folder core.dat]]] \
        times amp pad o1 o2 o3 o4 o5 sum
    set t2 [expr {$lead * $period}]
    set sum_idle [lindex [fundamental $times $sum [expr {$t2 - $window * $period}] $t2] 1]
    foreach k {1 2 3 4 5} {
        set stage($k) {0 0}
    }
    set dividers {}
    set measured {}
    set predicted {}
    foreach amplitude [amplitudes] {
        set t2 [expr {$t2 + $hold * $period}]
        set t1 [expr {$t2 - $window * $period}]
        set levels [list [lindex [fundamental $times $pad $t1 $t2] 0]]
        foreach wave [list $o1 $o2 $o3 $o4 $o5] {
            lappend levels [lindex [fundamental $times $wave $t1 $t2] 0]
        }
        foreach k {1 2 3 4 5} {
            lappend stage($k) [lindex $levels $k-1] [lindex $levels $k]
        }
        if {[lindex $levels 0] < 1e-3} {
            lappend dividers [expr {[lindex $levels 0] / (2 * $amplitude)}]
        }
        set rectified [expr {[table $rect0 [lindex $levels 0]] - [lindex $rect0 1]}]
        foreach level [lrange $levels 1 end] {
            set rectified [expr {$rectified + [table $rect $level] - [lindex $rect 1]}]
        }
        lappend predicted $rectified
        lappend measured [expr {[lindex [fundamental $times $sum $t1 $t2] 1] - $sum_idle}]
    }
    set rterm [termination $dividers]
    set share [share $measured $predicted]
    set rect [scaled $rect $share]
    set rect0 [scaled $rect0 $share]

    set text "corner $corner\nrsource 50\nrterm $rterm\n"
    append text "tail_ref 8\ntail 16 $found(tail)\nslope_ref 16\nslope 32 $slope\n"
    foreach k {1 2 3 4 5} {
        set pairs [rising $stage($k)]
        append text "stage$k [expr {[llength $pairs] / 2}] $pairs\n"
    }
    foreach {name pairs} [list rect $rect rect0 $rect0 summer [rising $summer]] {
        append text "$name [expr {[llength $pairs] / 2}] $pairs\n"
    }
    append text "filter $f0 $q\nend\n"
    append text "# share of the leaf rectifiers' current at the drawn core's sum: $share\n"
    set handle [open [file join $folder params.txt] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $folder params.txt]
}

# codes of a process from trim/codes.spice, as {lim1 N ... slope N}
proc blocks::codes {path index} {
    set branch -1
    set taken 0
    set found {}
    foreach line [split [measure::slurp $path] \n] {
        if {[regexp {^\.(if|elseif)\s*\(\s*process_index\s*==\s*(\d+)\s*\)} $line -> keyword value]} {
            set branch [expr {!$taken && $value == $index}]
            set taken [expr {$taken || $branch}]
        } elseif {[regexp {^\.else\s*$} $line]} {
            set branch [expr {!$taken}]
        } elseif {[regexp {^\.endif} $line]} {
            set branch -1
        } elseif {$branch == 1 && [regexp {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name value} [regexp -all -inline {(\w+)_code\s*=\s*(\d+)} $assignments] {
                dict set found $name $value
            }
        }
    }
    foreach name {lim1 lim2 lim3 lim4 lim5 slope} {
        if {![dict exists $found $name]} {
            error "$path holds no ${name}_code for process_index $index"
        }
    }
    return $found
}

proc blocks::process_index {} {
    global env
    set text [measure::slurp $env(SIGNOFF_HEADER)]
    if {![regexp -line {^\.param process_index\s*=\s*(\d+)\s*$} $text -> index]} {
        error "the header sets no process_index"
    }
    return $index
}

# the real-number model, compiled into folder
proc blocks::model {root folder} {
    set vvp [file join $folder sweep.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model sweep.sv] [file join $root model moult.sv] 2>@1} log]} {
        error "iverilog failed: $log"
    }
    return $vvp
}

proc blocks::sweep {vvp params codes from to step} {
    set lims [join [lmap stage {lim1 lim2 lim3 lim4 lim5} {dict get $codes $stage}] ,]
    if {[catch {exec vvp -n $vvp +params=$params +lim=$lims +slope=[dict get $codes slope] \
            +from=$from +to=$to +step=$step 2>@1} text]} {
        error "the model failed: $text"
    }
    return $text
}

# levels and outputs of a sweep printed as pin_dbm and vout_v pairs
proc blocks::law {text} {
    set found [measure::figures $text {pin_dbm vout_v}]
    list [dict get $found pin_dbm] [dict get $found vout_v]
}

# the transistor chain with the codes of its process, from -55 dBm up in 5 dB steps, each level held 20 ns after
# a first level held 40 ns, as the transfer sweeps are, and read over its last eight carrier periods with each half
# printed too
proc blocks::chain {root folder pins} {
    global env
    set dut {}
    foreach line [split [measure::slurp [file join $root benches dut.spice]] \n] {
        if {![string match .include* $line]} {
            append dut $line \n
        }
    }
    set points ""
    set t 0.0
    set k 0
    foreach pin $pins {
        set hold [expr {$k == 0 ? 40e-9 : 20e-9}]
        append points " [expr {$t + ($k ? 0.1e-9 : 0)}] $pin [expr {$t + $hold}] $pin"
        set t [expr {$t + $hold}]
        incr k
    }
    set deck "moult chain from [lindex $pins 0] to [lindex $pins end] dBm
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root spice moult.spice]
.include [file join $root trim codes.spice]
.include [file join $root benches pins.spice]
.include [file join $root benches codepins.spice]
$dut
vdd vdd 0 {vdd}
vpin pin 0 pwl($points)
brf src 0 v = 0.632456 * pow(10, v(pin) / 20) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p
.option klu

.control
save v(vout)
* trapezoidal steps of at most 15 ps under klu, as in the law sweeps
option method=trap
tran 15p $t 0 15p
"
    set half [expr {4 / 1.95e9}]
    set t 40e-9
    foreach pin $pins {
        set t1 [expr {$t - 2 * $half}]
        set t2 [expr {$t - $half}]
        append deck "meas tran level avg v(vout) from=$t1 to=$t\nmeas tran early avg v(vout) from=$t1 to=$t2\n"
        append deck "meas tran late avg v(vout) from=$t2 to=$t\n"
        append deck "echo pin_dbm = $pin\necho vout_v = \$&level\necho early_v = \$&early\necho late_v = \$&late\n"
        set t [expr {$t + 20e-9}]
    }
    append deck "rusage all\n.endc\n.end\n"
    set text [spice $folder chain $deck]
    set found [measure::figures $text {early_v late_v}]
    list {*}[law $text] [measure::settling [dict get $found early_v] [dict get $found late_v]]
}

proc blocks::at_reference {} {
    global env
    expr {abs($env(SIGNOFF_TEMP) - 27) < 0.01 && abs($env(SIGNOFF_VDD) - 3.3) < 0.001}
}

# block runs in a folder of their own, and the model's parameter file from them
proc blocks::fitted {folder name corner reference} {
    set path [file join $folder $name]
    file mkdir $path
    parameters $path $corner $reference
}
