package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. layout reduce.tcl]

proc cases {name} {
    set handle [open [file join [file dirname [info script]] cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc value {line key} {
    foreach word $line {
        if {[regexp "^$key=(.+)\$" $word -> value]} {
            return $value
        }
    }
    error "no $key in $line"
}

set reduced [reduce::netlist [cases fingers.spice]]

test reduce-number "reads the suffixes that magic writes" -body {
    lmap text {0.38p 2.38u 2 1e-6 3meg} {format %.6g [reduce::number $text]}
} -result {3.8e-13 2.38e-06 2 1e-06 3e+06}

test reduce-number-bad "a value it can't read is refused" -body {
    reduce::number 2x
} -returnCodes error -match glob -result "not a number*"

test reduce-fingers "three fingers become one device of three" -body {
    set line [device $reduced X0]
    list [lrange $line 0 5] [value $line w] [value $line ng] [value $line l] [value $line pre_layout]
} -result {{X0 A G B VSS sg13_hv_nmos} 6e-06 3 1u 0}

test reduce-junctions "a finger drawn the other way gives its drain junction to the source side" -body {
    set line [device $reduced X0]
    list [value $line ad] [value $line as] [value $line pd] [value $line ps]
} -result {9e-13 1.1e-12 6.9e-06 7.9e-06}

test reduce-gone "the joined fingers leave no lines of their own" -body {
    list [device $reduced X1] [device $reduced X2] [device $reduced X4]
} -result {{} {} {}}

test reduce-pmos "a diode-connected pmos of two fingers joins too" -body {
    set line [device $reduced X3]
    list [value $line w] [value $line ng] [value $line ad]
} -result {6e-06 2 2e-12}

test reduce-apart "another gate or length keeps a device apart" -body {
    list [value [device $reduced X5] ng] [value [device $reduced X6] ng] [value [device $reduced X6] l]
} -result {1 1 2u}

test reduce-others "bipolars and capacitors pass unchanged" -body {
    list [device $reduced X7] [device $reduced Cw0]
} -result {{X7 A B VSS VSS npn13g2 nx=1} {Cw0 A VSS 1.5f}}

test reduce-dummy "a bipolar shorted on every terminal is dropped, one with a terminal apart is kept" -body {
    set text [reduce::netlist "X8 VSS VSS VSS VSS npn13g2 nx=1\nX9 VSS VSS VSS A npn13g2 nx=1"]
    list [device $text X8] [device $text X9]
} -result {{} {X9 VSS VSS VSS A npn13g2 nx=1}}

test reduce-cells "devices of two cells with the same net names stay apart" -body {
    regexp -all {X0 A G B VSS sg13_hv_nmos} $reduced
} -result 2

test reduce-fingered "a device that already has fingers is refused" -body {
    reduce::netlist "X0 A G B VSS sg13_hv_nmos ad=1p as=1p pd=1u ps=1u w=4u l=1u ng=2"
} -returnCodes error -match glob -result "*already has 2 fingers"

test reduce-junction-missing "a device without its junctions is refused" -body {
    reduce::netlist "X0 A G B VSS sg13_hv_nmos w=4u l=1u"
} -returnCodes error -match glob -result "*no ad"

cleanupTests
