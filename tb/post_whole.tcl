# Test count, carrier and flag on the slow pin

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set vdd [vco::environment SIGNOFF_VDD]
set run [lindex $argv 0]
if {$run ni {whole noosc}} {
    error "post_whole: give whole or noosc, not '$run'"
}
puts "post_whole: reading $folder/$run"
set data [measure::read_wrdata [file join $folder $run]]
set times [dict get $data time]
set threshold [expr {$vdd / 2.0}]

# Decode the frame: start bit, count MSB first, flag
set edges [measure::crossings $times [dict get $data v(ref_gated)] $threshold rise]
if {[llength $edges] < 40} {
    error "post_whole: [llength $edges] reference edges, the frame needs 40"
}
set bit_period [expr {([lindex $edges 39] - [lindex $edges 0]) / 39.0}]
set bits [measure::decode_frame $times [dict get $data v(sout)] $threshold $bit_period 9]
set count 0
foreach bit [lrange $bits 0 7] {
    set count [expr {2 * $count + $bit}]
}
set flag [lindex $bits 8]
vco::report count $count %d
vco::report flag $flag %d

# The window is open from reference edge 18 to edge 34 after the reset release
set window_start [lindex $edges 17]
set window_end [lindex $edges 33]
if {$run eq "noosc"} {
    set carrier_edges [measure::count_edges $times [dict get $data vdiff] 0.0 $window_start $window_end]
    vco::report carrier_edges $carrier_edges %d
    vco::print_figures
    return
}

# Compare the count with clk_div over the same window
set divided [vco::mean_frequency $times [dict get $data v(clk_div)] $window_start $window_end $threshold]
set expected [expr {$divided * ($window_end - $window_start)}]
vco::report divided_mhz [expr {$divided / 1e6}]
vco::report expected_count $expected
vco::report count_error [expr {abs($count - $expected)}]
vco::report carrier_mhz [expr {[vco::mean_frequency $times [dict get $data vdiff] $window_start $window_end] / 1e6}]

# Count carrier cycles as rising zero crossings of the tank, so that a buffer or
# divider that drops an edge shows up against the count
set carrier_rises [measure::crossings $times [dict get $data vdiff] 0.0 rise]
set window_cycles [lindex [measure::interval_counts $carrier_rises [list $window_start $window_end]] 0]
vco::report window_cycles $window_cycles %d
vco::report carrier_count_error [expr {abs($count - $window_cycles / 16.0)}]

# Count carrier cycles in every clk_div period of the window
set div_edges {}
foreach t [measure::crossings $times [dict get $data v(clk_div)] $threshold rise] {
    if {$t >= $window_start && $t <= $window_end} {
        lappend div_edges $t
    }
}
if {[llength $div_edges] < 2} {
    error "post_whole: [llength $div_edges] clk_div edges in the window"
}
set ratios [measure::interval_counts $carrier_rises $div_edges]
vco::report divide_ratio_min [tcl::mathfunc::min {*}$ratios] %d
vco::report divide_ratio_max [tcl::mathfunc::max {*}$ratios] %d
vco::print_figures
