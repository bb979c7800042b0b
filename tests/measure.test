# Tests of the waveform measurements

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb measure.tcl]

# Keep generated inputs out of the tree
set scratch_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set own_scratch [file join $scratch_base duftank_measure_[pid]]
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

# Pulse train of period p and duty d between 0 and high, with linear edges of length edge
proc pulses {p d high edge cycles {inverted 0}} {
    set times {}
    set values {}
    set low_level [expr {$inverted ? $high : 0.0}]
    set high_level [expr {$inverted ? 0.0 : $high}]
    for {set n 0} {$n < $cycles} {incr n} {
        set t [expr {$n * $p}]
        lappend times $t [expr {$t + $edge}] [expr {$t + $d * $p}] [expr {$t + $d * $p + $edge}]
        lappend values $low_level $high_level $high_level $low_level
    }
    lappend times [expr {$cycles * $p}]
    lappend values $low_level
    list $times $values
}

# Serial line with a frame of bits (start bit included) from t_start
proc frame_wave {bits t_start period high} {
    set edge 0.2e-9
    set times [list 0.0]
    set values [list 0.0]
    set level 0.0
    set t $t_start
    foreach bit [concat $bits 0] {
        set next [expr {$bit ? $high : 0.0}]
        lappend times $t [expr {$t + $edge}]
        lappend values $level $next
        set level $next
        set t [expr {$t + $period}]
    }
    lappend times [expr {$t + 5 * $period}]
    lappend values $level
    list $times $values
}

# read_wrdata

test read_wrdata-1 {columns by name} -body {
    set path [makeFile " time v(sout) i(vsupply)\n 0.0 0.0 -1e-3\n 1e-9 0.9 -1.5e-3\n 2e-9 1.8 -2e-3\n" measure_good.txt]
    set data [measure::read_wrdata $path]
    list [dict keys $data] [dict get $data v(sout)] [dict get $data time]
} -result {{time v(sout) i(vsupply)} {0.0 0.9 1.8} {0.0 1e-9 2e-9}}

test read_wrdata-2 {missing file} -body {
    measure::read_wrdata [file join [temporaryDirectory] measure_absent.txt]
} -returnCodes error -match glob -result {*no file*}

test read_wrdata-3 {empty file} -body {
    measure::read_wrdata [makeFile "" measure_empty.txt]
} -returnCodes error -match glob -result {*empty*}

test read_wrdata-4 {header without data} -body {
    measure::read_wrdata [makeFile " time v(sout)\n" measure_header.txt]
} -returnCodes error -match glob -result {*no data*}

test read_wrdata-5 {no header line} -body {
    measure::read_wrdata [makeFile " 0.0 0.0\n 1e-9 1.8\n" measure_noheader.txt]
} -returnCodes error -match glob -result {*no header*}

test read_wrdata-6 {field that is not a number} -body {
    measure::read_wrdata [makeFile " time v(sout)\n 0.0 0.0\n 1e-9 1,8\n" measure_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not a number*}

test read_wrdata-7 {nan in the data} -body {
    measure::read_wrdata [makeFile " time v(sout)\n 0.0 0.0\n 1e-9 nan\n" measure_nan.txt]
} -returnCodes error -match glob -result {*not a number*}

test read_wrdata-8 {ragged row} -body {
    measure::read_wrdata [makeFile " time v(sout)\n 0.0 0.0\n 1e-9\n" measure_ragged.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test read_wrdata-9 {row longer than the header} -body {
    measure::read_wrdata [makeFile " time v(sout)\n 0.0 0.0\n 1e-9 1.8 0.0\n" measure_long.txt]
} -returnCodes error -match glob -result {*line 3 has 3 fields*}

test read_wrdata-10 {time that repeats keeps the later row} -body {
    set data [measure::read_wrdata [makeFile " time v(sout)\n 0.0 0.0\n 1e-9 0.5\n 1e-9 1.8\n 2e-9 1.7\n" measure_repeat.txt]]
    list [dict get $data time] [dict get $data v(sout)]
} -result {{0.0 1e-9 2e-9} {0.0 1.8 1.7}}

test read_wrdata-10b {time that falls after a repeat} -body {
    measure::read_wrdata [makeFile " time v(sout)\n 0.0 0.0\n 1e-9 0.5\n 1e-9 1.8\n 0.5e-9 1.7\n" measure_repeat_fall.txt]
} -returnCodes error -match glob -result {*line 5*does not increase*}

test read_wrdata-11 {time that falls} -body {
    measure::read_wrdata [makeFile " time v(sout)\n 2e-9 0.0\n 1e-9 1.8\n" measure_backward.txt]
} -returnCodes error -match glob -result {*does not increase*}

test read_wrdata-12 {repeated name} -body {
    measure::read_wrdata [makeFile " time v(a) v(a)\n 0.0 0.0 0.0\n" measure_twice.txt]
} -returnCodes error -match glob -result {*repeats*}

# crossings and periods

test crossings-1 {rising zero crossings of a 1 MHz sine} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 3.3e-6] t v
    all_near [measure::crossings $t $v 0.0 rise] {1e-6 2e-6 3e-6} 1e-12
} -result 1

test crossings-2 {falling crossings are the half periods} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 3.3e-6] t v
    all_near [measure::crossings $t $v 0.0 fall] {0.5e-6 1.5e-6 2.5e-6} 1e-12
} -result 1

test crossings-3 {both edges in time order} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 2.3e-6] t v
    all_near [measure::crossings $t $v 0.0 both] {0.5e-6 1e-6 1.5e-6 2e-6} 1e-12
} -result 1

test crossings-4 {level above zero moves a rising crossing later} -body {
    lassign [sine 1.0 1e6 1000 0.6e-6 1.4e-6] t v
    set expected [expr {1e-6 + asin(0.5) / (2.0 * $pi * 1e6)}]
    all_near [measure::crossings $t $v 0.5 rise] [list $expected] 1e-11
} -result 1

test crossings-5 {unknown edge} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test crossings-6 {lists of unequal length} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*differ in length*}

test crossings-7 {level that is not a number} -body {
    measure::crossings {0 1} {0 1} half rise
} -returnCodes error -match glob -result {*level is not a number*}

test crossings-8 {series whose time repeats} -body {
    measure::crossings {0 1 1 2} {0 1 0 1} 0.5 rise
} -returnCodes error -match glob -result {*time does not increase*}

test periods-1 {1 MHz sine} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 3.3e-6] t v
    set result [measure::periods $t $v 0.0]
    list [llength $result] \
        [all_near [lsearch -all -inline -index 0 -subindices $result *] {1.5e-6 2.5e-6} 1e-12] \
        [all_near [lsearch -all -inline -index 1 -subindices $result *] {1e-6 1e-6} 1e-12]
} -result {2 1 1}

test periods-2 {one rising crossing is not a period} -body {
    lassign [sine 1.0 1e6 1000 0.1e-6 1.3e-6] t v
    measure::periods $t $v 0.0
} -returnCodes error -match glob -result {*1 rising crossings*}

# final_value

test mean_between-1 {ramp between points off the grid} -body {
    # v = 2 t on a 1 s grid; the mean from 0.5 to 2.5 is 2 * 1.5 = 3
    near [measure::mean_between {0 1 2 3} {0 2 4 6} 0.5 2.5] 3.0 1e-12
} -result 1

test mean_between-2 {step weighted by time} -body {
    # 1 V for 0.25 s then 3 V for 1 s (with a linear edge from 1 to 1.0001 s)
    near [measure::mean_between {0 1 1.0001 3} {1 1 3 3} 0.75 2.0] 2.6 1e-3
} -result 1

test mean_between-3 {interval past the data} -body {
    measure::mean_between {0 1 2} {1 1 1} 0.5 2.5
} -returnCodes error -match glob -result {*runs past the data*}

test mean_between-4 {garbled value} -body {
    measure::mean_between {0 1 2} {1 x 1} 0.5 1.5
} -returnCodes error -match glob -result {*non-number*}

test final_value-1 {time-weighted mean of a ramp on an uneven grid} -body {
    measure::final_value {0 1 2 10} {0 1 2 10} 0
} -result 5.0

test final_value-2 {points before t_from are left out} -body {
    measure::final_value {0 1 2 10} {0 1 2 10} 1
} -result 5.5

test final_value-3 {single point} -body {
    measure::final_value {0 1 2} {4 5 6} 2
} -result 6.0

test final_value-4 {no points after t_from} -body {
    measure::final_value {0 1 2} {4 5 6} 3
} -returnCodes error -match glob -result {*no points*}

test final_value-5 {garbled value} -body {
    measure::final_value {0 1 2} {4 x 6} 0
} -returnCodes error -match glob -result {*non-number*}

# settle_time

proc recovery {final tau step t_end} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $t_end} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$final * (1.0 - exp(-$t / $tau))}]
    }
    list $times $values
}

# 1 % of a first-order step is reached at tau ln 100 = 46.05 ns for tau = 10 ns
test settle_time-1 {first-order step into 1 %} -body {
    lassign [recovery 1.0 10e-9 0.1e-9 200e-9] t v
    near [measure::settle_time $t $v 1.0 0.01 5e-9] 41.0e-9 0.06e-9
} -result 1

test settle_time-2 {negative final value uses its magnitude} -body {
    lassign [recovery -2.0 10e-9 0.1e-9 200e-9] t v
    near [measure::settle_time $t $v -2.0 0.02 0.0] 39.1e-9 0.06e-9
} -result 1

test settle_time-3 {never outside the band} -body {
    measure::settle_time {0 1 2 3} {1.0 1.001 0.999 1.0} 1.0 0.01 0
} -result 0.0

test settle_time-4 {ends outside the band} -body {
    measure::settle_time {0 1 2 3} {1.0 1.0 1.0 1.2} 1.0 0.01 0
} -returnCodes error -match glob -result {*ends outside*}

test settle_time-5 {final value of zero} -body {
    measure::settle_time {0 1 2} {0 0 0} 0 0.01 0
} -returnCodes error -match glob -result {*final value of 0*}

test settle_time-6 {no points after t_ref} -body {
    measure::settle_time {0 1 2} {1 1 1} 1.0 0.01 5
} -returnCodes error -match glob -result {*no points*}

# cycle_amplitude

test cycle_amplitude-1 {amplitude steps from 0.5 to 1.0 after three cycles} -body {
    lassign [sine 0.5 1e6 1000 0.0 3e-6] t1 v1
    lassign [sine 1.0 1e6 1000 3.001e-6 6.4e-6] t2 v2
    set result [measure::cycle_amplitude [concat $t1 $t2] [concat $v1 $v2]]
    all_near [lsearch -all -inline -index 1 -subindices $result *] {0.5 0.5 1.0 1.0 1.0} 1e-4
} -result 1

test cycle_amplitude-2 {cycle times are the mid-points} -body {
    lassign [sine 0.5 1e6 1000 0.1e-6 3.3e-6] t v
    set result [measure::cycle_amplitude $t $v]
    all_near [lsearch -all -inline -index 0 -subindices $result *] {1.5e-6 2.5e-6} 1e-12
} -result 1

test cycle_amplitude-3 {no zero crossing} -body {
    lassign [sine 0.5 1e6 100 0.1e-6 3.3e-6 1.0] t v
    measure::cycle_amplitude $t $v
} -returnCodes error -match glob -result {*0 rising zero crossings*}

# duty and count_edges

test duty-1 {30 % pulse train} -body {
    lassign [pulses 10e-9 0.3 1.8 0.1e-9 8] t v
    near [measure::duty $t $v 0.9] 0.30 1e-9
} -result 1

test duty-2 {inverted pulse train is 70 %} -body {
    lassign [pulses 10e-9 0.3 1.8 0.1e-9 8 1] t v
    near [measure::duty $t $v 0.9] 0.70 1e-9
} -result 1

test duty-3 {a single rise is no cycle} -body {
    measure::duty {0 1 2 3} {0 1.8 1.8 0} 0.9
} -returnCodes error -match glob -result {*1 rising crossings*}

test count_edges-1 {five rises in 50 ns} -body {
    lassign [pulses 10e-9 0.3 1.8 0.1e-9 10] t v
    measure::count_edges $t $v 0.9 0.0 50e-9
} -result 5

test count_edges-2 {interval includes its start and excludes its end} -body {
    lassign [pulses 10e-9 0.3 1.8 0.1e-9 10] t v
    measure::count_edges $t $v 0.9 20.05e-9 50.05e-9
} -result 3

test count_edges-3 {falling edges are not counted} -body {
    lassign [pulses 10e-9 0.3 1.8 0.1e-9 10 1] t v
    measure::count_edges $t $v 0.9 1e-9 51e-9
} -result 5

test count_edges-4 {interval past the data} -body {
    lassign [pulses 10e-9 0.3 1.8 0.1e-9 10] t v
    measure::count_edges $t $v 0.9 0.0 200e-9
} -returnCodes error -match glob -result {*past the data*}

test count_edges-5 {empty interval} -body {
    measure::count_edges {0 1 2} {0 1 0} 0.5 1 1
} -returnCodes error -match glob -result {*empty interval*}

# interval_counts

test interval_counts-1 {events split by boundaries, an event on a boundary counts in the later interval} -body {
    measure::interval_counts {1 2 3 5 8 12} {0 2 6 10}
} -result {1 3 1}

test interval_counts-2 {sixteen and twenty-four carrier edges in two periods} -body {
    set events {}
    for {set i 0} {$i < 40} {incr i} {
        lappend events [expr {$i + 0.5}]
    }
    measure::interval_counts $events {0 16 40}
} -result {16 24}

test interval_counts-3 {boundaries that do not increase} -body {
    measure::interval_counts {1 2} {0 5 5}
} -returnCodes error -match glob -result {*do not increase*}

test interval_counts-4 {events out of order} -body {
    measure::interval_counts {3 1} {0 5}
} -returnCodes error -match glob -result {*not sorted*}

test interval_counts-5 {garbled boundary} -body {
    measure::interval_counts {1} {0 five}
} -returnCodes error -match glob -result {*boundary*}

test interval_counts-6 {one boundary} -body {
    measure::interval_counts {1} {0}
} -returnCodes error -match glob -result {*at least 2 boundaries*}

# harmonic_dbc

# Fundamental 1, second harmonic 0.1 (-20 dB), third 0.01 (-40 dB), on an uneven grid
proc distorted {f cycles} {
    set times {}
    set values {}
    set t 0.0
    set i 0
    set t_end [expr {$cycles / $f}]
    while {$t <= $t_end} {
        lappend times $t
        set phase [expr {2.0 * $::pi * $f * $t}]
        lappend values [expr {0.2 + sin($phase) + 0.1 * sin(2.0 * $phase + 0.3) + 0.01 * cos(3.0 * $phase)}]
        set t [expr {$t + (($i % 3) + 1) * 0.001 / $f}]
        incr i
    }
    list $times $values
}

test harmonic_dbc-1 {second harmonic at -20 dB} -body {
    lassign [distorted 2.442e9 30] t v
    near [measure::harmonic_dbc $t $v 2.442e9 2 [expr {3.3 / 2.442e9}] 20] -20.0 0.02
} -result 1

test harmonic_dbc-2 {third harmonic at -40 dB} -body {
    lassign [distorted 2.442e9 30] t v
    near [measure::harmonic_dbc $t $v 2.442e9 3 [expr {3.3 / 2.442e9}] 20] -40.0 0.05
} -result 1

test harmonic_dbc-3 {window past the data} -body {
    lassign [distorted 2.442e9 30] t v
    measure::harmonic_dbc $t $v 2.442e9 2 [expr {12.0 / 2.442e9}] 20
} -returnCodes error -match glob -result {*past the data*}

test harmonic_dbc-4 {harmonic order that is not an integer} -body {
    lassign [distorted 2.442e9 30] t v
    measure::harmonic_dbc $t $v 2.442e9 2.5 0.0 20
} -returnCodes error -match glob -result {*k must be an integer*}

# decode_frame

test decode_frame-1 {count 76 MSB first, flag 1} -body {
    lassign [frame_wave {1 0 1 0 0 1 1 0 0 1} 100.3e-9 31.25e-9 1.8] t v
    measure::decode_frame $t $v 0.9 31.25e-9 9
} -result {0 1 0 0 1 1 0 0 1}

test decode_frame-2 {count 255, flag 0} -body {
    lassign [frame_wave {1 1 1 1 1 1 1 1 1 0} 50e-9 31.25e-9 1.71] t v
    measure::decode_frame $t $v 0.855 31.25e-9 9
} -result {1 1 1 1 1 1 1 1 0}

test decode_frame-3 {idle line has no start bit} -body {
    measure::decode_frame {0 1e-6} {0 0} 0.9 31.25e-9 9
} -returnCodes error -match glob -result {*no start bit*}

test decode_frame-4 {frame cut short by the end of the data} -body {
    lassign [frame_wave {1 0 1 0 0 1 1 0 0 1} 100e-9 31.25e-9 1.8] t v
    set last [lsearch -real -sorted -bisect $t 300e-9]
    measure::decode_frame [lrange $t 0 $last] [lrange $v 0 $last] 0.9 31.25e-9 9
} -returnCodes error -match glob -result {*runs past the data*}

test decode_frame-5 {bit at half the supply} -body {
    lassign [frame_wave {1 0 1 0 0 1 1 0 0 1} 100e-9 31.25e-9 1.8] t v
    set index [lsearch -real -sorted -bisect $t [expr {100e-9 + 4.5 * 31.25e-9}]]
    lset v $index 0.9
    lset v $index+1 0.9
    measure::decode_frame $t $v 0.9 31.25e-9 9
} -returnCodes error -match glob -result {*undefined*}

test decode_frame-6 {glitch before the frame} -body {
    lassign [frame_wave {1 0 1 0 0 1 1 0 0 1} 100e-9 31.25e-9 1.8] t v
    set t [linsert $t 1 10e-9 10.2e-9 11e-9 11.2e-9]
    set v [linsert $v 1 0.0 1.8 1.8 0.0]
    measure::decode_frame $t $v 0.9 31.25e-9 9
} -returnCodes error -match glob -result {*glitch*}

# leeson_dbc and fm_dbc

# F = 9 dB is 7.943, and k T at 300 K is 4.142e-21 J, so 2 F k T / Psig with
# Psig = 1.45 mW is 4.538e-17 /Hz. f0 / (2 QL fm) = 2.442e9 / (2 * 7.5 * 1e6)
# = 162.8, and 1 + 162.8^2 = 26504.8. The product is 1.2028e-12 /Hz, which is
# -119.20 dBc/Hz.
test leeson_dbc-1 {worked value} -body {
    near [measure::leeson_dbc 9 300 1.45e-3 2.442e9 7.5 1e6] -119.198 0.005
} -result 1

test leeson_dbc-2 {twice the signal power is 3 dB lower} -body {
    set a [measure::leeson_dbc 9 300 1.45e-3 2.442e9 7.5 1e6]
    set b [measure::leeson_dbc 9 300 2.9e-3 2.442e9 7.5 1e6]
    near [expr {$b - $a}] -3.0103 0.001
} -result 1

test leeson_dbc-3 {zero signal power} -body {
    measure::leeson_dbc 9 300 0 2.442e9 7.5 1e6
} -returnCodes error -match glob -result {*psig_w must be a positive*}

test leeson_dbc-4 {negative offset} -body {
    measure::leeson_dbc 9 300 1.45e-3 2.442e9 7.5 -1e6
} -returnCodes error -match glob -result {*fm must be a positive*}

# Kvco = 300 MHz/V and 10 nV/rtHz (1e-16 V^2/Hz) at 1 MHz:
# 9e16 * 1e-16 / (2 * 1e12) = 4.5e-12, which is -113.47 dBc/Hz.
test fm_dbc-1 {worked value} -body {
    near [measure::fm_dbc 300e6 1e-16 1e6] -113.468 0.005
} -result 1

test fm_dbc-2 {noise density that is not a number} -body {
    measure::fm_dbc 300e6 low 1e6
} -returnCodes error -match glob -result {*sv_v2_per_hz must be a positive*}

# power_sum_db

# 10^-11.92 + 10^-12.1 + 10^-12.5 = 2.3124e-12, which is -116.36 dB
test power_sum_db-1 {three phase-noise terms} -body {
    near [measure::power_sum_db -119.2 -121 -125] -116.359 0.005
} -result 1

test power_sum_db-2 {two equal terms add 3 dB} -body {
    near [measure::power_sum_db -120 -120] -116.990 0.005
} -result 1

test power_sum_db-3 {no terms} -body {
    measure::power_sum_db
} -returnCodes error -match glob -result {*no terms*}

test power_sum_db-4 {term that is not a number} -body {
    measure::power_sum_db -120 loud
} -returnCodes error -match glob -result {*not a number*}

# worst_max and worst_min

test worst_max-1 {dict, largest in the middle} -body {
    measure::worst_max {tt -112.0 ss_cold -110.5 ff_hot -113.0}
} -result {ss_cold -110.5}

test worst_max-2 {same values in the other order} -body {
    measure::worst_max {ff_hot -113.0 ss_cold -110.5 tt -112.0}
} -result {ss_cold -110.5}

test worst_max-3 {list of pairs} -body {
    measure::worst_max {{a 1.5} {b 2.5} {c -3}}
} -result {b 2.5}

test worst_min-1 {dict, smallest last} -body {
    measure::worst_min {tt 0.2 ss_cold 0.5 ff_hot 0.1}
} -result {ff_hot 0.1}

test worst_min-2 {same values in the other order} -body {
    measure::worst_min {ff_hot 0.1 ss_cold 0.5 tt 0.2}
} -result {ff_hot 0.1}

test worst_min-3 {list of pairs} -body {
    measure::worst_min {{a 1.5} {b 2.5} {c -3}}
} -result {c -3}

test worst_max-4 {no values} -body {
    measure::worst_max {}
} -returnCodes error -match glob -result {*no values*}

test worst_min-4 {value that is not a number} -body {
    measure::worst_min {tt 0.2 ss_cold high ff_hot}
} -returnCodes error -match glob -result {*not a dict or a list*}

test worst_max-5 {pair with three fields} -body {
    measure::worst_max {{a 1 2} {b 2}}
} -returnCodes error -match glob -result {*not a dict or a list*}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $own_scratch
exit [expr {$failures > 0}]
