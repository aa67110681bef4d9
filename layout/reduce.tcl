# parallel device reduction of magic's extraction: the fingers of each mos, one device each there, become one
# device with ng fingers, as the schematic draws it and as the kit's model takes it (w is the total width, and
# the junction areas and perimeters add). capacitors, bipolars, resistors and all other lines pass
# unchanged, except dummy bipolars shorted on every terminal, which are dropped.
# usage: tclsh layout/reduce.tcl IN OUT

namespace eval reduce {}

proc reduce::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# joins continuation lines, so that each device is one line
proc reduce::lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc reduce::netlist {text} {
    set out {}
    set groups [dict create]
    set cell {}
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set cell [lindex $words 1]
        }
        set model [lindex $words 5]
        # a dummy bipolar with every terminal on one net carries no current and only shorted capacitance
        if {[string match -nocase x* $line] && [string equal -nocase $model npn13g2]
                && [llength [lsort -unique [lrange $words 1 4]]] == 1} {
            continue
        }
        if {![string match -nocase x* $line] || ![regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model]} {
            lappend out [list line $line]
            continue
        }
        lassign $words name d g s b
        set params [dict create]
        foreach pair [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $pair -> key value]} {
                error "device $name: no value in $pair"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} {
                error "device $name: no $key"
            }
        }
        if {[dict exists $params ng] && [dict get $params ng] != 1} {
            error "device $name: already has [dict get $params ng] fingers"
        }
        # fingers of one cell join where gate, bulk, the pair of diffusions, model and every size but the junctions agree
        set shape [dict remove $params ad as pd ps ng]
        set key [list $cell $g $b [lsort [list $d $s]] $model [lsort -stride 2 $shape]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name d $d s $s shape $shape ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list device $key]
        }
        set device [dict get $groups $key]
        # a finger drawn the other way round gives its drain junction to the source side
        if {$d eq [dict get $device d]} {
            set pairs {ad ad as as pd pd ps ps}
        } else {
            set pairs {ad as as ad pd ps ps pd}
        }
        foreach {to from} $pairs {
            dict set device $to [expr {[dict get $device $to] + [number [dict get $params $from]]}]
        }
        dict incr device ng
        dict set groups $key $device
    }
    set text {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        set device [dict get $groups $value]
        lassign $value cell g b pair model
        set shape [dict get $device shape]
        set ng [dict get $device ng]
        dict set shape w [format %.6g [expr {$ng * [number [dict get $shape w]]}]]
        dict set shape ng $ng
        foreach key {ad as pd ps} {
            dict set shape $key [format %.6g [dict get $device $key]]
        }
        set words [list [dict get $device name] [dict get $device d] $g [dict get $device s] $b $model]
        dict for {key v} $shape {
            lappend words $key=$v
        }
        lappend text [join $words]
    }
    return [join $text \n]
}

if {[info exists argv0] && [file tail $argv0] eq "reduce.tcl"} {
    lassign $argv from to
    set handle [open $from]
    set text [read $handle]
    close $handle
    set reduced [reduce::netlist $text]
    set handle [open $to w]
    puts -nonewline $handle $reduced
    close $handle
}
