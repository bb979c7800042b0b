# Tests of the carrier measurements

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb vco_measure.tcl]

# Keep generated inputs out of the tree
set scratch_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set own_scratch [file join $scratch_base duftank_vco_measure_[pid]]
configure -tmpdir $own_scratch {*}$argv

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach v $values e $expected {
        if {![near $v $e $tolerance]} {
            return 0
        }
    }
    return 1
}

# Sine of amplitude a and frequency f, n points a period, from t0 to t1
proc sine {a f n t0 t1 {offset 0.0}} {
    set step [expr {1.0 / ($f * $n)}]
    set times {}
    set values {}
    for {set i 0} {$t0 + $i * $step <= $t1 + 1e-9 * $step} {incr i} {
        set t [expr {$t0 + $i * $step}]
        lappend times $t
        lappend values [expr {$offset + $a * sin(2.0 * $::pi * $f * $t)}]
    }
    list $times $values
}

# Column of the times or values of a {t value} list
proc column {pairs index} {
    lsearch -all -inline -index $index -subindices $pairs *
}

# Start-up of a carrier at t_ref on a uniform grid of the given step. The
# amplitude ramps linearly to its final value over ramp; the frequency is
# f_start for exactly cycles whole cycles, then f_end with the phase kept.
proc startup {step t_end t_ref amplitude ramp f_start f_end cycles} {
    set t_step [expr {$t_ref + $cycles / $f_start}]
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        if {$t <= $t_ref} {
            lappend values 0.0
            continue
        }
        if {$t < $t_step} {
            set phase [expr {$f_start * ($t - $t_ref)}]
        } else {
            set phase [expr {$cycles + $f_end * ($t - $t_step)}]
        }
        set a [expr {$amplitude * min(1.0, ($t - $t_ref) / $ramp)}]
        lappend values [expr {$a * sin(2.0 * $::pi * $phase)}]
    }
    list $times $values
}

# difference

test difference-1 {first minus second, sample by sample} -body {
    vco::difference {1.0 0.5 -0.2} {0.2 0.5 0.3}
} -result {0.8 0.0 -0.5}

test difference-2 {series of unequal length} -body {
    vco::difference {1.0 0.5} {0.2 0.5 0.3}
} -returnCodes error -match glob -result {*differ in length*}

# mean_frequency on a wrdata file

test mean_frequency-1 {2.44 GHz differential read back from a wrdata file} -body {
    set step [expr {1.0 / (2.44e9 * 40)}]
    set text " time v(tank_p) v(tank_n)\n"
    for {set i 0} {$i * $step <= 40e-9} {incr i} {
        set t [expr {$i * $step}]
        set half [expr {0.4 * sin(2.0 * $pi * 2.44e9 * $t + 0.7)}]
        append text [format " %.8e %.8e %.8e \n" $t [expr {0.9 + $half}] [expr {0.9 - $half}]]
    }
    set data [measure::read_wrdata [makeFile $text vco_carrier.txt]]
    set vdiff [vco::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]]
    set f [vco::mean_frequency [dict get $data time] $vdiff 5e-9 35e-9]
    near $f 2.44e9 [expr {1e-4 * 2.44e9}]
} -result 1

test mean_frequency-2 {single-ended tank node gives no zero crossing} -body {
    set step [expr {1.0 / (2.44e9 * 40)}]
    set times {}
    set values {}
    for {set i 0} {$i * $step <= 20e-9} {incr i} {
        lappend times [expr {$i * $step}]
        lappend values [expr {0.9 + 0.4 * sin(2.0 * $pi * 2.44e9 * $i * $step)}]
    }
    vco::mean_frequency $times $values 0.0 20e-9
} -returnCodes error -match glob -result {*0 rising crossings*}

# Frequency steps from 1 MHz to 2 MHz at 5 us, in phase, to 9.2 us
proc two_tone {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 9200} {incr i} {
        set t [expr {$i * 1e-9}]
        set phase [expr {$t < 5e-6 ? 1e6 * $t : 5.0 + 2e6 * ($t - 5e-6)}]
        lappend times $t
        lappend values [expr {sin(2.0 * $::pi * $phase)}]
    }
    list $times $values
}

test mean_frequency-3 {window before the step} -body {
    lassign [two_tone] t v
    near [vco::mean_frequency $t $v 0.0 4.9e-6] 1e6 1.0
} -result 1

test mean_frequency-4 {window after the step} -body {
    lassign [two_tone] t v
    near [vco::mean_frequency $t $v 5.0e-6 9.0e-6] 2e6 2.0
} -result 1

test mean_frequency-5 {crossings of a level other than zero} -body {
    set times {}
    set values {}
    foreach n {0 1 2 3 4 5} {
        set t [expr {$n * 10e-9}]
        lappend times $t [expr {$t + 0.1e-9}] [expr {$t + 3e-9}] [expr {$t + 3.1e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    near [vco::mean_frequency $times $values 0.0 60e-9 0.9] 100e6 1.0
} -result 1

test mean_frequency-6 {two crossings in the window} -body {
    lassign [two_tone] t v
    vco::mean_frequency $t $v 0.5e-6 2.5e-6
} -returnCodes error -match glob -result {*2 rising crossings*need 3*}

# cycle_frequency

test cycle_frequency-1 {mean over four periods, timed at the mid-point} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 6.3e-6] t v
    set result [vco::cycle_frequency $t $v]
    list [all_near [column $result 0] {3e-6 4e-6} 1e-12] [all_near [column $result 1] {1e6 1e6} 1e-3]
} -result {1 1}

test cycle_frequency-2 {single periods across a frequency step} -body {
    lassign [two_tone] t v
    set result [vco::cycle_frequency $t $v 1]
    set frequencies [column $result 1]
    list [llength $result] [all_near [lrange $frequencies 2 5] {1e6 1e6 2e6 2e6} 2.0] \
        [all_near [lrange [column $result 0] 3 4] {4.5e-6 5.25e-6} 1e-12]
} -result {12 1 1}

test cycle_frequency-3 {too few crossings for the span} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 4.3e-6] t v
    vco::cycle_frequency $t $v
} -returnCodes error -match glob -result {*4 rising crossings, need 5*}

# columns and after_time

test columns-1 {pairs into two lists} -body {
    vco::columns {{1e-9 2.4} {2e-9 2.5} {3e-9 2.6}}
} -result {{1e-9 2e-9 3e-9} {2.4 2.5 2.6}}

test columns-2 {no pairs} -body {
    vco::columns {}
} -result {{} {}}

test after_time-1 {samples strictly after the reference} -body {
    vco::after_time {0 1 2 3} {10 11 12 13} 1
} -result {{2 3} {12 13}}

test after_time-2 {reference past the data} -body {
    vco::after_time {0 1 2 3} {10 11 12 13} 5
} -result {{} {}}

# settling

# The carrier starts at 10.05 ns at 2.30 GHz and steps to 2.44 GHz after
# exactly 80 cycles, 34.783 ns later. The last four-period window that still
# holds a 2.30 GHz period spans rises 79 to 83 and is timed at its mid-point,
# (159 / 2.30 GHz + 3 / 2.44 GHz) / 2 = (69.1304 + 1.2295) / 2 = 35.1800 ns
# after the start. It reads 2.403 GHz, 1.5 % low, so it lies outside the band.
# The amplitude reaches 90 % at rise 41, because the ramp is
# 41 / (0.9 * 2.30 GHz) = 19.8068 ns long. The last cycle below 90 % is cycle
# 40, timed at 40.5 / 2.30 GHz = 17.6087 ns; it reads 88.9 %, and cycle 41
# reads 91.1 %.
set wake_ramp [expr {41.0 / (0.9 * 2.30e9)}]

test settling-1 {frequency step after the amplitude ramp} -body {
    lassign [startup 12.5e-12 200e-9 10.05e-9 0.8 $wake_ramp 2.30e9 2.44e9 80] t v
    set result [vco::settling $t $v 10.05e-9 100e-9]
    list [near [dict get $result frequency_settle] 35.1800e-9 0.005e-9] \
        [near [dict get $result amplitude_settle] 17.6087e-9 0.005e-9] \
        [near [dict get $result settle] 35.1800e-9 0.005e-9] \
        [near [dict get $result frequency] 2.44e9 2.44e5] \
        [near [dict get $result amplitude] 0.8 0.004]
} -result {1 1 1 1 1}

# Here the step comes after 20 cycles, so the frequency settles at
# (39 / 2.30 GHz + 3 / 2.44 GHz) / 2 = (16.9565 + 1.2295) / 2 = 9.0930 ns.
# Rise 42 falls at 20 / 2.30 GHz + 22 / 2.44 GHz = 8.6957 + 9.0164 = 17.7121 ns,
# and the ramp of 17.7121 / 0.9 = 19.6801 ns puts the 90 % point there. The
# last cycle below 90 % is cycle 41, timed at 8.6957 + 21.5 / 2.44 GHz =
# 17.5071 ns; it reads 89.0 %, and cycle 42 reads 91.0 %.
test settling-2 {amplitude that settles after the frequency} -body {
    set ramp [expr {(20 / 2.30e9 + 22 / 2.44e9) / 0.9}]
    lassign [startup 12.5e-12 200e-9 10.05e-9 0.8 $ramp 2.30e9 2.44e9 20] t v
    set result [vco::settling $t $v 10.05e-9 100e-9]
    list [near [dict get $result amplitude_settle] 17.5071e-9 0.005e-9] \
        [near [dict get $result frequency_settle] 9.0930e-9 0.005e-9] \
        [near [dict get $result settle] 17.5071e-9 0.005e-9]
} -result {1 1 1}

# A step of 0.3 %, from 2.44732 GHz to 2.44 GHz after 80 cycles, sets the
# band. A window with one, two or three of the 0.40861 ns periods reads
# 0.075 %, 0.150 % or 0.225 % high, so the last one outside 0.1 % holds two.
# It spans rises 78 to 82, timed at 79 * 0.40861 + 0.40984 = 32.690 ns; the
# one with three, at 32.281 ns, would be last for a 0.2 % band.
test settling-3 {frequency band of 0.1 %} -body {
    lassign [startup 12.5e-12 200e-9 10.05e-9 0.8 $wake_ramp 2.44732e9 2.44e9 80] t v
    set result [vco::settling $t $v 10.05e-9 100e-9]
    near [dict get $result frequency_settle] 32.6900e-9 0.005e-9
} -result 1

test settling-4 {final span that reaches back before the reference} -body {
    lassign [startup 12.5e-12 100e-9 10.05e-9 0.8 $wake_ramp 2.30e9 2.44e9 80] t v
    vco::settling $t $v 10.05e-9 95e-9
} -returnCodes error -match glob -result {*before the reference time*}

test settling-5 {carrier that never starts} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        lappend times [expr {$i * 0.2e-9}]
        lappend values 0.0
    }
    vco::settling $times $values 10e-9 100e-9
} -returnCodes error -match glob -result {*rising crossings*}

# report and print_figures

test report-1 {figure held until printed} -body {
    vco::report settle_ns 35.17997123
    llength $vco::figures
} -cleanup {
    set vco::figures {}
} -result 1 -output ""

test report-2 {figures printed in order with their formats} -body {
    vco::report settle_ns 35.17997123
    vco::report oneshots 4 %d
    vco::print_figures
} -output "settle_ns = 35.18\noneshots = 4\n"

test report-3 {printed figures are not printed again} -body {
    vco::report settle_ns 35.17997123
    vco::print_figures
    vco::print_figures
} -output "settle_ns = 35.18\n"

test report-4 {value that is not a number} -body {
    vco::report settle_ns nan
} -returnCodes error -match glob -result {*not a finite number*}

test report-5 {infinite value} -body {
    vco::report shortest_oneshot_ns Inf
} -cleanup {
    set vco::figures {}
} -returnCodes error -match glob -result {*not a finite number*}

test report-6 {negative infinite value} -body {
    vco::report band_margin_mhz -Inf
} -cleanup {
    set vco::figures {}
} -returnCodes error -match glob -result {*not a finite number*}

# environment

test environment-1 {variable that is set} -setup {
    set ::env(DUFTANK_TEST_FOLDER) /tmp/run
} -body {
    vco::environment DUFTANK_TEST_FOLDER
} -cleanup {
    unset ::env(DUFTANK_TEST_FOLDER)
} -result /tmp/run

test environment-2 {variable that is missing} -setup {
    unset -nocomplain ::env(DUFTANK_TEST_FOLDER)
} -body {
    vco::environment DUFTANK_TEST_FOLDER
} -returnCodes error -match glob -result {*DUFTANK_TEST_FOLDER is not set*}

test environment-3 {variable that is empty} -setup {
    set ::env(DUFTANK_TEST_FOLDER) ""
} -body {
    vco::environment DUFTANK_TEST_FOLDER
} -cleanup {
    unset ::env(DUFTANK_TEST_FOLDER)
} -returnCodes error -match glob -result {*DUFTANK_TEST_FOLDER is not set*}

# plateaus

# Staircase with 1 ns ramps sampled every 0.5 ns: 0.2 V to 30 ns, 0.3 V from
# 31 ns to 55 ns, a 0.35 V step of 5 ns, then 0.4 V from 61 ns to 90 ns
proc staircase {} {
    set corners {0 0.2 30 0.2 31 0.3 55 0.3 56 0.35 60 0.35 61 0.4 90 0.4}
    set times {}
    set values {}
    set index 0
    for {set i 0} {$i <= 180} {incr i} {
        set t [expr {$i * 0.5}]
        while {[lindex $corners $index+2] < $t} {
            incr index 2
        }
        lassign [lrange $corners $index $index+3] t0 v0 t1 v1
        lappend times [expr {$t * 1e-9}]
        lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    list $times $values
}

test plateaus-1 {short step and ramps are left out} -body {
    lassign [staircase] t v
    set result [vco::plateaus $t $v 20e-9]
    list [llength $result] \
        [all_near [column $result 0] {0 31e-9 61e-9} 1e-15] \
        [all_near [column $result 1] {30e-9 55e-9 90e-9} 1e-15] \
        [all_near [column $result 2] {0.2 0.3 0.4} 1e-12]
} -result {3 1 1 1}

test plateaus-2 {shorter minimum keeps the short step} -body {
    lassign [staircase] t v
    set result [vco::plateaus $t $v 4e-9]
    all_near [column $result 2] {0.2 0.3 0.35 0.4} 1e-12
} -result 1

test plateaus-3 {plateau of exactly the minimum length} -body {
    vco::plateaus {0 1 2 3 4 5} {1 1 1 2 2 2} 2
} -result {{0 2 1} {3 5 2}}

test plateaus-4 {no plateau long enough} -body {
    vco::plateaus {0 1 2 3 4 5} {1 2 3 4 5 6} 2
} -result {}

# window_average

# A window closes at the first sample at least width after its start, so the
# widths below sit just under a whole number of samples to stay clear of rounding
test window_average-1 {ripple of whole cycles averages out} -body {
    lassign [sine 0.05 2.5e9 40 0.0 40e-9 0.9] t v
    set result [vco::window_average $t $v 3.995e-9]
    list [llength $result] [all_near [column $result 1] [lrepeat 10 0.9] 1e-6] \
        [all_near [lrange [column $result 0] 0 1] {2e-9 6e-9} 1e-15]
} -result {10 1 1}

test window_average-2 {ramp averages to its mid-point value} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 0.1e-9}]
        lappend values [expr {0.3 + 0.01 * $i}]
    }
    set result [vco::window_average $times $values 2.45e-9]
    list [llength $result] [all_near [column $result 1] {0.425 0.675 0.925 1.175} 1e-9]
} -result {4 1}

test window_average-3 {trailing part of a window is dropped} -body {
    vco::window_average {0 1 2 3 4} {1 1 3 3 3} 3
} -result {{1.5 2.0}}

test window_average-4 {series of one point} -body {
    vco::window_average {0} {1} 1e-9
} -returnCodes error -match glob -result {*at least two points*}

# steady_error

# A node at node_offset with 0.3 V of 2.44 GHz ripple, judged over exactly ten
# carrier periods from 100 ns
proc steady_case {node_offset target_offset} {
    set times {}
    set node {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 25e-12}]
        lappend times $t
        lappend node [expr {$node_offset + 0.3 * sin(2.0 * $::pi * 2.44e9 * $t)}]
    }
    list $times $node $target_offset
}

# need_columns

test need_columns-1 {every column there} -body {
    vco::need_columns {time {0 1} pgate {0.5 0.5}} {time pgate} run.txt
} -result {}

test need_columns-2 {a column missing} -body {
    vco::need_columns {time {0 1} pgate {0.5 0.5}} {time pgate vgate} run.txt
} -returnCodes error -match glob -result {*run.txt has no column vgate*}

# last_periods

test last_periods-1 {first and last rise within the last 20 ns of a 100 MHz sine, none at the final sample} -body {
    lassign [sine 1.0 100e6 400 0.0 100e-9] times values
    lassign [vco::last_periods $times $values 20e-9] first last
    list [near $first 80e-9 1e-12] [near $last 90e-9 1e-12]
} -result {1 1}

test last_periods-2 {span with one rise only} -body {
    lassign [sine 1.0 100e6 400 0.0 100e-9] times values
    vco::last_periods $times $values 12e-9
} -returnCodes error -match glob -result {*1 carrier periods in the last 12 ns*}

test steady_error-1 {node above its target, ripple of whole periods} -body {
    lassign [steady_case 0.902 0.9] times node target
    set error [vco::steady_error $times $node $target 100e-9 [expr {100e-9 + 10 / 2.44e9}]]
    near $error 0.002 2e-5
} -result 1

test steady_error-2 {node below its target gives a negative error} -body {
    lassign [steady_case 0.9 0.902] times node target
    set error [vco::steady_error $times $node $target 100e-9 [expr {100e-9 + 10 / 2.44e9}]]
    near $error -0.002 2e-5
} -result 1

test steady_error-3 {empty interval} -body {
    lassign [steady_case 0.9 0.9] times node target
    vco::steady_error $times $node $target 150e-9 100e-9
} -returnCodes error -match glob -result {*empty interval*}

test supply_pushing-1 {paths in phase add, a sign flip cancels} -body {
    list [near [vco::supply_pushing {{-5e8 {0.002 0.0}} {1.8e8 {0.01 0.0}}}] 8e5 1e-3] \
        [near [vco::supply_pushing {{5e8 {0.002 0.0}} {1.8e8 {0.01 0.0}}}] 2.8e6 1e-3]
} -result {1 1}

test supply_pushing-2 {quadrature paths add as a power sum} -body {
    near [vco::supply_pushing {{1e6 {3.0 0.0}} {1e6 {0.0 4.0}}}] 5e6 1e-6
} -result 1

test supply_pushing-3 {no paths} -body {
    vco::supply_pushing {}
} -returnCodes error -match glob -result {*no paths*}

test supply_pushing-4 {path without a complex transfer} -body {
    vco::supply_pushing {{1e6 0.5}}
} -returnCodes error -match glob -result {*not a gain and a complex transfer*}

test supply_pushing-5 {garbled gain} -body {
    vco::supply_pushing {{abc {0.5 0.0}}}
} -returnCodes error -match glob -result {*not a number*}

test steady_error-4 {interval past the data} -body {
    lassign [steady_case 0.9 0.9] times node target
    vco::steady_error $times $node $target 300e-9 400e-9
} -returnCodes error -match glob -result {*runs past the data*}

test steady_error-5 {garbled sample} -body {
    lassign [steady_case 0.9 0.9] times node target
    lset node 4100 0.9x
    vco::steady_error $times $node $target 100e-9 110e-9
} -returnCodes error -match glob -result {*non-number*0.9x*}

test steady_error-6 {target that is not a number} -body {
    lassign [steady_case 0.9 0.9] times node target
    vco::steady_error $times $node 0.9V 100e-9 110e-9
} -returnCodes error -match glob -result {*target is not a number*}

# reference_spurs

# Carrier of 0.8 V peak at f0 on a 5 ps grid from 0 to t_end, its frequency moved by
# each {offset deviation start} tone as deviation cos(2 pi offset t + start) and by a
# linear drift in Hz/s
proc fm_carrier {t_end f0 tones {drift 0.0}} {
    set step 5e-12
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {$f0 * $t + 0.5 * $drift * $t * $t}]
        foreach {offset deviation start} $tones {
            set phase [expr {$phase + $deviation / (2.0 * $::pi * $offset)
                             * sin(2.0 * $::pi * $offset * $t + $start)}]
        }
        lappend times $t
        lappend values [expr {0.8 * sin(2.0 * $::pi * $phase)}]
    }
    list $times $values
}

proc spur_dbc {deviation offset} {
    expr {20.0 * log10($deviation / (2.0 * $offset))}
}

# Spurs of a 2.45 GHz carrier over exactly eight ref periods, from 25 ns to 275 ns
proc spurs_of {tones {drift 0.0}} {
    lassign [fm_carrier 300e-9 2.45e9 $tones $drift] times values
    vco::reference_spurs $times $values 25e-9 275e-9
}

test reference_spurs-1 {52 kHz at 32 MHz reads -61.8 dBc} -body {
    set result [spurs_of {32e6 52e3 0.3}]
    list [near [dict get $result spur_32mhz_dbc] -61.80 0.05] \
        [near [dict get $result deviation_32mhz] 52e3 500] \
        [expr {[dict get $result spur_64mhz_dbc] < -110}] \
        [near [dict get $result mean] 2.45e9 1e3] [dict get $result cycles]
} -result {1 1 1 1 611}

test reference_spurs-2 {40 kHz at 64 MHz} -body {
    set result [spurs_of {64e6 40e3 1.1}]
    list [near [dict get $result spur_64mhz_dbc] [spur_dbc 40e3 64e6] 0.05] \
        [expr {[dict get $result spur_32mhz_dbc] < -110}]
} -result {1 1}

test reference_spurs-3 {both tones, the larger at 32 MHz} -body {
    set result [spurs_of {32e6 52e3 0.3 64e6 20e3 2.0}]
    list [near [dict get $result spur_32mhz_dbc] [spur_dbc 52e3 32e6] 0.05] \
        [near [dict get $result spur_64mhz_dbc] [spur_dbc 20e3 64e6] 0.05]
} -result {1 1}

test reference_spurs-4 {both tones, the larger at 64 MHz} -body {
    set result [spurs_of {32e6 20e3 0.3 64e6 52e3 2.0}]
    list [near [dict get $result spur_32mhz_dbc] [spur_dbc 20e3 32e6] 0.05] \
        [near [dict get $result spur_64mhz_dbc] [spur_dbc 52e3 64e6] 0.05]
} -result {1 1}

# A drift of 4e12 Hz/s moves the carrier by 1 MHz over the window, and the mean is
# read at the window's middle, 150 ns
test reference_spurs-5 {spur and drift together} -body {
    set result [spurs_of {32e6 52e3 0.3} 4e12]
    list [near [dict get $result spur_32mhz_dbc] [spur_dbc 52e3 32e6] 0.05] \
        [near [dict get $result drift] 4e12 0.01e12] \
        [near [dict get $result mean] [expr {2.45e9 + 4e12 * 150e-9}] 1e3] \
        [expr {[dict get $result spur_64mhz_dbc] < -110}]
} -result {1 1 1 1}

test reference_spurs-6 {plain carrier reads below -120 dBc at a 5 ps step} -body {
    set result [spurs_of {}]
    list [expr {[dict get $result spur_32mhz_dbc] < -120}] \
        [expr {[dict get $result spur_64mhz_dbc] < -120}]
} -result {1 1}

test reference_spurs-7 {window shorter than eight ref periods} -body {
    lassign [fm_carrier 300e-9 2.45e9 {32e6 52e3 0.3}] times values
    vco::reference_spurs $times $values 25e-9 [expr {25e-9 + 7.9 * 31.25e-9}]
} -returnCodes error -match glob -result {*window of 246.88 ns, need eight ref periods*}

test reference_spurs-8 {window past the data} -body {
    lassign [fm_carrier 200e-9 2.45e9 {}] times values
    vco::reference_spurs $times $values 25e-9 275e-9
} -returnCodes error -match glob -result {*runs past the data*}

test reference_spurs-9 {garbled sample} -body {
    lassign [fm_carrier 300e-9 2.45e9 {}] times values
    lset values 30000 0.1x
    vco::reference_spurs $times $values 25e-9 275e-9
} -returnCodes error -match glob -result {*non-number*0.1x*}

test reference_spurs-10 {no carrier} -body {
    lassign [fm_carrier 300e-9 2.45e9 {}] times values
    vco::reference_spurs $times [lrepeat [llength $times] 0.0] 25e-9 275e-9
} -returnCodes error -match glob -result {*0 rising crossings*need 100*}

# The same carrier through a wrdata file, as post_hd2 reads it
proc write_fm_wrdata {name tones} {
    lassign [fm_carrier 300e-9 2.45e9 $tones] times values
    set text " time output vdiff \n"
    foreach t $times v $values {
        append text [format " %.12e %.8e %.8e \n" $t 0.0 $v]
    }
    makeFile $text $name
}

test reference_spurs-11 {spur read back from a wrdata file} -body {
    set data [measure::read_wrdata [write_fm_wrdata spurs.txt {32e6 52e3 0.3}]]
    set result [vco::reference_spurs [dict get $data time] [dict get $data vdiff] 25e-9 275e-9]
    near [dict get $result spur_32mhz_dbc] -61.80 0.05
} -result 1

test reference_spurs-12 {missing file} -body {
    set data [measure::read_wrdata [file join [temporaryDirectory] no_spurs.txt]]
    vco::reference_spurs [dict get $data time] [dict get $data vdiff] 25e-9 275e-9
} -returnCodes error -match glob -result {*no file*no_spurs.txt*}

test reference_spurs-13 {garbled line in the file} -body {
    set path [write_fm_wrdata garbled_spurs.txt {32e6 52e3 0.3}]
    set lines [split [string trimright [read [set channel [open $path]]] \n] \n]
    close $channel
    lset lines 20000 " 9.99950000e-08 0.0 0.4 7"
    makeFile [join $lines \n] garbled_spurs.txt
    set data [measure::read_wrdata $path]
    vco::reference_spurs [dict get $data time] [dict get $data vdiff] 25e-9 275e-9
} -returnCodes error -match glob -result {*line 20001 has 4 fields, the header has 3*}


# Line fit

test line_fit-1 {known slope and intercept, in either order of the points} -body {
    list [vco::line_fit {1 2 3 4} {3 5 7 9}] [vco::line_fit {4 1 3 2} {9 3 7 5}]
} -result {{2.0 1.0} {2.0 1.0}}

test line_fit-2 {falling line with scatter that cancels} -body {
    lassign [vco::line_fit {0 1 2 3} {10.1 7.9 6.1 3.9}] slope intercept
    list [near $slope -2.04 1e-12] [near $intercept 10.06 1e-12]
} -result {1 1}

test line_fit-3 {every abscissa the same} -body {
    vco::line_fit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*every abscissa is the same*}

test line_fit-4 {too few points} -body {
    vco::line_fit {1 2} {1 2}
} -returnCodes error -match glob -result {*2 points, need 3*}

test line_fit-5 {garbled value} -body {
    vco::line_fit {1 2 3} {1 2x 3}
} -returnCodes error -match glob -result {*'2', '2x' is not a pair of numbers*}

test line_fit-6 {series of unequal length} -body {
    vco::line_fit {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 abscissae against 2 values*}

# Carrier drift

# Carrier whose frequency moves linearly by drift (relative, per second) about f0 at t_mid,
# sampled every step from 0 to t_end
proc chirp {f0 drift t_mid step t_end} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {$f0 * ($t + $drift * ($t * $t / 2.0 - $t_mid * $t))}]
        lappend times $t
        lappend values [expr {0.8 * sin(2.0 * $::pi * $phase)}]
    }
    list $times $values
}

test frequency_drift-1 {falling carrier, -194 ppm/us about 2.44 GHz} -body {
    puts "vco_measure.test: fitting the drift of a chirped carrier"
    lassign [chirp 2.44e9 -194.0 100e-9 5e-12 200e-9] times values
    set drift [vco::frequency_drift $times $values 20e-9 180e-9]
    list [near [dict get $drift ppm_per_us] -194.0 1.0] [near [dict get $drift frequency] 2.44e9 2e3]
} -result {1 1}

test frequency_drift-2 {rising carrier, +14 ppm/us, over a window off the middle} -body {
    lassign [chirp 2.44e9 14.0 100e-9 5e-12 200e-9] times values
    set drift [vco::frequency_drift $times $values 100e-9 200e-9]
    list [near [dict get $drift ppm_per_us] 14.0 1.0] [near [dict get $drift frequency] [expr {2.44e9 * (1 + 14.0 * 50e-9)}] 2e3]
} -result {1 1}

test frequency_drift-3 {window past the run} -body {
    lassign [chirp 2.44e9 14.0 100e-9 5e-12 50e-9] times values
    vco::frequency_drift $times $values 0 1e-6
} -returnCodes error -match glob -result {*lies outside the run*}

test frequency_drift-4 {window too short for ten cycles} -body {
    lassign [chirp 2.44e9 14.0 100e-9 5e-12 50e-9] times values
    vco::frequency_drift $times $values 10e-9 12e-9
} -returnCodes error -match glob -result {*carrier cycles between*need 10*}

test frequency_drift-5 {window that ends before it starts} -body {
    lassign [chirp 2.44e9 14.0 100e-9 5e-12 50e-9] times values
    vco::frequency_drift $times $values 40e-9 20e-9
} -returnCodes error -match glob -result {*is not a window*}

set failures $::tcltest::numTests(Failed)

cleanupTests
file delete -force $own_scratch
exit [expr {$failures > 0}]
