# Wake-up figures

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set vdd [vco::environment SIGNOFF_VDD]
puts "post_wake: reading $folder/wake.txt"
set data [measure::read_wrdata [file join $folder wake.txt]]
set times [dict get $data time]
set vdiff [vco::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]]

# Take the en edge at the pin as the start
# The final frequency and amplitude are those of the run's last ref period, 31.25 ns, which
# averages the detector's pull at ref and lies after the one-shot has let pgate go; there
# check_steady below holds every slow node at its DC target. A mean over the last 100 ns
# took in part of the slow rise of the carrier, 0.06 % from 60 to 170 ns at tt.
set en_edge [lindex [measure::crossings $times [dict get $data v(en)] [expr {$vdd / 2.0}] rise] 0]
set result [vco::settling $times $vdiff $en_edge 31.25e-9]
vco::report settle_ns [expr {[dict get $result settle] * 1e9}]
vco::report frequency_settle_ns [expr {[dict get $result frequency_settle] * 1e9}]
vco::report amplitude_settle_ns [expr {[dict get $result amplitude_settle] * 1e9}]
vco::report carrier_mhz [expr {[dict get $result frequency] / 1e6}]
vco::report amplitude_v [dict get $result amplitude]

# Measure the one-shot
set fast [dict get $data fast]
set up [measure::crossings $times $fast [expr {$vdd / 2.0}] rise]
set down [measure::crossings $times $fast [expr {$vdd / 2.0}] fall]
if {[llength $up] != 1 || [llength $down] != 1} {
    error "post_wake: the one-shot fired [llength $up] times and ended [llength $down] times"
}
vco::report oneshot_ns [expr {([lindex $down 0] - [lindex $up 0]) * 1e9}]

# Judge every slow node against its DC target at the end of the run
set targets [vco::check_steady $folder $times $vdiff $data]

# Settle the tail gate to 1 % of the tail current, against the diode node
# No DC current flows in Rf, so the diode node's voltage is the value that pgate must reach.
set t_final [expr {[lindex $times end] - 50e-9}]
set tail_id [expr {abs([measure::final_value $times [dict get $data tail_id] $t_final])}]
set gm_over_id [expr {abs([measure::final_value $times [dict get $data gm_over_id] $t_final])}]
set diode [dict get $targets dc_diode_v]
lassign [vco::columns [vco::window_average $times [dict get $data pgate] 4e-9]] pgate_times pgate
set tolerance [expr {0.01 / $gm_over_id / abs($diode)}]
set pgate_settle [measure::settle_time $pgate_times $pgate $diode $tolerance $en_edge]
vco::report pgate_settle_ns [expr {$pgate_settle * 1e9}]

# Report the headroom after settling
set common [measure::final_value $times [dict get $data v(tank_n)] $t_final]
set source_p [measure::final_value $times [dict get $data source_p] $t_final]
vco::report vgs_n_v $common
vco::report vgs_p_v [expr {$source_p - $common}]
set supply [measure::final_value $times [dict get $data supply] $t_final]
vco::report tail_vds_v [expr {$supply - $source_p}]

# Judge saturation against the tail's own Vdsat at the enabled operating point
# BSIM4 gives Vdsat as a positive magnitude for either device type.
set vdsat [dict get [vco::logged $folder dc_tail_vdsat_v] dc_tail_vdsat_v]
if {$vdsat <= 0} {
    error "post_wake: the tail's Vdsat $vdsat V is not positive"
}
vco::report tail_vdsat_v $vdsat
vco::report tail_vds_minus_vdsat_v [expr {$supply - $source_p - $vdsat}]
vco::report tail_ma [expr {$tail_id * 1e3}]
vco::print_figures
