# Wake-up figures

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set vdd [vco::environment SIGNOFF_VDD]
puts "post_wake: reading $folder/wake.txt"
set data [measure::read_wrdata [file join $folder wake.txt]]
set times [dict get $data time]
set vdiff [vco::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]]

# Take the en edge at the pin as the start
set en_edge [lindex [measure::crossings $times [dict get $data v(en)] [expr {$vdd / 2.0}] rise] 0]
set result [vco::settling $times $vdiff $en_edge 100e-9]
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

# Judge every slow node against its DC target over whole carrier periods at the end
# Each may move the carrier by a quarter of the 0.1 % budget (0.61 MHz at 2.44 GHz): 1 mV
# on pgate at about 0.6 MHz/mV, 1.7 mV on the varactor bias at the 350 MHz/V Kvco budget.
set rises [measure::crossings $times $vdiff 0.0 rise]
set check_rises {}
foreach t $rises {
    if {$t >= [lindex $times end] - 20e-9} {
        lappend check_rises $t
    }
}
if {[llength $check_rises] < 2} {
    error "post_wake: [llength $check_rises] carrier periods in the last 20 ns"
}
set check_from [lindex $check_rises 0]
set check_to [lindex $check_rises end]
foreach {node target limit} {
    pgate diode 1e-3
    vwell vwell_target 1.7e-3
    vgate vgate_target 1.7e-3
    gate_p vgate 1.7e-3
    gate_n vgate 1.7e-3
} {
    set error_v [vco::steady_error $times [dict get $data $node] [dict get $data $target] \
        $check_from $check_to]
    if {abs($error_v) > $limit} {
        error [format "post_wake: %s is %.2f mV from its DC target at the end of the run,\
            more than %.1f mV, so the run has not reached steady state" \
            $node [expr {$error_v * 1e3}] [expr {$limit * 1e3}]]
    }
    vco::report ${node}_error_mv [expr {$error_v * 1e3}]
}

# Settle the tail gate to 1 % of the tail current, against the diode node
# No DC current flows in Rf, so the diode node's voltage is the value that pgate must reach.
set t_final [expr {[lindex $times end] - 50e-9}]
set tail_id [expr {abs([measure::final_value $times [dict get $data tail_id] $t_final])}]
set tail_gm [measure::final_value $times [dict get $data tail_gm] $t_final]
set diode [measure::final_value $times [dict get $data diode] $t_final]
lassign [vco::columns [vco::window_average $times [dict get $data pgate] 4e-9]] pgate_times pgate
set tolerance [expr {0.01 * $tail_id / $tail_gm / abs($diode)}]
set pgate_settle [measure::settle_time $pgate_times $pgate $diode $tolerance $en_edge]
vco::report pgate_settle_ns [expr {$pgate_settle * 1e9}]

# Report the headroom after settling
set common [measure::final_value $times [dict get $data v(tank_n)] $t_final]
set source_p [measure::final_value $times [dict get $data source_p] $t_final]
vco::report vgs_n_v $common
vco::report vgs_p_v [expr {$source_p - $common}]
vco::report tail_vds_v [expr {$vdd - $source_p}]
vco::report tail_ma [expr {$tail_id * 1e3}]
vco::print_figures
