# Tests of the logic bench's output reader and runner

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb logic_summary.tcl]
configure {*}$argv

set cases [file join $root tests cases logic]
set scratch [file join $root build tests logic_bench_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a case with one line replaced, or dropped when the replacement is empty
proc edited_case {name old new} {
    set lines {}
    set found 0
    foreach line [split [read_case $name] \n] {
        if {$line eq $old} {
            set found 1
            if {$new ne ""} {
                lappend lines $new
            }
        } else {
            lappend lines $line
        }
    }
    if {!$found} {
        error "edited_case: no line '$old' in $name"
    }
    return [join $lines \n]
}

# Run the runner and return its exit code and output
proc run_runner {args} {
    puts "logic_bench: running the runner with $args"
    set status [catch {exec [info nameofexecutable] [file join $::root tb logic.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code $output]
}

# Known answers

test summary-pass {a clean run gives zero figures and its case count} -body {
    set figures [logic_summary [read_case pass.log]]
    list [dict get $figures failures] [dict get $figures reset_unknowns] [dict get $figures cases]
} -result {0 0 3}

test summary-failing {failed cases and unknowns are read as printed} -body {
    set figures [logic_summary [read_case failing.log]]
    list [dict get $figures failures] [dict get $figures reset_unknowns] [dict get $figures cases]
} -result {2 5 4}

# Missing and garbled output

test summary-no-failures {a run without its failures line fails} -body {
    logic_summary [edited_case pass.log "failures = 0" ""]
} -returnCodes error -result {no failures figure}

test summary-no-unknowns {a run without its reset figure fails} -body {
    logic_summary [edited_case pass.log "reset_unknowns = 0" ""]
} -returnCodes error -result {no reset_unknowns figure}

test summary-garbled-figure {a figure that is not a count fails} -body {
    logic_summary [edited_case failing.log "failures = 2" "failures = two"]
} -returnCodes error -result {unparsed figure: failures = two}

test summary-figure-twice {a figure printed twice fails} -body {
    logic_summary "[read_case pass.log]\nfailures = 0\n"
} -returnCodes error -result {failures printed twice}

test summary-understated {failures below the failed case lines fail} -body {
    logic_summary [edited_case failing.log "failures = 2" "failures = 0"]
} -returnCodes error -result {failures 0 against 2 failed case lines}

test summary-case-total {a case total that disagrees with the case lines fails} -body {
    logic_summary [edited_case failing.log "cases run: 4" "cases run: 5"]
} -returnCodes error -result {case total 5 against 4 case lines}

test summary-no-case-total {a run without its case total fails} -body {
    logic_summary [edited_case pass.log "cases run: 3" ""]
} -returnCodes error -result {no case total}

test summary-nothing-ran {zero failures from no case at all fails} -body {
    logic_summary "cases run: 0\nreset_unknowns = 0\nfailures = 0\n"
} -returnCodes error -result {no case ran}

test summary-unparsed-case {a case line without a verdict fails} -body {
    logic_summary [edited_case pass.log \
        "case clk_div held low, bias off: pass, count 0, flag 0 (expected 0 and 0)" \
        "case clk_div held low, bias off: maybe"]
} -returnCodes error -result {unparsed case line: case clk_div held low, bias off: maybe}

test summary-tool-error {an error from the simulator fails the run} -body {
    logic_summary "[read_case pass.log]\nERROR: duftank_model.sv:58: pin current\n"
} -returnCodes error -result {bench reported an error: ERROR: duftank_model.sv:58: pin current}

# Runner

test runner-no-params {a missing parameter folder fails} -body {
    lassign [run_runner [file join $cases missing_params] [file join $scratch missing]] code output
    list $code [string match "*no duftank_params.svh in*" $output]
} -result {1 1}

test runner-garbled-params {a parameter file that does not compile fails} -body {
    lassign [run_runner [file join $cases params_garbled] [file join $scratch garbled]] code output
    list $code [string match "*iverilog failed*" $output]
} -result {1 1}

test runner-bad-option {an unknown option fails} -body {
    lindex [run_runner -fast] 0
} -result 2

file delete -force $scratch
cleanupTests
