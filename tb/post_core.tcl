# Drawn core's tuning figures
# Reads the core bench's four runs, one a bank code, and gives each code's carrier at
# Vtune 0.2 V and 1.6 V and its margin beyond the band edges, and the best code's margin.

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set band_low 2400.0
set band_high 2483.5

# Give the carrier over 30 periods from the first rising zero crossing after t_from, or
# "" when the 31st crossing does not come by t_until. The run's 9.7 ps step reads the
# carrier about 0.2 % low, so it is corrected with the effective step of its own window,
# as the tune bench's post script does.
proc core_carrier {times vdiff t_from t_until} {
    set rises {}
    foreach t [measure::crossings $times $vdiff 0.0 rise] {
        if {$t >= $t_from && [llength $rises] < 31} {
            lappend rises $t
        }
    }
    if {[llength $rises] < 31 || [lindex $rises end] > $t_until} {
        return ""
    }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set step [vco::effective_step $times $first $last]
    list [vco::trapezoid_corrected [expr {30.0 / ($last - $first)}] $step] $step
}

# Vtune is 0.2 V until 120 ns and 1.6 V from 121 ns; each window starts 15 ns before
# the end of its plateau
set failed 0
set best -Inf
foreach code {0 1 2 3} {
    puts "post_core: reading $folder/core$code"
    set data [measure::read_wrdata [file join $folder core$code]]
    set times [dict get $data time]
    set low [core_carrier $times [dict get $data vdiff] 105e-9 120e-9]
    set high [core_carrier $times [dict get $data vdiff] 165e-9 [lindex $times end]]
    if {$low eq "" || $high eq ""} {
        puts "post_core: code $code has no carrier to measure"
        incr failed
        continue
    }
    set f_low [expr {[lindex $low 0] / 1e6}]
    set f_high [expr {[lindex $high 0] / 1e6}]
    set margin [expr {min($f_low - $band_high, $band_low - $f_high)}]
    vco::report step_low_ps_code$code [expr {[lindex $low 1] * 1e12}]
    vco::report f_low_mhz_code$code $f_low
    vco::report f_high_mhz_code$code $f_high
    vco::report band_margin_mhz_code$code $margin
    set best [expr {max($best, $margin)}]
}

# A code with no carrier leaves the best margin unprinted, so the row fails
if {$failed == 0} {
    vco::report band_margin_mhz $best
}
vco::print_figures
