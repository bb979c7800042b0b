#!/usr/bin/env tclsh
# Duftank counter testbench runner

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tests/rtl/run.tcl ?build_folder?"
    exit 2
}
if {[llength $argv] == 1} {
    set build [file normalize [lindex $argv 0]]
} else {
    set build [file join $root build rtl]
}

proc stop {message} {
    puts stderr "error: $message"
    exit 1
}

# Find the tools
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}

# Compile from source
file mkdir $build
set image [file join $build duftank_counter_tb.vvp]
file delete $image
set sources [list [file join $root rtl duftank_counter.sv] [file join $root tests rtl duftank_counter_tb.sv]]
puts "compiling [llength $sources] files into $image"
flush stdout
if {[catch {exec iverilog -g2012 -Wall -s duftank_counter_tb -o $image {*}$sources 2>@1} message]} {
    puts $message
    stop "iverilog failed"
}
if {$message ne ""} {
    puts $message
}

# Run and pass the output through as it comes
puts "running $image"
flush stdout
set channel [open |[list vvp -n $image 2>@1] r]
set last ""
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[string trim $line] ne ""} {
        set last $line
    }
}
if {[catch {close $channel} message]} {
    stop "vvp exited with an error"
}
if {![regexp {^(\d+) passed, 0 failed$} $last -> passed] || $passed == 0} {
    stop "no clean summary line from the testbench"
}
exit 0
