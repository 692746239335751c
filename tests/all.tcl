# sawcol test suites

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv
configure -verbose {body error}

# Count the results of every suite so one closing line can report them.
set passed 0
set failed 0
set skipped 0
foreach suite [lsort [glob -directory [configure -testdir] *.test]] {
    puts "running [file tail $suite]"
    set output [exec [info nameofexecutable] $suite 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $suite]: no summary line"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
