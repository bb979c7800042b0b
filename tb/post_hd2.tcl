# Harmonics at the buffer output and reference spurs on the tank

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

# Fit the spurs over eight ref periods after the one-shot, which ends by 131 ns
set spur_start 140e-9
set spurs [vco::reference_spurs $times [dict get $data vdiff] $spur_start \
    [expr {$spur_start + 8 * 31.25e-9}]]
puts [format "post_hd2: %d cycles, residual %.1f kHz rms, drift %.3f MHz/us" \
    [dict get $spurs cycles] [expr {[dict get $spurs residual_rms] / 1e3}] \
    [expr {[dict get $spurs drift] / 1e12}]]
vco::report deviation_32mhz_khz [expr {[dict get $spurs deviation_32mhz] / 1e3}]
vco::report deviation_64mhz_khz [expr {[dict get $spurs deviation_64mhz] / 1e3}]
vco::report spur_32mhz_dbc [dict get $spurs spur_32mhz_dbc]
vco::report spur_64mhz_dbc [dict get $spurs spur_64mhz_dbc]
vco::print_figures
