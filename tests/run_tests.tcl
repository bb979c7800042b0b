#!/usr/bin/env tclsh
# Duftank unit test runner

package require Tcl 8.6

set tests_dir [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $tests_dir *.test]]
if {[llength $files] == 0} {
    puts "no test files in $tests_dir"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set broken {}

foreach path $files {
    set name [file tail $path]
    puts "running $name"
    flush stdout

    # Run each file in its own interpreter so that one file cannot hide another's failure
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output options]
    puts $output

    set totals [regexp -all -inline -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    if {[llength $totals] != 5} {
        puts "$name: no tcltest totals, the file failed to load"
        lappend broken $name
        incr failed
        continue
    }
    lassign $totals -> total file_passed file_skipped file_failed
    if {$total == 0} {
        puts "$name: no tests ran"
        lappend broken $name
        incr failed
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "$name: exited with an error after its tests"
        lappend broken $name
        incr failed
    }
}

if {[llength $broken] > 0} {
    puts "files that did not run cleanly: [join $broken {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
