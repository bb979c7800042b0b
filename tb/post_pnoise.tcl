# Phase-noise estimate

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set temperature [expr {[vco::environment SIGNOFF_TEMP] + 273.15}]
set offset 1e6

# Find the resonance of an admittance file and the slope of its susceptance
proc resonance {path} {
    set data [measure::read_wrdata $path]
    set names [dict keys $data]
    set frequency [dict get $data [lindex $names 0]]
    set susceptance [dict get $data [lindex $names end]]
    set crossings [measure::crossings $frequency $susceptance 0.0 rise]
    if {[llength $crossings] != 1} {
        error "post_pnoise: $path has [llength $crossings] resonances"
    }
    set f0 [lindex $crossings 0]
    set index [lsearch -sorted -real -bisect $frequency $f0]
    set slope [expr {([lindex $susceptance $index+1] - [lindex $susceptance $index]) /
        ([lindex $frequency $index+1] - [lindex $frequency $index])}]
    return [list $f0 $slope $data $index]
}

puts "post_pnoise: reading $folder"
set values [vco::logged $folder {op_gm_n_s op_gm_p_s op_gm_tail_s noise_total_v2 noise_active_v2
    rb_noise_v2 vgate_noise_v2 well_noise_v2 pgate_noise_v2 tail_own_noise_v2 source_impedance_ohm
    probe_well_v0 probe_well_v2 probe_tune_v0 probe_tune_v1}]

# Take amplitude, f0 and tail current from the settled carrier
foreach run {nominal pushed} {
    set data [measure::read_wrdata [file join $folder pnoise_$run]]
    set times [dict get $data time]
    set t_end [lindex $times end]
    set frequency($run) [vco::mean_frequency $times [dict get $data vdiff] \
        [expr {$t_end - 100e-9}] $t_end]
    lassign [vco::columns [measure::cycle_amplitude $times [dict get $data vdiff]]] a_times a_values
    set amplitude($run) [measure::final_value $a_times $a_values [expr {$t_end - 50e-9}]]
    set tail($run) [expr {abs([measure::final_value $times [dict get $data tail_id] \
        [expr {$t_end - 50e-9}]])}]
}
set pushing [expr {($frequency(pushed) - $frequency(nominal)) / ($tail(pushed) - $tail(nominal))}]

# Load the tank: capacitance from the susceptance slope, loss with the pairs' gm added back
lassign [resonance [file join $folder pnoise_admittance]] f_small slope data index
set conductance_name [lindex [dict keys $data] 1]
set conductance [lindex [dict get $data $conductance_name] $index]
set capacitance [expr {$slope / (2.0 * 3.141592653589793) / 2.0}]
set loss [expr {$conductance + ([dict get $values op_gm_n_s] + [dict get $values op_gm_p_s]) / 2.0}]
if {$loss <= 0} {
    error "post_pnoise: tank loss $loss S is not positive"
}
set quality [expr {2.0 * 3.141592653589793 * $f_small * $capacitance / $loss}]
set power [expr {$amplitude(nominal) ** 2 / 2.0 * $loss}]

# Noise factor of the linearised core
set total [dict get $values noise_total_v2]
set active [dict get $values noise_active_v2]
if {$active >= $total} {
    error "post_pnoise: active noise $active is not below the total $total"
}
set factor [expr {$total / ($total - $active)}]
set factor_db [expr {10.0 * log10($factor)}]

# Sensitivities from the resonance shifts
set f0_probe {}
foreach step {0 1 2} {
    lappend f0_probe [lindex [resonance [file join $folder pnoise_probe$step]] 0]
}
set kvco [expr {([lindex $f0_probe 1] - [lindex $f0_probe 0]) /
    ([dict get $values probe_tune_v1] - [dict get $values probe_tune_v0])}]
set well_step [expr {[dict get $values probe_well_v2] - [dict get $values probe_well_v0]}]
if {abs($well_step) < 1e-3 || abs($well_step) > 0.1} {
    error "post_pnoise: the well probe moved vwell by $well_step V, outside 1 to 100 mV"
}
set kwell [expr {([lindex $f0_probe 2] - [lindex $f0_probe 0]) / $well_step}]

# Estimate the phase noise at 1 MHz
# The varactor's capacitance follows vtune - vgate, so vgate acts with the full Kvco and each
# gate's own Rb with half of it. The two Rb are independent, so their terms add in power.
set leeson [measure::leeson_dbc $factor_db $temperature $power $frequency(nominal) $quality $offset]
set varactor [expr {[measure::fm_dbc [expr {abs($kvco) / 2.0}] [dict get $values rb_noise_v2] $offset]
    + 10.0 * log10(2.0)}]
set gate_bias [measure::fm_dbc [expr {abs($kvco)}] [dict get $values vgate_noise_v2] $offset]
set well [measure::fm_dbc [expr {abs($kwell)}] [dict get $values well_noise_v2] $offset]
set tail_noise [expr {[dict get $values tail_own_noise_v2] / [dict get $values source_impedance_ohm] ** 2
    + [dict get $values pgate_noise_v2] * [dict get $values op_gm_tail_s] ** 2}]
set tail_fm [measure::fm_dbc [expr {abs($pushing)}] $tail_noise $offset]
set total_pn [measure::power_sum_db $leeson $varactor $gate_bias $well $tail_fm]

vco::report f0_mhz [expr {$frequency(nominal) / 1e6}]
vco::report amplitude_v $amplitude(nominal)
vco::report tail_ma [expr {$tail(nominal) * 1e3}]
vco::report loaded_q $quality
vco::report tank_loss_ohm [expr {1.0 / $loss}]
vco::report signal_power_mw [expr {$power * 1e3}]
vco::report noise_factor_db $factor_db
vco::report kvco_mhz_per_v [expr {abs($kvco) / 1e6}]
vco::report kwell_mhz_per_v [expr {abs($kwell) / 1e6}]
vco::report pushing_mhz_per_ma [expr {$pushing / 1e9}]
vco::report leeson_dbc $leeson
vco::report fm_varactor_dbc $varactor
vco::report fm_vgate_dbc $gate_bias
vco::report fm_well_dbc $well
vco::report fm_tail_dbc $tail_fm
vco::report pn_1mhz_dbc $total_pn
puts "post_pnoise: the phase noise is an estimate, Leeson's term plus the FM terms"
vco::print_figures
