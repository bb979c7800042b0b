# Tests of the flow figures

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_figures.tcl]
configure {*}$argv

set cases [file join $root tests cases flow]
set scratch [file join $root build tests flow_figures_[pid]]
file delete -force $scratch
file mkdir $scratch

set report [measure::read_text [file join $cases finish.rpt]]
set log [measure::read_text [file join $cases route.log]]
set drc [measure::read_text [file join $cases route_drc.rpt]]

# Exchange two strings, so the worst path moves to the other place
proc exchange {text first second} {
    return [string map [list @ $second] [string map [list $second $first] [string map [list $first @] $text]]]
}

# Work folder laid out as the flow writes it
proc work_folder {name report log drc} {
    set work [file join $::scratch $name]
    file mkdir [file join $work $flowfig::stage] [file join $work $flowfig::log_stage]
    foreach {path text} [list [file join $work $flowfig::stage 6_finish.rpt] $report \
            [file join $work $flowfig::log_stage 5_2_route.log] $log \
            [file join $work $flowfig::stage 5_route_drc.rpt] $drc] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $work
}

test flow-1 {known setup and hold slack} -body {
    puts "flow_figures.test: reading the report excerpt"
    list [flowfig::setup_slack $report] [flowfig::hold_slack $report]
} -result {0.42 0.11}

test flow-2 {worst hold path in either place} -body {
    set swapped [exchange $report "0.11   slack" "0.25   slack"]
    list [flowfig::hold_slack $report] [flowfig::hold_slack $swapped] \
        [regexp {0.25   slack.*0.11   slack.*path_delay max} $swapped]
} -result {0.11 0.11 1}

test flow-3 {worst setup path in either place} -body {
    set swapped [exchange $report "0.42   slack" "19.38   slack"]
    list [flowfig::setup_slack $report] [flowfig::setup_slack $swapped] \
        [regexp {19.38   slack.*0.42   slack.*unconstrained} $swapped]
} -result {0.42 0.42 1}

test flow-4 {negative slack keeps its sign} -body {
    set violated [string map {"0.11   slack (MET)" "-0.05   slack (VIOLATED)"} $report]
    flowfig::hold_slack $violated
} -result {-0.05}

test flow-5 {stated worst slack that disagrees with the paths} -body {
    flowfig::setup_slack [string map {"worst slack max 0.42" "worst slack max 0.84"} $report]
} -returnCodes error -match glob -result {*disagrees*}

test flow-6 {missing section} -body {
    flowfig::hold_slack [string map {"path_delay min" "path_delay mix"} $report]
} -returnCodes error -match glob -result {*no section 'finish report_checks -path_delay min'*}

test flow-7 {path at a corner that was not asked for} -body {
    flowfig::hold_slack [string map {"Corner: slow" "Corner: typ"} $report]
} -returnCodes error -match glob -result {*corner 'typ'*}

test flow-8 {path with no corner} -body {
    flowfig::hold_slack [string map {"Corner: fast\n" ""} $report]
} -returnCodes error -match glob -result {*names no corner*}

test flow-9 {garbled slack} -body {
    flowfig::hold_slack [string map {"0.11   slack" "0.1x   slack"} $report]
} -returnCodes error -match glob -result {*not a number: '0.1x'*}

test flow-10 {section with no path} -body {
    flowfig::hold_slack [string map {"Startpoint:" "Start:"} $report]
} -returnCodes error -match glob -result {*no path*}

test flow-11 {known route violations, log and DRC report agreeing} -body {
    list [flowfig::route_violations $log $drc] \
        [flowfig::route_violations [string map {"violations = 2." "violations = 0."} $log] ""]
} -result {2 0}

test flow-12 {DRC report that disagrees with the log} -body {
    flowfig::route_violations $log ""
} -returnCodes error -match glob -result {*lists 0 violations, its log 2*}

test flow-13 {routing log cut short} -body {
    flowfig::route_violations [string map {"Complete detail routing" "Start pin access"} $log] $drc
} -returnCodes error -match glob -result {*does not reach the end*}

test flow-14 {routing log with no count} -body {
    flowfig::route_violations [string map {"Number of violations" "Number of nets"} $log] $drc
} -returnCodes error -match glob -result {*no violation count*}

test flow-15 {whole work folder} -body {
    flowfig::figures [work_folder whole $report $log $drc]
} -result {setup_slack_ns 0.42 hold_slack_ns 0.11 route_violations 2}

test flow-16 {work folder with the DRC report missing} -body {
    set work [work_folder missing $report $log $drc]
    file delete [file join $work $flowfig::stage 5_route_drc.rpt]
    flowfig::figures $work
} -returnCodes error -match glob -result {*no file*5_route_drc.rpt*}

test flow-17 {command exits non-zero on an empty work folder} -body {
    file mkdir [file join $scratch empty]
    set status [catch {exec [info nameofexecutable] [file join $root flow flow_figures.tcl] \
        [file join $scratch empty] 2>@1} output]
    list $status [string match "*no file*6_finish.rpt*" $output]
} -result {1 1}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failures > 0}]
