# Flow figures of the routed counter

source [file join [file dirname [file dirname [file normalize [info script]]]] tb measure.tcl]

namespace eval flowfig {
    variable corners {slow fast}
    variable stage reports/sky130hd/duftank_counter/base
    variable log_stage logs/sky130hd/duftank_counter/base
}

proc flowfig::fail {message} {
    return -code error -errorcode FLOWFIG "flow_figures: $message"
}

# Split an ORFS report into its sections by their titles
proc flowfig::sections {text} {
    set result [dict create]
    set lines [split $text \n]
    set count [llength $lines]
    set title ""
    set body {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^=+$} $line] && $index + 2 < $count
                && [regexp {^-+$} [lindex $lines $index+2]]} {
            if {$title ne ""} {
                dict set result $title [join $body \n]
            }
            set title [string trim [lindex $lines $index+1]]
            set body {}
            incr index 2
            continue
        }
        lappend body $line
    }
    if {$title ne ""} {
        dict set result $title [join $body \n]
    }
    return $result
}

proc flowfig::section {sections title} {
    if {![dict exists $sections $title]} {
        fail "no section '$title' in the final report"
    }
    return [dict get $sections $title]
}

proc flowfig::number {what text} {
    if {![string is double -strict $text]} {
        fail "$what is not a number: '$text'"
    }
    return $text
}

# Worst slack of the paths in one report_checks section, each at the slow or fast corner
proc flowfig::worst_path_slack {text what} {
    variable corners
    set starts [regexp -all -indices -inline -line {^Startpoint:} $text]
    if {[llength $starts] == 0} {
        fail "no path in the $what section"
    }
    lappend starts [list [string length $text] 0]
    set worst ""
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set first [lindex $starts $index 0]
        set last [expr {[lindex $starts $index+1 0] - 1}]
        set path [string range $text $first $last]
        if {![regexp -line {^Startpoint:\s*(\S+)} $path -> start]} {
            fail "unreadable startpoint in the $what section"
        }
        if {![regexp -line {^Corner:\s*(\S+)\s*$} $path -> corner]} {
            fail "path from $start in the $what section names no corner"
        }
        if {$corner ni $corners} {
            fail "path from $start in the $what section is at corner '$corner', not [join $corners { or }]"
        }
        set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$} $path]
        if {[llength $slacks] != 2} {
            fail "path from $start in the $what section has no single slack line"
        }
        set slack [number "slack of the path from $start" [lindex $slacks 1]]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Setup slack, checked against the report's own worst slack
proc flowfig::setup_slack {report} {
    set sections [sections $report]
    set summary [section $sections "finish report_worst_slack"]
    if {![regexp -line {^worst slack max\s+(\S+)\s*$} $summary -> stated]} {
        fail "no 'worst slack max' line in the final report"
    }
    set stated [number "worst slack max" $stated]
    set worst [worst_path_slack [section $sections "finish report_checks -path_delay max"] "max path"]
    if {abs($worst - $stated) > 0.006} {
        fail "worst setup path slack $worst disagrees with the stated worst slack $stated"
    }
    return $worst
}

proc flowfig::hold_slack {report} {
    set sections [sections $report]
    return [worst_path_slack [section $sections "finish report_checks -path_delay min"] "min path"]
}

# Violations left by the router, from its log and its DRC report, which must agree
proc flowfig::route_violations {log drc} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$} $log]
    if {[llength $counts] == 0} {
        fail "no violation count in the routing log"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        fail "the routing log does not reach the end of detail routing"
    }
    set count [lindex $counts end]
    if {![string is integer -strict $count] || $count < 0} {
        fail "violation count is not a count: '$count'"
    }
    set listed [llength [regexp -all -inline -line {^violation type:} $drc]]
    if {$listed != $count} {
        fail "the router's DRC report lists $listed violations, its log $count"
    }
    return $count
}

proc flowfig::figures {work} {
    variable stage
    variable log_stage
    set report [measure::read_text [file join $work $stage 6_finish.rpt]]
    set log [measure::read_text [file join $work $log_stage 5_2_route.log]]
    set drc [measure::read_text [file join $work $stage 5_route_drc.rpt]]
    return [list \
        setup_slack_ns [setup_slack $report] \
        hold_slack_ns [hold_slack $report] \
        route_violations [route_violations $log $drc]]
}

if {[info exists argv0] && [file tail $argv0] eq "flow_figures.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/flow_figures.tcl WORK_HOME"
        exit 2
    }
    puts "flow_figures: reading the final reports under [lindex $argv 0]"
    if {[catch {flowfig::figures [lindex $argv 0]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
