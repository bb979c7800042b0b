# Duftank carrier measurements

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
package provide vco_measure 1.0

namespace eval vco {
    variable figures {}
}

# Subtract two series sample by sample
proc vco::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "vco::difference: series differ in length"
    }
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# Give the carrier frequency cycle by cycle, each the mean over a few periods
proc vco::cycle_frequency {times values {span 4}} {
    set rises [measure::crossings $times $values 0.0 rise]
    set count [llength $rises]
    if {$count < $span + 1} {
        error "vco::cycle_frequency: $count rising crossings, need [expr {$span + 1}]"
    }
    set result {}
    for {set i $span} {$i < $count} {incr i} {
        set t0 [lindex $rises [expr {$i - $span}]]
        set t1 [lindex $rises $i]
        lappend result [list [expr {($t0 + $t1) / 2.0}] [expr {$span / ($t1 - $t0)}]]
    }
    return $result
}

# Split a list of {t value} pairs into two lists
proc vco::columns {pairs} {
    set times {}
    set values {}
    foreach pair $pairs {
        lappend times [lindex $pair 0]
        lappend values [lindex $pair 1]
    }
    return [list $times $values]
}

# Keep the samples later than t_ref
proc vco::after_time {times values t_ref} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t > $t_ref} {
            lappend kept_times $t
            lappend kept_values $v
        }
    }
    return [list $kept_times $kept_values]
}

# Mean frequency over whole periods inside a time window
proc vco::mean_frequency {times values t0 t1 {level 0.0}} {
    set rises {}
    foreach t [measure::crossings $times $values $level rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend rises $t
        }
    }
    set count [llength $rises]
    if {$count < 3} {
        error "vco::mean_frequency: $count rising crossings between $t0 and $t1, need 3"
    }
    return [expr {($count - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# Give the effective step of the time points between t0 and t1
# Trapezoidal integration loses (w h)^3 / 12 of phase a step, so uneven steps act as one
# step h with h^2 = sum(h^3) / sum(h).
proc vco::effective_step {times t0 t1} {
    set sum 0.0
    set cubes 0.0
    set count 0
    set previous ""
    foreach t $times {
        if {![measure::is_number $t]} {
            error "vco::effective_step: time '$t' is not a number"
        }
        if {$previous ne ""} {
            if {$t <= $previous} {
                error "vco::effective_step: time does not increase at $t"
            }
            if {$previous >= $t0 && $t <= $t1} {
                set h [expr {$t - $previous}]
                set sum [expr {$sum + $h}]
                set cubes [expr {$cubes + $h * $h * $h}]
                incr count
            }
        }
        set previous $t
    }
    if {$count < 10} {
        error "vco::effective_step: $count time steps between $t0 and $t1, need 10"
    }
    return [expr {sqrt($cubes / $sum)}]
}

# Remove the trapezoidal bias, (w h)^2 / 12, from a frequency in Hz measured at step h
proc vco::trapezoid_corrected {frequency step} {
    if {![measure::is_number $frequency] || $frequency <= 0} {
        error "vco::trapezoid_corrected: frequency '$frequency' is not a positive number"
    }
    if {![measure::is_number $step] || $step <= 0} {
        error "vco::trapezoid_corrected: step '$step' is not a positive number"
    }
    set wh [expr {2.0 * acos(-1.0) * $frequency * $step}]
    if {$wh > 0.5} {
        error [format "vco::trapezoid_corrected: w h is %.3g at %s Hz and a %s s step, too coarse for the correction" \
            $wh $frequency $step]
    }
    return [expr {$frequency / (1.0 - $wh * $wh / 12.0)}]
}

# Settling of frequency (0.1 %) and amplitude (10 %) after t_ref, finals over the last span
proc vco::settling {times vdiff t_ref final_span} {
    set t_end [lindex $times end]
    set t_final [expr {$t_end - $final_span}]
    if {$t_final <= $t_ref} {
        error "vco::settling: the final span starts before the reference time"
    }
    lassign [columns [cycle_frequency $times $vdiff]] f_times f_values
    lassign [columns [measure::cycle_amplitude $times $vdiff]] a_times a_values
    set f_final [measure::final_value $f_times $f_values $t_final]
    set a_final [measure::final_value $a_times $a_values $t_final]

    # Count the time up to the first cycle after t_ref as unsettled
    lassign [after_time $f_times $f_values $t_ref] f_times f_values
    lassign [after_time $a_times $a_values $t_ref] a_times a_values
    set f_settle [measure::settle_time [linsert $f_times 0 $t_ref] [linsert $f_values 0 0.0] \
        $f_final 1e-3 $t_ref]
    set a_settle [measure::settle_time [linsert $a_times 0 $t_ref] [linsert $a_values 0 0.0] \
        $a_final 0.1 $t_ref]
    return [dict create frequency $f_final amplitude $a_final \
        frequency_settle $f_settle amplitude_settle $a_settle \
        settle [expr {max($f_settle, $a_settle)}]]
}

# Sum the carrier's pushes from the supply along several paths, each a sensitivity of the
# carrier to a node (Hz per volt or per ampere) and that node's complex transfer from the
# supply, and return the magnitude of the sum in Hz per volt
proc vco::supply_pushing {paths} {
    if {[llength $paths] == 0} {
        error "vco::supply_pushing: no paths"
    }
    set sum_re 0.0
    set sum_im 0.0
    foreach path $paths {
        if {[llength $path] != 2 || [llength [lindex $path 1]] != 2} {
            error "vco::supply_pushing: path is not a gain and a complex transfer: $path"
        }
        lassign $path gain transfer
        lassign $transfer re im
        foreach name {gain re im} {
            if {![string is double -strict [set $name]]} {
                error "vco::supply_pushing: $name is not a number: [set $name]"
            }
        }
        set sum_re [expr {$sum_re + $gain * $re}]
        set sum_im [expr {$sum_im + $gain * $im}]
    }
    return [expr {hypot($sum_re, $sum_im)}]
}

# Hold a figure, formatted the way the benches report them
proc vco::report {name value {format %.6g}} {
    variable figures
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "vco::report: $name is not a finite number: $value"
    }
    lappend figures "$name = [format $format $value]"
}

# Print the held figures. A post script calls this last, so that a script that
# fails part way prints no figure at all.
proc vco::print_figures {} {
    variable figures
    foreach line $figures {
        puts $line
    }
    set figures {}
}

# Read the environment a post script needs
proc vco::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "vco::environment: $name is not set"
    }
    return $::env($name)
}

# Find the plateaus of a stepped source, as {start end level}, at least min_length long
proc vco::plateaus {times values min_length} {
    set result {}
    set start [lindex $times 0]
    set level [lindex $values 0]
    set previous $start
    foreach t $times v $values {
        if {abs($v - $level) > 1e-6} {
            if {$previous - $start >= $min_length} {
                lappend result [list $start $previous $level]
            }
            set start $t
            set level $v
        }
        set previous $t
    }
    if {$previous - $start >= $min_length} {
        lappend result [list $start $previous $level]
    }
    return $result
}

# Average a series over consecutive windows, as {t_mid mean}, to remove carrier ripple
proc vco::window_average {times values width} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "vco::window_average: need two equal series of at least two points"
    }
    set result {}
    set t0 [lindex $times 0]
    set area 0.0
    set previous_t $t0
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set area [expr {$area + ($previous_v + $v) * ($t - $previous_t) / 2.0}]
        set previous_t $t
        set previous_v $v
        if {$t - $t0 >= $width} {
            lappend result [list [expr {($t0 + $t) / 2.0}] [expr {$area / ($t - $t0)}]]
            set t0 $t
            set area 0.0
        }
    }
    return $result
}

# Mean difference of a node from a DC target between t0 and t1
proc vco::steady_error {times values target t0 t1} {
    if {![string is double -strict $target]} {
        error "vco::steady_error: target is not a number: '$target'"
    }
    return [expr {[measure::mean_between $times $values $t0 $t1] - $target}]
}

# Read named figures, printed as "name = value", from a log
proc vco::figures_in {path names} {
    set values [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "vco::figures_in: $path did not report $name"
        }
        set value [dict get $values $name]
        if {![measure::is_number $value]} {
            error "vco::figures_in: $name is not a number: $value, in $path"
        }
        dict set result $name $value
    }
    return $result
}

# Read named figures from a run folder's deck log
proc vco::logged {folder names} {
    return [figures_in [file join $folder run.log] $names]
}

# Fail unless a wrdata file's data holds every named column
proc vco::need_columns {data names path} {
    foreach name $names {
        if {![dict exists $data $name]} {
            error "vco::need_columns: $path has no column $name"
        }
    }
}

# Give the first and the last rising zero crossing of the carrier within the run's last
# span, the whole periods over which a slow node is held against its target
proc vco::last_periods {times vdiff span} {
    set rises {}
    foreach t [measure::crossings $times $vdiff 0.0 rise] {
        if {$t >= [lindex $times end] - $span} {
            lappend rises $t
        }
    }
    if {[llength $rises] < 2} {
        error [format "vco::last_periods: %d carrier periods in the last %.0f ns" \
            [llength $rises] [expr {$span * 1e9}]]
    }
    return [list [lindex $rises 0] [lindex $rises end]]
}

# Judge every slow node against its DC target over whole carrier periods in the last
# 20 ns, report each error, and fail a run that has not reached steady state. Give the
# targets. The deck runs an operating point with en high after the transient. No DC current
# flows in Rf, Rb or the well, so pgate must reach the diode node and each varactor gate
# vgate. Each node may move the carrier by a quarter of the 0.1 % budget (0.61 MHz at
# 2.44 GHz): 1 mV on pgate at about 0.6 MHz/mV, 1.7 mV on the varactor bias at the
# 350 MHz/V Kvco budget.
proc vco::check_steady {folder times vdiff data} {
    set targets [logged $folder {dc_diode_v dc_vgate_v dc_vwell_v}]
    lassign [last_periods $times $vdiff 20e-9] first last
    foreach {node target limit} {
        pgate dc_diode_v 1e-3
        vwell dc_vwell_v 1.7e-3
        vgate dc_vgate_v 1.7e-3
        gate_p dc_vgate_v 1.7e-3
        gate_n dc_vgate_v 1.7e-3
    } {
        if {![dict exists $data $node]} {
            error "vco::check_steady: no column $node"
        }
        set error_v [steady_error $times [dict get $data $node] [dict get $targets $target] \
            $first $last]
        if {abs($error_v) > $limit} {
            error [format "vco::check_steady: %s is %.2f mV from its DC target at the end of\
                the run, more than %.1f mV, so the run has not reached steady state" \
                $node [expr {$error_v * 1e3}] [expr {$limit * 1e3}]]
        }
        report ${node}_error_mv [expr {$error_v * 1e3}]
    }
    return $targets
}

# Fit the cycle-by-cycle frequency between t0 and t1 with a mean, a linear drift and the
# reference's first two harmonics, and give each harmonic's deviation and spur
# Narrow-band FM puts a deviation d at offset f in each sideband at d / (2 f).
proc vco::reference_spurs {times values t0 t1} {
    set ref_period 31.25e-9
    set offsets {32e6 64e6}
    measure::need_number t0 $t0
    measure::need_number t1 $t1
    if {$t1 - $t0 < 8 * $ref_period * (1.0 - 1e-9)} {
        error [format "vco::reference_spurs: window of %.2f ns, need eight ref periods (250 ns)" \
            [expr {($t1 - $t0) * 1e9}]]
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "vco::reference_spurs: window from $t0 to $t1 runs past the data"
    }

    # Take the rising zero crossings inside the window
    set rises {}
    foreach t [measure::crossings $times $values 0.0 rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend rises $t
        }
    }
    if {[llength $rises] < 100} {
        error "vco::reference_spurs: [llength $rises] rising crossings between $t0 and $t1, need 100"
    }

    # Form the frequency of every cycle, timed at its mid-point
    set mid [expr {($t0 + $t1) / 2.0}]
    set half [expr {($t1 - $t0) / 2.0}]
    set first [expr {1.0 / ([lindex $rises 1] - [lindex $rises 0])}]
    set pi [expr {acos(-1.0)}]
    set rows {}
    set targets {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        set t [expr {($a + $b) / 2.0}]
        set row [list 1.0 [expr {($t - $mid) / $half}]]
        foreach offset $offsets {
            set phase [expr {2.0 * $pi * $offset * $t}]
            lappend row [expr {cos($phase)}] [expr {sin($phase)}]
        }
        lappend rows $row
        lappend targets [expr {1.0 / ($b - $a) - $first}]
    }

    # Solve the normal equations
    set coefficients [least_squares $rows $targets]
    set residual 0.0
    foreach row $rows target $targets {
        set fit 0.0
        foreach x $row c $coefficients {
            set fit [expr {$fit + $x * $c}]
        }
        set residual [expr {$residual + ($target - $fit) ** 2}]
    }

    set result [dict create cycles [llength $rows] \
        mean [expr {$first + [lindex $coefficients 0]}] \
        drift [expr {[lindex $coefficients 1] / $half}] \
        residual_rms [expr {sqrt($residual / [llength $rows])}]]
    foreach offset $offsets {cosine sine} [lrange $coefficients 2 end] {
        set name [expr {int(round($offset / 1e6))}]mhz
        set deviation [expr {hypot($cosine, $sine)}]
        if {$deviation == 0} {
            error "vco::reference_spurs: deviation at $offset Hz is exactly zero"
        }
        dict set result deviation_$name $deviation
        dict set result spur_${name}_dbc [expr {20.0 * log10($deviation / (2.0 * $offset))}]
    }
    return $result
}

# Solve the least-squares problem rows x = targets by its normal equations
proc vco::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set xi [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $xi * [lindex $row $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $xi * $target}]
        }
    }

    # Eliminate with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12 * [llength $rows]} {
            error "vco::least_squares: the fit is singular"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }

    # Substitute back
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}


# Fit a straight line by least squares, giving {slope intercept}
proc vco::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "vco::line_fit: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < 3} {
        error "vco::line_fit: [llength $xs] points, need 3"
    }
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        if {![measure::is_number $x] || ![measure::is_number $y]} {
            error "vco::line_fit: '$x', '$y' is not a pair of numbers"
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }

    # Centre the abscissae to keep the sums well conditioned
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set dx [expr {$x - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "vco::line_fit: every abscissa is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Give the carrier's drift between t0 and t1 from a line fitted to its cycle-by-cycle
# frequency: the fitted frequency at the window's middle in Hz, and the slope relative to
# it in ppm/us
proc vco::frequency_drift {times vdiff t0 t1} {
    if {![measure::is_number $t0] || ![measure::is_number $t1] || $t1 <= $t0} {
        error "vco::frequency_drift: '$t0' to '$t1' is not a window"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "vco::frequency_drift: the window $t0 to $t1 s lies outside the run,\
            [lindex $times 0] to [lindex $times end] s"
    }
    set fit_times {}
    set fit_values {}
    foreach pair [cycle_frequency $times $vdiff] {
        lassign $pair t f
        if {$t >= $t0 && $t <= $t1} {
            lappend fit_times $t
            lappend fit_values $f
        }
    }
    if {[llength $fit_times] < 10} {
        error "vco::frequency_drift: [llength $fit_times] carrier cycles between $t0 and $t1 s, need 10"
    }
    lassign [line_fit $fit_times $fit_values] slope intercept
    set middle [expr {$intercept + $slope * ($t0 + $t1) / 2.0}]
    if {$middle <= 0} {
        error "vco::frequency_drift: fitted frequency $middle Hz is not positive"
    }
    # Hz/s over Hz is 1/s, which is ppm/us
    return [dict create frequency $middle ppm_per_us [expr {$slope / $middle}]]
}
