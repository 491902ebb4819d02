# Runs every tests/*.test and closes with one summary line
package require tcltest
namespace import ::tcltest::*

set passed 0
set failed 0
set skipped 0
foreach path [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    set output [exec tclsh $path 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
