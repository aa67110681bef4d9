set here [file dirname [file normalize [info script]]]

# cases that fail and stay in, each with its reason; a listed case that passes must leave the list
set listed [dict create]
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests/misses: a row needs a test name and a reason: $line"
        exit 1
    }
    dict set listed $name $reason
}
close $handle

set passed 0
set failed 0
set missed {}
foreach suite [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $suite 2>@1} output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts $output
        puts "[file tail $suite]: no summary line"
        incr failed
        continue
    }
    set unlisted 0
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {[dict exists $listed $name]} {
            lappend missed $name
        } else {
            incr unlisted
        }
    }
    if {$unlisted > 0} {
        puts $output
    } else {
        puts [lindex [regexp -all -inline -line {^.*Total\s+\d+.*$} $output] end]
    }
    incr passed $ok
    incr failed $unlisted
    if {$skipped > 0} {
        puts "[file tail $suite]: $skipped skipped"
        incr failed $skipped
    }
}
foreach name [dict keys $listed] {
    if {$name ni $missed} {
        puts "$name is listed in tests/misses but did not fail: remove it from the list"
        incr failed
    }
}
foreach name $missed {
    puts "listed miss: $name: [dict get $listed $name]"
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
