set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach suite [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $suite 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "[file tail $suite]: no summary line"
        incr failed
        continue
    }
    incr passed $ok
    incr failed $bad
    if {$skipped > 0} {
        puts "[file tail $suite]: $skipped skipped"
        incr failed $skipped
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
