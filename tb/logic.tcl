#!/usr/bin/env tclsh
# Duftank logic bench runner

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb logic_summary.tcl]

proc stop {message} {
    puts stderr "logic: error: $message"
    exit 1
}

# Read the arguments
set usage "usage: tclsh tb/logic.tcl ?-check? ?params_folder? ?work_folder?"
set check 0
set positional {}
foreach argument $argv {
    if {$argument eq "-check"} {
        set check 1
    } elseif {[string match -* $argument]} {
        puts stderr $usage
        exit 2
    } else {
        lappend positional $argument
    }
}
if {[llength $positional] > 2} {
    puts stderr $usage
    exit 2
}
if {[llength $positional] >= 1} {
    set params [file normalize [lindex $positional 0]]
} else {
    set params [file join $root model params tt]
}
if {[llength $positional] == 2} {
    set work [file normalize [lindex $positional 1]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}

# Find the tools and the model's parameters
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}
if {![file isfile [file join $params duftank_params.svh]]} {
    stop "no duftank_params.svh in $params"
}

# Compile the model, the counter and the bench
file mkdir $work
set image [file join $work duftank_logic_tb.vvp]
file delete $image
set sources [list \
    [file join $root model duftank_model.sv] \
    [file join $root rtl duftank_counter.sv] \
    [file join $root tb logic_tb.sv]]
puts "logic: compiling with the parameters in $params"
flush stdout
if {[catch {exec iverilog -g2012 -Wall -I $params -s duftank_logic_tb -o $image {*}$sources 2>@1} message]} {
    puts $message
    stop "iverilog failed"
}
if {$message ne ""} {
    puts $message
}
if {![file isfile $image]} {
    stop "iverilog wrote no image"
}

# Run, passing the output through as it comes
puts "logic: running $image"
flush stdout
set log [open [file join $work logic.log] w]
set channel [open |[list vvp -n $image 2>@1] r]
set output ""
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    puts $log $line
    append output $line \n
}
close $log
if {[catch {close $channel}]} {
    stop "vvp exited with an error"
}

# Check the summary
if {[catch {logic_summary $output} figures]} {
    stop $figures
}
set failures [dict get $figures failures]
set unknowns [dict get $figures reset_unknowns]
puts "logic: [dict get $figures cases] cases, $failures failed, $unknowns unknown samples of sout after reset"
if {$check && ($failures > 0 || $unknowns > 0)} {
    exit 1
}
exit 0
