source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set dut [measure::slurp [file join $root benches dut.spice]]
set netlist [measure::slurp $env(SIGNOFF_NETLIST)]
foreach level {core moult} {
    append netlist \n [measure::slurp [file join $root spice $level.spice]]
}
set pairs [measure::npn_pairs $netlist xdut moult [measure::instance_nodes $dut xdut]]

proc voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

set saves {}
set lets {}
set i 0
foreach pair $pairs {
    lassign $pair device collector emitter
    foreach node [list $collector $emitter] {
        if {$node ne "0" && [voltage $node] ni $saves} {
            lappend saves [voltage $node]
        }
    }
    append lets "let vce$i = vecmax([voltage $collector] - [voltage $emitter])\necho vce $device = \$&vce$i\n"
    incr i
}

# no input, -10 dBm at 0.7 and at 1.95 GHz, then the -40 to -10 dBm step and back, kept 5 ns after the fall
set deck "moult vce over every npn13g2
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root benches dut.spice]
vdd vdd 0 {vdd}
vlow low 0 pwl(0 0 10n 0 10.1n 0.2 25n 0.2 25.1n 0)
vhigh high 0 pwl(0 0 25n 0 25.1n 0.2 40n 0.2 40.1n 0.0063 55n 0.0063 55.1n 0.2 70n 0.2 70.1n 0.0063 75n 0.0063)
brf src 0 v = v(low) * sin(6.2831853 * 0.7e9 * time) + v(high) * sin(6.2831853 * 1.95e9 * time)
rsrc src rfac 50
cac rfac rfin 100p
.control
save [join $saves]
* trapezoidal steps of at most 15 ps, because gear at 10 ps damps the carrier; klu is left out, since it lost
* the operating point at slow_hot and fast_cold
option method=trap
tran 15p 75n 0 15p
$lets.endc
.end
"
set handle [open [file join $env(SIGNOFF_DIR) vce.sp] w]
puts $handle $deck
close $handle

cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b vce.sp 2>@1} log] || [regexp -line -nocase {^\s*error|timestep too small|aborted} $log]} {
    puts $log
    error "ngspice failed"
}
set handle [open vce.log w]
puts $handle $log
close $handle

set values {}
set names {}
foreach line [split $log \n] {
    if {[regexp {^vce (\S+) = (\S*)$} $line -> device value]} {
        lappend names $device
        lappend values $value
    }
}
if {[llength $values] != [llength $pairs]} {
    error "[llength $pairs] devices, [llength $values] readings"
}
lassign [measure::worst $values] worst index
puts "npn_count = [llength $pairs]"
puts "worst device: [lindex $names $index]"
puts [format "max_v = %.4f" $worst]
