# Long wake run figures

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set vdd [vco::environment SIGNOFF_VDD]
puts "post_longwake: reading $folder/wake.txt"
set data [measure::read_wrdata [file join $folder wake.txt]]
vco::need_columns $data {time v(tank_p) v(tank_n) v(en) pgate vgate vwell} \
    [file join $folder wake.txt]
set times [dict get $data time]
set vdiff [vco::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]]
set end [lindex $times end]
set start [expr {$end - 1e-6}]

# Keep the fit clear of the wake-up
set en_edge [lindex [measure::crossings $times [dict get $data v(en)] [expr {$vdd / 2.0}] rise] 0]
if {$en_edge eq "" || $start < $en_edge + 150e-9} {
    error "post_longwake: the last microsecond does not start 150 ns after the en edge"
}

# Fit the carrier over the last microsecond
set drift [vco::frequency_drift $times $vdiff $start $end]
vco::report carrier_mhz [expr {[dict get $drift frequency] / 1e6}]
vco::report carrier_drift_ppm_per_us [dict get $drift ppm_per_us]

# Judge pgate, vgate and vwell against their DC targets over whole periods in the last 20 ns,
# and fit their drift over the last microsecond from 4 ns means
lassign [vco::last_periods $times $vdiff 20e-9] first last
set targets [vco::logged $folder {dc_diode_v dc_vgate_v dc_vwell_v}]
foreach {node target} {pgate dc_diode_v vgate dc_vgate_v vwell dc_vwell_v} {
    set values [dict get $data $node]
    set offset [vco::steady_error $times $values [dict get $targets $target] $first $last]
    vco::report ${node}_offset_mv [expr {$offset * 1e3}]
    lassign [vco::columns [vco::window_average $times $values 4e-9]] mean_times means
    lassign [vco::after_time $mean_times $means $start] mean_times means
    lassign [vco::line_fit $mean_times $means] slope
    vco::report ${node}_drift_mv_per_us [expr {$slope * 1e-3}]
}
vco::print_figures
