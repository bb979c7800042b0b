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
    return [list $f0 $slope $data]
}

# Interpolate a column of a sweep at frequency f
proc at_frequency {data name f} {
    set frequency [dict get $data [lindex [dict keys $data] 0]]
    set index 0
    if {$f < [lindex $frequency 0] || $f > [lindex $frequency end]} {
        error "post_pnoise: $f Hz lies outside the sweep"
    }
    return [measure::interpolate $frequency [dict get $data $name] $f index]
}

puts "post_pnoise: reading $folder"
set names {carrier_ratio best_code}
foreach edge {0 1} {
    foreach name {tune_v noise_at_hz noise_total_v2 gate_noise_v2 vgate_noise_v2 well_noise_v2
            source_noise_v2 source_impedance_ohm} {
        lappend names ${name}_edge$edge
    }
    foreach point {0 1} {
        foreach node {vgate vwell core} {
            lappend names supply_${node}_re_edge$edge$point supply_${node}_im_edge$edge$point
        }
    }
    foreach step {0 1 2} {
        lappend names probe_well_v[expr {10 * $edge + $step}] probe_tune_v[expr {10 * $edge + $step}]
    }
}
set values [vco::logged $folder $names]

# Take amplitude, f0 and tail current from the settled carrier at the band centre
# The runs' 9.7 ps step reads the carrier about 0.2 % low; each is corrected with its own step.
foreach run {nominal pushed} {
    set data [measure::read_wrdata [file join $folder pnoise_$run]]
    set times [dict get $data time]
    set t_end [lindex $times end]
    set t_start [expr {$t_end - 100e-9}]
    set raw [vco::mean_frequency $times [dict get $data vdiff] $t_start $t_end]
    set frequency($run) [vco::trapezoid_corrected $raw [vco::effective_step $times $t_start $t_end]]
    lassign [vco::columns [measure::cycle_amplitude $times [dict get $data vdiff]]] a_times a_values
    set amplitude($run) [measure::final_value $a_times $a_values [expr {$t_end - 50e-9}]]
    set tail($run) [expr {abs([measure::final_value $times [dict get $data tail_id] \
        [expr {$t_end - 50e-9}]])}]
}
set pushing [expr {($frequency(pushed) - $frequency(nominal)) / ($tail(pushed) - $tail(nominal))}]
set four_kt [expr {4.0 * $measure::boltzmann * $temperature}]

# LDO output noise at 1 MHz that the supply FM term assumes, 20 nV/rtHz
set supply_noise_v2 [expr {(20e-9) ** 2}]

# Estimate each band edge of the code that covers the band
# The noise factor compares the noise at the tank with what its passive loss alone would
# give there. The loss is read with the core's bias off, so the pairs' output conductance
# counts as noise and F errs high. The varactor term takes the whole noise at one gate, which
# also holds vgate's share, so it errs high too. The varactor follows vtune - vgate, so vgate
# acts with the full Kvco and each gate with half of it.
foreach edge {0 1} {
    set running [resonance [file join $folder pnoise_admittance$edge]]
    lassign $running f_small slope data
    set passive [measure::read_wrdata [file join $folder pnoise_passive$edge]]
    set noise_at [dict get $values noise_at_hz_edge$edge]
    set conductance [at_frequency $data [lindex [dict keys $data] 1] $noise_at]
    set loss [at_frequency $passive [lindex [dict keys $passive] 1] $noise_at]
    if {$loss <= 0} {
        error "post_pnoise: tank loss $loss S at edge $edge is not positive"
    }
    set capacitance [expr {$slope / (2.0 * 3.141592653589793) / 2.0}]
    set quality [expr {2.0 * 3.141592653589793 * $f_small * $capacitance / $loss}]
    set power [expr {$amplitude(nominal) ** 2 / 2.0 * $loss}]
    set passive_noise [expr {$four_kt * $loss / $conductance ** 2}]
    set factor [expr {[dict get $values noise_total_v2_edge$edge] / $passive_noise}]
    if {$factor < 1.0} {
        error "post_pnoise: noise factor $factor at edge $edge is below 1"
    }
    set factor_db [expr {10.0 * log10($factor)}]
    set carrier [expr {$f_small * [dict get $values carrier_ratio]}]

    # Sensitivities from the resonance shifts
    set f0_probe {}
    foreach step {0 1 2} {
        lappend f0_probe [lindex [resonance [file join $folder pnoise_probe[expr {10 * $edge + $step}]]] 0]
    }
    set kvco [expr {([lindex $f0_probe 1] - [lindex $f0_probe 0]) /
        ([dict get $values probe_tune_v[expr {10 * $edge + 1}]]
         - [dict get $values probe_tune_v[expr {10 * $edge}]])}]
    set well_step [expr {[dict get $values probe_well_v[expr {10 * $edge + 2}]]
        - [dict get $values probe_well_v[expr {10 * $edge}]]}]
    if {abs($well_step) < 1e-3 || abs($well_step) > 0.1} {
        error "post_pnoise: the well probe moved vwell by $well_step V, outside 1 to 100 mV"
    }
    set kwell [expr {([lindex $f0_probe 2] - [lindex $f0_probe 0]) / $well_step}]

    # Sum Leeson's term and the FM terms at 1 MHz
    set leeson [measure::leeson_dbc $factor_db $temperature $power $carrier $quality $offset]
    set varactor [expr {[measure::fm_dbc [expr {abs($kvco) / 2.0}] \
        [dict get $values gate_noise_v2_edge$edge] $offset] + 10.0 * log10(2.0)}]
    set gate_bias [measure::fm_dbc [expr {abs($kvco)}] [dict get $values vgate_noise_v2_edge$edge] $offset]
    set well [measure::fm_dbc [expr {abs($kwell)}] [dict get $values well_noise_v2_edge$edge] $offset]
    set tail_noise [expr {[dict get $values source_noise_v2_edge$edge]
        / [dict get $values source_impedance_ohm_edge$edge] ** 2}]
    set tail_fm [measure::fm_dbc [expr {abs($pushing)}] $tail_noise $offset]
    set total_pn [measure::power_sum_db $leeson $varactor $gate_bias $well $tail_fm]

    # Push the carrier from the supply through vgate, vwell and the core's current, at 1 MHz
    # and at DC; vgate acts against Vtune
    foreach point {0 1} {
        set paths {}
        foreach {node gain} [list vgate [expr {-$kvco}] vwell $kwell core $pushing] {
            lappend paths [list $gain [list [dict get $values supply_${node}_re_edge$edge$point] \
                [dict get $values supply_${node}_im_edge$edge$point]]]
        }
        set supply_pushing($point) [vco::supply_pushing $paths]
    }
    set supply_fm [measure::fm_dbc $supply_pushing(0) $supply_noise_v2 $offset]
    vco::report pn_1mhz_dbc_edge$edge $total_pn
    set estimate($edge) [dict create carrier_mhz [expr {$carrier / 1e6}] \
        tune_v [dict get $values tune_v_edge$edge] loaded_q $quality \
        tank_loss_ohm [expr {1.0 / $loss}] signal_power_mw [expr {$power * 1e3}] \
        noise_factor_db $factor_db kvco_mhz_per_v [expr {abs($kvco) / 1e6}] \
        kwell_mhz_per_v [expr {abs($kwell) / 1e6}] leeson_dbc $leeson fm_varactor_dbc $varactor \
        fm_vgate_dbc $gate_bias fm_well_dbc $well fm_tail_dbc $tail_fm pn_1mhz_dbc $total_pn]
    set supply($edge) [dict create pushing_supply_mhz_per_v [expr {$supply_pushing(0) / 1e6}] \
        static_pushing_mhz_per_v [expr {$supply_pushing(1) / 1e6}] fm_supply_dbc $supply_fm]
}

# Report the worse edge
lassign [measure::worst_max [list [list 0 [dict get $estimate(0) pn_1mhz_dbc]] \
    [list 1 [dict get $estimate(1) pn_1mhz_dbc]]]] worst
vco::report worst_edge $worst %d
vco::report best_code [dict get $values best_code] %d
vco::report amplitude_v $amplitude(nominal)
vco::report tail_ma [expr {$tail(nominal) * 1e3}]
vco::report pushing_mhz_per_ma [expr {$pushing / 1e9}]
dict for {name value} $estimate($worst) {
    vco::report $name $value
}

# Report the supply's FM at the band edge where it is larger
lassign [measure::worst_max [list [list 0 [dict get $supply(0) fm_supply_dbc]] \
    [list 1 [dict get $supply(1) fm_supply_dbc]]]] supply_edge
vco::report supply_edge $supply_edge %d
dict for {name value} $supply($supply_edge) {
    vco::report $name $value
}
puts "post_pnoise: the phase noise is an estimate, Leeson's term plus the FM terms"
vco::print_figures
