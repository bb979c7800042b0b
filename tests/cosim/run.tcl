#!/usr/bin/env tclsh
# Duftank counter d_cosim smoke test

package require Tcl 8.6

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tb measure.tcl]

if {[llength $argv] > 2} {
    puts stderr "usage: tclsh tests/cosim/run.tcl ?build_folder? ?run_folder?"
    exit 2
}
set build [file normalize [expr {[llength $argv] >= 1 ? [lindex $argv 0] : [file join $root build rtl]}]]
set run [file normalize [expr {[llength $argv] >= 2 ? [lindex $argv 1] : [file join $root build cosim]}]]

set bit_period 31.25e-9
set expected_count [expr {152.625e6 * 16 * $bit_period}]
set passed 0
set failed 0

proc stop {message} {
    puts stderr "error: $message"
    exit 1
}

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# Find the tools
foreach tool {iverilog ngspice} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool is not installed"
    }
}

# Compile the counter for d_cosim
file mkdir $build
set image [file join $build duftank_counter_cosim.vvp]
file delete $image
set sources [list [file join $root rtl duftank_counter_cosim.sv] [file join $root rtl duftank_counter.sv]]
puts "compiling $image"
flush stdout
if {[catch {exec iverilog -g2012 -Wall -s duftank_counter_cosim -o $image {*}$sources 2>@1} message]} {
    puts $message
    stop "iverilog failed"
}

# Point the deck at this build
set channel [open [file join $root tests cosim counter_cosim.sp] r]
set deck [read $channel]
close $channel
set default_image {sim_args=["duftank_counter_cosim.vvp"]}
if {[string first $default_image $deck] < 0} {
    stop "the deck does not name $default_image"
}

file delete -force $run
file mkdir $run
file copy $image [file join $run duftank_counter_cosim.vvp]
set channel [open [file join $run counter_cosim.sp] w]
puts -nonewline $channel $deck
close $channel

# Simulate
puts "running ngspice in $run"
flush stdout
set here [pwd]
cd $run
set status [catch {exec ngspice -b counter_cosim.sp > ngspice.log 2>@1}]
cd $here
set channel [open [file join $run ngspice.log] r]
set log [read $channel]
close $channel
foreach line [split $log \n] {
    if {[regexp {^(count|flag) = |^error|[Ee]rror:} $line]} {
        puts $line
    }
}
if {$status != 0} {
    stop "ngspice failed, see [file join $run ngspice.log]"
}

# Check the deck's own decode
set counts [regexp -all -inline -line {^count = (\d+)$} $log]
set flags [regexp -all -inline -line {^flag = (\d+)$} $log]
if {[llength $counts] != 2 || [llength $flags] != 2} {
    stop "the log holds no single 'count = N' and 'flag = N'"
}
set count [lindex $counts 1]
set flag [lindex $flags 1]
set error [expr {abs($count - $expected_count)}]
puts [format "count_error = %.3f" $error]
check "count" [expr {$error <= 1.0}] [format "%d against %.4f" $count $expected_count]
check "flag" [expr {$flag == 1}] "$flag against 1"

# Decode the same frame from the waveform
set data [measure::read_wrdata [file join $run counter_cosim_sout.txt]]
set bits [measure::decode_frame [dict get $data time] [dict get $data v(sout)] 0.9 $bit_period 9]
set decoded_count 0
foreach bit [lrange $bits 0 7] {
    set decoded_count [expr {2 * $decoded_count + $bit}]
}
set decoded_flag [lindex $bits 8]
check "waveform decode" [expr {$decoded_count == $count && $decoded_flag == $flag}] \
    "count $decoded_count, flag $decoded_flag"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
