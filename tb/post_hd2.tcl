# Second harmonic at the buffer output

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
puts "post_hd2: reading $folder/hd2"
set data [measure::read_wrdata [file join $folder hd2]]
set times [dict get $data time]
set t_end [lindex $times end]

# Analyse exactly 100 carrier periods that end 1 ns before the run
set f0 [vco::mean_frequency $times [dict get $data vdiff] [expr {$t_end - 100e-9}] $t_end]
set cycles 100
set t_start [expr {$t_end - 1e-9 - $cycles / $f0}]
vco::report carrier_mhz [expr {$f0 / 1e6}]
vco::report hd2_dbc [measure::harmonic_dbc $times [dict get $data output] $f0 2 $t_start $cycles]
vco::report hd3_dbc [measure::harmonic_dbc $times [dict get $data output] $f0 3 $t_start $cycles]
vco::print_figures
