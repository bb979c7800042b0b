# Tests of the model fit procedures

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit_procs.tcl]

set scratch_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set own_scratch [file join $scratch_base duftank_model_fit_[pid]]
configure -tmpdir $own_scratch {*}$argv

set pi [expr {acos(-1.0)}]
set cases [file join $root tests cases model_fit]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Sine of amplitude a and frequency f on a uniform step, from t0 to t1
proc sine {a f step t0 t1} {
    set times {}
    set values {}
    for {set i 0} {$t0 + $i * $step <= $t1} {incr i} {
        set t [expr {$t0 + $i * $step}]
        lappend times $t
        lappend values [expr {$a * sin(2.0 * $::pi * $f * $t + 0.3)}]
    }
    list $times $values
}

# Carrier from t_on, its amplitude rising linearly over ramp to a
proc growing {a f step t_on ramp t_end} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        if {$t <= $t_on} {
            lappend values 0.0
        } else {
            set envelope [expr {$a * min(1.0, ($t - $t_on) / $ramp)}]
            lappend values [expr {$envelope * sin(2.0 * $::pi * $f * ($t - $t_on))}]
        }
    }
    list $times $values
}

set tank_params [dict create INDUCTANCE_H 3e-9 C_FIXED_F 1.30e-12 C_STEP_F 0.07e-12 \
    C_VARACTOR_F 0.27e-12 V_CENTRE_V 1.25 V_WIDTH_V 0.35]

proc tank_points {params codes levels} {
    set points {}
    foreach code $codes {
        foreach level $levels {
            lappend points [list $code $level [fit::frequency $params $code $level]]
        }
    }
    return $points
}

# subcircuits and harness

test subcircuits-1 {names in lower case, in order} -body {
    fit::subcircuits ".subckt Leaf a b\n.ends\n  .SUBCKT top vdd vss\n.ends\n* .subckt commented\n"
} -result {leaf top}

test harness-1 {drops the file of a cell that the netlist holds, keeps the rest} -body {
    set result [fit::harness [file join $cases harness.spice] $root \
        [measure::read_text [file join $cases netlist.spice]]]
    set includes [lsearch -all -inline [dict get $result lines] .include*]
    list [dict get $result dropped] $includes
} -result [list leaf [list ".include $root/tests/cases/model_fit/top.spice"]]

test harness-2 {keeps every line but the dropped include} -body {
    set result [fit::harness [file join $cases harness.spice] $root \
        [measure::read_text [file join $cases netlist.spice]]]
    lrange [dict get $result lines] end-2 end
} -result {{vdd vdd 0 1.8} {xtop vdd 0 top} {}}

test harness-3 {a file that mixes a netlist cell with another fails} -body {
    fit::harness [file join $cases harness_mixed.spice] $root \
        [measure::read_text [file join $cases netlist.spice]]
} -returnCodes error -match glob -result {*defines leaf of the netlist beside other subcircuits*}

test harness-4 {missing included file fails} -body {
    fit::harness [file join $cases harness.spice] [file join $root nowhere] \
        [measure::read_text [file join $cases netlist.spice]]
} -returnCodes error -match glob -result {*no file*leaf.spice*}

test harness-5 {a netlist without subcircuits fails} -body {
    fit::harness [file join $cases harness.spice] $root "* nothing here\n"
} -returnCodes error -match glob -result {*defines no subcircuit*}

# schedule

test schedule-1 {wake level, then ramped plateaus} -body {
    set plan [fit::schedule 0.9 70e-9 {0.2 fit 0.5 check} 10e-9 0.5e-9]
    list [fit::pwl_text [dict get $plan pwl]] [dict get $plan plateaus] [dict get $plan end]
} -result {{0, 0.9, 7e-08, 0.9, 7.05e-08, 0.2, 8e-08, 0.2, 8.05e-08, 0.5, 9e-08, 0.5} {{wake 0.9 0.0 7e-8} {fit 0.2 7.05e-8 8e-8} {check 0.5 8.05e-8 9e-8}} 9e-8}

test schedule-2 {a ramp of half the plateau fails} -body {
    fit::schedule 0.9 70e-9 {0.2 fit} 10e-9 5e-9
} -returnCodes error -match glob -result {*ramp*half*}

test schedule-3 {unknown role fails} -body {
    fit::schedule 0.9 70e-9 {0.2 fit 0.5 spare} 10e-9 0.5e-9
} -returnCodes error -match glob -result {*role must be fit or check*spare*}

test schedule-4 {odd sequence fails} -body {
    fit::schedule 0.9 70e-9 {0.2 fit 0.5} 10e-9 0.5e-9
} -returnCodes error -match glob -result {*not pairs*}

# effective step and trapezoidal correction

test effective_step-1 {uniform 8 ps} -body {
    lassign [sine 1.0 2.44e9 8e-12 0.0 10e-9] times values
    near [vco::effective_step $times 1e-9 9e-9] 8e-12 1e-18
} -result 1

test effective_step-2 {half the steps at 4 ps, half at 12 ps} -body {
    set times {0.0}
    for {set i 0} {$i < 100} {incr i} {
        lappend times [expr {[lindex $times end] + ($i % 2 ? 12e-12 : 4e-12)}]
    }
    near [vco::effective_step $times 0.0 1e-6] [expr {sqrt((4.0**3 + 12.0**3) / 16.0) * 1e-12}] 1e-18
} -result 1

test effective_step-3 {too few steps in the window} -body {
    vco::effective_step {0 1e-12 2e-12 3e-12} 0 3e-12
} -returnCodes error -match glob -result {*3 time steps*need 10*}

test corrected-1 {2.44 GHz at 5 ps rises by 0.049 %} -body {
    set f [vco::trapezoid_corrected 2.44e9 5e-12]
    near [expr {($f / 2.44e9 - 1.0) * 100.0}] 0.04896 0.00005
} -result 1

test corrected-2 {the bias grows as the square of the step} -body {
    set fine [expr {[vco::trapezoid_corrected 2.44e9 4e-12] / 2.44e9 - 1.0}]
    set coarse [expr {[vco::trapezoid_corrected 2.44e9 8e-12] / 2.44e9 - 1.0}]
    near [expr {$coarse / $fine}] 4.0 0.01
} -result 1

test corrected-3 {a step too coarse for the correction fails} -body {
    vco::trapezoid_corrected 2.44e9 50e-12
} -returnCodes error -match glob -result {*too coarse*}

test corrected-4 {garbled frequency fails} -body {
    vco::trapezoid_corrected 2.44GHz 5e-12
} -returnCodes error -match glob -result {*frequency*}

# window_figures

test window_figures-1 {frequency, differential peak and step of a sine} -body {
    lassign [sine 0.55 2.4e9 5e-12 0.0 20e-9] times values
    set figures [fit::window_figures $times $values 5e-9 15e-9]
    list [relative [dict get $figures raw] 2.4e9 2e-5] \
        [relative [dict get $figures frequency] [vco::trapezoid_corrected [dict get $figures raw] 5e-12] 1e-12] \
        [near [dict get $figures amplitude] 0.55 0.002] [near [dict get $figures step] 5e-12 1e-18]
} -result {1 1 1 1}

test window_figures-2 {no carrier in the window} -body {
    fit::window_figures {0 1e-9 2e-9 3e-9} {0 0 0 0} 0 3e-9
} -returnCodes error -match glob -result {*rising crossings*}

# wake

test wake-1 {carrier from 20 ns, amplitude ramp of 10 ns, en at 5 ns} -body {
    lassign [growing 1.0 2.4e9 5e-12 20e-9 10e-9 60e-9] times values
    set result [fit::wake $times $values 5e-9 60e-9 2.4e9 1.0]
    list [near [expr {[dict get $result start] * 1e9}] 16.0 0.5] \
        [near [expr {[dict get $result amplitude_settle] * 1e9}] 24.0 0.5] \
        [near [expr {[dict get $result wake] * 1e9}] 24.0 0.5]
} -result {1 1 1}

test wake-2 {frequency settled later than amplitude sets the wake-up} -body {
    lassign [growing 1.0 2.4e9 5e-12 20e-9 10e-9 60e-9] times values
    # judge against a settled frequency 0.2 % above, which the run never reaches
    fit::wake $times $values 5e-9 60e-9 [expr {2.4e9 * 1.002}] 1.0
} -returnCodes error -match glob -result {*ends outside the band*}

test wake-3 {amplitude never reaches a tenth} -body {
    lassign [growing 0.05 2.4e9 5e-12 20e-9 10e-9 60e-9] times values
    fit::wake $times $values 5e-9 60e-9 2.4e9 1.0
} -returnCodes error -match glob -result {*no carrier cycle above a tenth*}

# solve, least_squares and line

test solve-1 {three unknowns, pivot needed} -body {
    set x [fit::solve {{0 2 1} {1 1 1} {2 1 0}} {7 6 4}]
    list [near [lindex $x 0] 1.0 1e-12] [near [lindex $x 1] 2.0 1e-12] [near [lindex $x 2] 3.0 1e-12]
} -result {1 1 1}

test solve-2 {singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {*singular*}

test least_squares-1 {fewer points than unknowns fails} -body {
    fit::least_squares {{1 0 1} {1 1 1}} {1 2} {1 1}
} -returnCodes error -match glob -result {*2 points for 3 unknowns*}

test line-1 {falling line, slope and intercept in order} -body {
    lassign [fit::line {0 1 2 3} {3 1 -1 -3}] slope intercept
    list [near $slope -2.0 1e-12] [near $intercept 3.0 1e-12]
} -result {1 1}

test line-2 {garbled value fails} -body {
    fit::line {0 1 2} {3 1 x}
} -returnCodes error -match glob -result {*not a number*}

# frequency and tank

test frequency-1 {3 nH and 1.416 pF give the band centre} -body {
    set params [dict create INDUCTANCE_H 3e-9 C_FIXED_F 1.416e-12 C_STEP_F 0.07e-12 \
        C_VARACTOR_F 0.0 V_CENTRE_V 1.0 V_WIDTH_V 0.3]
    relative [fit::frequency $params 0 0.9] 2.4421e9 1e-4
} -result 1

test frequency-2 {a higher code and a higher Vtune lower the frequency} -body {
    set f0 [fit::frequency $tank_params 0 0.5]
    list [expr {[fit::frequency $tank_params 1 0.5] < $f0}] [expr {[fit::frequency $tank_params 0 1.5] < $f0}]
} -result {1 1}

test tank-1 {recovers the parameters of exact points} -body {
    set points [tank_points $tank_params {0 1 2 3} {0.2 0.8 1.0 1.2 1.4 1.6}]
    set fitted [fit::tank $points 3e-9]
    set result {}
    foreach name {C_FIXED_F C_STEP_F C_VARACTOR_F V_CENTRE_V V_WIDTH_V} {
        lappend result [relative [dict get $fitted $name] [dict get $tank_params $name] 2e-3]
    }
    set result
} -result {1 1 1 1 1}

test tank-2 {agrees within 0.01 % at levels the fit did not use} -body {
    set fitted [fit::tank [tank_points $tank_params {0 1 2 3} {0.2 0.8 1.0 1.2 1.4 1.6}] 3e-9]
    set pairs {}
    foreach point [tank_points $tank_params {0 1 2 3} {0.5 0.9 1.1 1.3 1.5}] {
        lassign $point code level f
        lappend pairs [list [fit::frequency $fitted $code $level] $f]
    }
    expr {[lindex [fit::worst_error $pairs] 1] < 1e-4}
} -result 1

test tank-3 {a bank with bit 1 at bit 0's weight leaves an error near 0.8 %} -body {
    set points {}
    foreach code {0 1 2 3} weight {0 1 1 2} {
        foreach level {0.2 0.8 1.0 1.2 1.4 1.6} {
            set params [dict replace $tank_params C_STEP_F 0.0 \
                C_FIXED_F [expr {1.30e-12 + $weight * 0.07e-12}]]
            lappend points [list $code $level [fit::frequency $params 0 $level]]
        }
    }
    set fitted [fit::tank $points 3e-9]
    set pairs {}
    foreach point $points {
        lassign $point code level f
        lappend pairs [list [fit::frequency $fitted $code $level] $f]
    }
    set worst [expr {[lindex [fit::worst_error $pairs] 1] * 100.0}]
    expr {$worst > 0.5 && $worst < 1.2}
} -result 1

test tank-4 {a point with a zero frequency fails} -body {
    fit::tank [list {0 0.2 2.4e9} {1 0.8 0.0}] 3e-9
} -returnCodes error -match glob -result {*frequency must be a positive number*}

test tank-5 {one code only fails} -body {
    fit::tank [tank_points $tank_params {0} {0.2 0.8 1.0 1.2 1.4 1.6}] 3e-9
} -returnCodes error -match glob -result {*two codes and four Vtune levels*}

test tank-6 {a point of two fields fails} -body {
    fit::tank [list {0 0.2 2.4e9} {1 0.8}] 3e-9
} -returnCodes error -match glob -result {*not code, Vtune and frequency*}

# worst_error

test worst_error-1 {largest error below the reference, either order} -body {
    list [fit::worst_error {{101 100} {98 100}}] [fit::worst_error {{98 100} {101 100}}]
} -result {{1 0.02} {0 0.02}}

test worst_error-2 {largest error above the reference, either order} -body {
    list [fit::worst_error {{103 100} {98 100}}] [fit::worst_error {{98 100} {103 100}}]
} -result {{0 0.03} {1 0.03}}

test worst_error-3 {a zero reference fails} -body {
    fit::worst_error {{1 0}}
} -returnCodes error -match glob -result {*reference must be a positive number*}

test worst_error-4 {no pairs fails} -body {
    fit::worst_error {}
} -returnCodes error -match glob -result {*no pairs*}

# params_text

test params_text-1 {title as comments, then every parameter in order} -body {
    set params [dict merge $tank_params [dict create AMPLITUDE_V 1.1 AMPLITUDE_SLOPE_V_PER_HZ -1e-9 \
        AMPLITUDE_REF_HZ 2.442e9 START_NS 34.0 WAKE_NS 42.0 FLAG_TRIP_V 0.6]]
    set lines [split [fit::params_text $params {{first line} {second line}}] \n]
    list [lrange $lines 0 1] [lindex $lines 2] [lindex [regexp -inline {(\S+)\s+=} [lindex $lines end-1]] 1] [llength $lines]
} -result {{{// first line} {// second line}} {localparam real INDUCTANCE_H             = 3.000000000e-09;} FLAG_TRIP_V 15}

test params_text-2 {a missing parameter fails} -body {
    fit::params_text $tank_params {title}
} -returnCodes error -match glob -result {*no value for AMPLITUDE_V*}

# model_points

set good_output "point 2 0.9000 2.438004e+09 2.438004e+09 1.102 42.0000 76 1
point 0 0.2000 2.540000e+09 2.540000e+09 1.150 42.0000 79 1
points = 2
duftank_model_bench.sv:175: \$finish called at 4410350000 (1fs)
"

test model_points-1 {two points read in order} -body {
    set points [fit::model_points $good_output]
    list [llength $points] [dict get [lindex $points 0] code] [dict get [lindex $points 1] clock_hz] \
        [dict get [lindex $points 0] count] [dict get [lindex $points 0] wake_ns]
} -result {2 2 2.540000e+09 76 42.0000}

test model_points-2 {garbled field fails} -body {
    fit::model_points [string map {2.438004e+09 2.43x} $good_output]
} -returnCodes error -match glob -result {*'2.43x' is not a number*}

test model_points-3 {missing field fails} -body {
    fit::model_points [string map {" 76 1" " 76"} $good_output]
} -returnCodes error -match glob -result {*7 fields, expected 8*}

test model_points-4 {no closing line fails} -body {
    fit::model_points [string map {"points = 2" ""} $good_output]
} -returnCodes error -match glob -result {*no closing line*}

test model_points-5 {closing count that does not match fails} -body {
    fit::model_points [string map {"points = 2" "points = 3"} $good_output]
} -returnCodes error -match glob -result {*reported 3 points and printed 2*}

test model_points-6 {an error from the bench fails} -body {
    fit::model_points "ERROR: duftank_model: pin current 5e-05 A\n$good_output"
} -returnCodes error -match glob -result {*the model bench said*}

test model_points-7 {empty output fails} -body {
    fit::model_points ""
} -returnCodes error -match glob -result {*no closing line*}

set failures $::tcltest::numTests(Failed)

cleanupTests
file delete -force $own_scratch
exit [expr {$failures > 0}]
