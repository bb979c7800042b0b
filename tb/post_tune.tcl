# Tuning figures

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set band_low 2400.0
set band_high 2483.5
set csv [open [file join $folder tune.csv] w]
set raw_csv [open [file join $folder tune_raw.csv] w]
puts $csv "code,vtune_v,frequency_mhz"
puts $raw_csv "code,vtune_v,frequency_mhz"

# Measure the last 12 ns of each plateau, after the varactor gates have settled
# The run's step is coarse enough for trapezoidal integration to pull the carrier down by
# about 0.2 %, so each plateau's frequency is corrected with the effective step of its own
# window. tune_raw.csv keeps the raw figures for make timestep, which corrects them itself.
foreach code {0 1 2 3} {
    puts "post_tune: reading $folder/tune$code"
    set data [measure::read_wrdata [file join $folder tune$code]]
    set times [dict get $data time]
    set steps [vco::plateaus $times [dict get $data vtune_step] 25e-9]
    if {[llength $steps] != 8} {
        error "post_tune: code $code has [llength $steps] Vtune plateaus, expected 8"
    }
    set curve {}
    foreach step $steps {
        lassign $step start end level
        set t0 [expr {$end - 12.5e-9}]
        set t1 [expr {$end - 0.5e-9}]
        set raw [vco::mean_frequency $times [dict get $data vdiff] $t0 $t1]
        set f [expr {[vco::trapezoid_corrected $raw [vco::effective_step $times $t0 $t1]] / 1e6}]
        lappend curve $level $f
        puts $csv [format "%d,%.2f,%.3f" $code $level $f]
        puts $raw_csv [format "%d,%.2f,%.3f" $code $level [expr {$raw / 1e6}]]
    }
    set curves($code) $curve
}
close $csv
close $raw_csv

# Range, monotonic fall and peak Kvco of each code
set rising 0
set kvco_peak 0.0
set best_margin -Inf
foreach code {0 1 2 3} {
    set frequencies [dict values $curves($code)]
    set top($code) [tcl::mathfunc::max {*}$frequencies]
    set bottom($code) [tcl::mathfunc::min {*}$frequencies]
    vco::report range_mhz_code$code [expr {$top($code) - $bottom($code)}]
    foreach {v0 f0} [lrange $curves($code) 0 end-2] {v1 f1} [lrange $curves($code) 2 end] {
        if {$f1 > $f0} {
            incr rising
        }
        set kvco_peak [expr {max($kvco_peak, abs($f1 - $f0) / ($v1 - $v0))}]
    }
    set margin [expr {min($top($code) - $band_high, $band_low - $bottom($code))}]
    vco::report band_margin_mhz_code$code $margin
    set best_margin [expr {max($best_margin, $margin)}]
}
vco::report band_margin_mhz $best_margin
vco::report rising_steps $rising %d
vco::report kvco_peak_mhz_per_v $kvco_peak
vco::report span_mhz [expr {$top(0) - $bottom(3)}]

# Steps between codes at the same Vtune and overlap of neighbours
set step_max 0.0
set overlap_min Inf
foreach code {0 1 2} {
    set next [expr {$code + 1}]
    foreach {v f} $curves($code) {v_next f_next} $curves($next) {
        set step_max [expr {max($step_max, $f - $f_next)}]
    }
    set overlap_min [expr {min($overlap_min, $top($next) - $bottom($code))}]
}
vco::report code_step_max_mhz $step_max
vco::report overlap_min_mhz $overlap_min

# Largest voltage across the bank switches and the varactors, from the deck's log
set names {}
foreach code {0 1 2 3} {
    lappend names switch_v_code$code varactor_v_code$code forward_bias_code$code
}
set logged [vco::logged $folder $names]
set stress {}
set forward {}
dict for {name value} $logged {
    if {[string match forward_bias_* $name]} {
        lappend forward $name $value
    } else {
        lappend stress $name $value
    }
}
lassign [measure::worst_max $stress] worst_name worst_value
puts "post_tune: largest terminal voltage at $worst_name"
vco::report terminal_v $worst_value

# Largest forward bias of a varactor junction, v(vtune) - v(vwell), over every run
lassign [measure::worst_max $forward] worst_name worst_value
puts "post_tune: largest junction forward bias at $worst_name"
vco::report forward_bias_v $worst_value
vco::print_figures
