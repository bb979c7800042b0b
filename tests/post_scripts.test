# Tests of the bench post scripts

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb measure.tcl]
configure {*}$argv

# Write every run under build, one folder a case
set scratch [file join $root build tests post_scripts_[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Inputs

proc new_folder {name} {
    puts "post_scripts: writing case $name"
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write columns the way wrdata does with wr_singlescale and wr_vecnames
proc write_wrdata {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names { }] "
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line ""
        foreach column $columns {
            append line [format " %.8e" [lindex $column $row]]
        }
        puts $channel "$line "
    }
    close $channel
}

# Replace one field of data row (the first after the header is row 1)
proc garble {path row column text} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $column $text
    lset lines $row " [join $fields { }] "
    write_text $path "[join $lines \n]\n"
}

proc drop_column {path name} {
    set lines [split [string trimright [read_text $path] \n] \n]
    set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $name]
    if {$column < 0} {
        error "drop_column: no column $name in $path"
    }
    set kept {}
    foreach line $lines {
        lappend kept " [join [lreplace [regexp -all -inline {\S+} $line] $column $column] { }] "
    }
    write_text $path "[join $kept \n]\n"
}

# Keep the header and the first rows of a file, as a run cut short leaves it
proc cut_rows {path rows} {
    set lines [split [string trimright [read_text $path] \n] \n]
    write_text $path "[join [lrange $lines 0 $rows] \n]\n"
}

# Signals

proc grid {step t_end} {
    set times {}
    set count [expr {int(round($t_end / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

proc constant {times value} {
    lrepeat [llength $times] $value
}

# Logic level after each {time level} edge, with linear ramps of width ramp
# centred on the edges. A ramp spans at least two samples, so a crossing of
# half the supply is found exactly at its edge time.
proc logic_wave {times edges ramp high {initial 0}} {
    set values {}
    set index 0
    set count [llength $edges]
    set level $initial
    set half [expr {$ramp / 2.0}]
    foreach t $times {
        while {$index < $count && [lindex $edges $index 0] + $half <= $t} {
            set level [lindex $edges $index 1]
            incr index
        }
        set value $level
        if {$index < $count} {
            lassign [lindex $edges $index] edge next
            if {$t > $edge - $half} {
                set value [expr {$level + ($next - $level) * ($t - $edge + $half) / $ramp}]
            }
        }
        lappend values [expr {$high * $value}]
    }
    return $values
}

# Rising edges at the given times, each high for width
proc pulse_edges {starts width} {
    set edges {}
    foreach start $starts {
        lappend edges [list $start 1] [list [expr {$start + $width}] 0]
    }
    return $edges
}

# Piecewise-linear source through {t v t v ...}
proc pwl {times corners} {
    set values {}
    set index 0
    set last [expr {[llength $corners] - 4}]
    foreach t $times {
        while {$index < $last && [lindex $corners $index+2] < $t} {
            incr index 2
        }
        lassign [lrange $corners $index $index+3] t0 v0 t1 v1
        if {$t >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Sine whose frequency follows a column, phase integrated sample by sample
proc swept_sine {times frequencies amplitude} {
    set values {}
    set phase 0.0
    set previous_t [lindex $times 0]
    set previous_f [lindex $frequencies 0]
    foreach t $times f $frequencies {
        set phase [expr {$phase + ($f + $previous_f) / 2.0 * ($t - $previous_t)}]
        set phase [expr {$phase - floor($phase)}]
        lappend values [expr {$amplitude * sin(2.0 * $::pi * $phase)}]
        set previous_t $t
        set previous_f $f
    }
    return $values
}

proc sine_wave {times frequency amplitude {phase 0.0}} {
    set values {}
    foreach t $times {
        lappend values [expr {$amplitude * sin(2.0 * $::pi * $frequency * $t + $phase)}]
    }
    return $values
}

# Carrier start-up at t_ref, as in the wake and rewake cases below: the
# amplitude ramps to 0.8 V and the frequency steps from 2.30 GHz to 2.44 GHz
# after exactly 80 cycles
set wake_ramp [expr {41.0 / (0.9 * 2.30e9)}]

proc startup_value {t t_ref} {
    if {$t <= $t_ref} {
        return 0.0
    }
    set t_step [expr {$t_ref + 80 / 2.30e9}]
    if {$t < $t_step} {
        set phase [expr {2.30e9 * ($t - $t_ref)}]
    } else {
        set phase [expr {80 + 2.44e9 * ($t - $t_step)}]
    }
    set a [expr {0.8 * min(1.0, ($t - $t_ref) / $::wake_ramp)}]
    expr {$a * sin(2.0 * $::pi * $phase)}
}

# Running the scripts

# Run a post script on a folder with the given SIGNOFF_ settings. Give its exit
# status, its output and its error output.
proc run_post {script folder settings args} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set output_file [file join $::scratch stdout.txt]
    set error_file [file join $::scratch stderr.txt]
    set status 0
    try {
        exec [info nameofexecutable] [file join $::root tb $script] {*}$args \
            >$output_file 2>$error_file
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    dict create status $status output [read_text $output_file] errors [read_text $error_file]
}

proc figures {output} {
    set result [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# Compare the printed figures with {name value tolerance ...}; give the mismatches
proc mismatches {run expected} {
    if {[dict get $run status] != 0} {
        return [list "exit status [dict get $run status]: [lindex [split [dict get $run errors] \n] 0]"]
    }
    set printed [figures [dict get $run output]]
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $printed $name]} {
            lappend problems "$name not printed"
            continue
        }
        set got [dict get $printed $name]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            lappend problems "$name = $got, expected $value +/- $tolerance"
        }
    }
    return $problems
}

# Say how a run that must fail ended: "failed" when it exited non-zero,
# printed no figure and gave an error that matches pattern
proc failure {run pattern} {
    set printed [figures [dict get $run output]]
    if {[dict get $run status] == 0} {
        return "exited 0 with [dict keys $printed]"
    }
    if {[dict size $printed] > 0} {
        return "printed [dict keys $printed] before failing"
    }
    if {![string match $pattern [dict get $run errors]]} {
        return "error not matching $pattern: [lindex [split [dict get $run errors] \n] 0]"
    }
    return failed
}

# post_wake

# wake.txt on a 12.5 ps grid to 250 ns. The carrier starts at the en edge,
# 10.05 ns; see startup_value. The tank common mode is 0.7 V, source_p 1.5 V,
# the tail carries 2 mA at a gm / Id of 10 /V, and pgate falls from 1.4 V to pgate_final
# with a 10 ns time constant. vwell sits at 1.8 V, and vgate and both varactor
# gates at 0.3 V plus vgate_drift decaying with a 100 ns time constant. The
# operating point in run.log gives the DC targets: diode 0.9 V, vgate 0.3 V,
# vwell 1.8 V.
proc write_wake {folder {oneshot_edges {}} {pgate_final 0.9} {vgate_drift 0.0}} {
    if {$oneshot_edges eq ""} {
        set oneshot_edges [pulse_edges 10.3e-9 5e-9]
    }
    set t_ref 10.05e-9
    set times [grid 12.5e-12 250e-9]
    set tank_p {}
    set tank_n {}
    set pgate {}
    set vgate {}
    set gate_p {}
    set gate_n {}
    foreach t $times {
        set half [expr {[startup_value $t $t_ref] / 2.0}]
        lappend tank_p [expr {0.7 + $half}]
        lappend tank_n [expr {0.7 - $half}]
        lappend pgate [expr {$t < $t_ref ? 1.4 : $pgate_final + 0.5 * exp(-($t - $t_ref) / 10e-9)}]
        set bias [expr {0.3 + $vgate_drift * exp(-$t / 100e-9)}]
        lappend vgate $bias
        lappend gate_p [expr {$bias + 0.5 * $half}]
        lappend gate_n [expr {$bias - 0.5 * $half}]
    }
    set en [logic_wave $times [list [list $t_ref 1]] 0.1e-9 1.8]
    set fast [logic_wave $times $oneshot_edges 0.1e-9 1.8]
    write_wrdata [file join $folder wake.txt] \
        {time v(tank_p) v(tank_n) v(en) fast pgate source_p tail_id gm_over_id
            vgate vwell gate_p gate_n supply} \
        [list $times $tank_p $tank_n $en $fast $pgate \
            [constant $times 1.5] [constant $times 2e-3] [constant $times 10.0] \
            $vgate [constant $times 1.8] $gate_p $gate_n [constant $times 1.8]]
    write_text [file join $folder run.log] \
        "Circuit: * Duftank wake-up bench\ndc_diode_v = 0.9\ndc_vgate_v = 0.3\ndc_vwell_v = 1.8\n"
}

set wake_folder [new_folder wake]
write_wake $wake_folder

# Frequency: the last four-period window that holds a 2.30 GHz period spans
# rises 79 to 83. Its mid-point is (159 / 2.30 GHz + 3 / 2.44 GHz) / 2 =
# (69.1304 + 1.2295) / 2 = 35.1800 ns after en, and it reads 2.403 GHz, 1.5 %
# low. Amplitude: the ramp of 41 / (0.9 * 2.30 GHz) = 19.8068 ns reaches 90 %
# at rise 41, so cycle 40, at 40.5 / 2.30 GHz = 17.6087 ns, is the last below
# 90 % (it reads 88.9 %, cycle 41 reads 91.1 %).
# pgate: the band is 1 % over a gm / Id of 10 /V, 1 mV. Its 4 ns windows start at 0;
# the [68, 72] ns window averages 0.5 V * 2.5 ns / 4 ns * (1 - exp(-0.4)) *
# exp(-(68 - 10.05) / 10) = 1.25 mV above 0.9 V and the next 0.84 mV, so pgate
# settles at the 70 ns mid-point, 59.95 ns after en.
# Headroom: the last 50 ns hold exactly 122 carrier cycles, so tank_n averages
# to its 0.7 V common mode. Vgs of the PMOS pair is 1.5 - 0.7 = 0.8 V and the
# tail keeps 1.8 - 1.5 = 0.3 V.
test post_wake-1 {start-up with known settling} -body {
    mismatches [run_post post_wake.tcl $wake_folder {SIGNOFF_VDD 1.8}] {
        settle_ns 35.1800 0.01
        frequency_settle_ns 35.1800 0.01
        amplitude_settle_ns 17.6087 0.01
        carrier_mhz 2440.0 0.244
        amplitude_v 0.8 0.004
        oneshot_ns 5.0 0.001
        pgate_settle_ns 59.95 0.3
        vgs_n_v 0.7 0.001
        vgs_p_v 0.8 0.001
        tail_vds_v 0.3 0.001
        tail_ma 2.0 1e-6
        pgate_error_mv 0.0 0.001
        vwell_error_mv 0.0 1e-6
        vgate_error_mv 0.0 1e-6
        gate_p_error_mv 0.0 0.01
        gate_n_error_mv 0.0 0.01
    }
} -result {}

# pgate 5 mV above the diode node, or vgate 5 mV above its target at the end
# (0.05 V * exp(-2.4), 4.5 mV over the last 20 ns), has not reached steady state
test post_wake-9 {tail gate settled away from the diode node} -body {
    set folder [new_folder wake_pgate_offset]
    write_wake $folder {} 0.905
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*pgate is 5.00 mV from its DC target*}
} -result failed

test post_wake-11 {operating point missing from run.log} -body {
    set folder [new_folder wake_no_targets]
    write_wake $folder
    write_text [file join $folder run.log] "Circuit: * Duftank wake-up bench\ndc_diode_v = 0.9\n"
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*did not report dc_vgate_v*}
} -result failed

test post_wake-10 {varactor gate bias still moving} -body {
    set folder [new_folder wake_vgate_drift]
    write_wake $folder {} 0.9 0.05
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*vgate is 4.5? mV from its DC target*}
} -result failed

test post_wake-2 {one-shot that fires twice} -body {
    set folder [new_folder wake_twice]
    write_wake $folder [pulse_edges {10.3e-9 40e-9} 5e-9]
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*fired 2 times*}
} -result failed

test post_wake-3 {missing file} -body {
    failure [run_post post_wake.tcl [new_folder wake_empty] {SIGNOFF_VDD 1.8}] {*no file*wake.txt*}
} -result failed

test post_wake-4 {non-numeric cell} -body {
    set folder [new_folder wake_nan]
    file copy [file join $wake_folder wake.txt] $folder
    garble [file join $folder wake.txt] 9000 5 nan
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*line 9001*not a number*}
} -result failed

test post_wake-5 {missing column} -body {
    set folder [new_folder wake_no_gm]
    file copy [file join $wake_folder wake.txt] $folder
    file copy [file join $wake_folder run.log] $folder
    drop_column [file join $folder wake.txt] gm_over_id
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*gm_over_id*}
} -result failed

test post_wake-6 {file cut short} -body {
    set folder [new_folder wake_short]
    file copy [file join $wake_folder wake.txt] $folder
    # 37.5 ns of data: the last ref period, 31.25 ns, starts before en at 10.05 ns
    cut_rows [file join $folder wake.txt] 3000
    failure [run_post post_wake.tcl $folder {SIGNOFF_VDD 1.8}] {*before the reference time*}
} -result failed

test post_wake-7 {supply not given} -body {
    failure [run_post post_wake.tcl $wake_folder {}] {*SIGNOFF_VDD is not set*}
} -result failed

test post_wake-8 {folder not given} -body {
    failure [run_post post_wake.tcl "" {SIGNOFF_VDD 1.8}] {*SIGNOFF_DIR is not set*}
} -result failed

# post_rewake

# rewake on a 12.5 ps grid to 460 ns. en rises at 10.05, 130.05, 205.05 and
# 300.05 ns as in the deck. The carrier starts at the first edge, runs at
# 2.44 GHz, and starts again from zero at the last edge, so it settles
# 35.1800 ns after 300.05 ns as in post_wake-1. The one-shots are 6, 5, 3 and
# 4 ns long. The slow nodes sit at their DC targets, as in post_wake.
proc write_rewake {folder rises falls oneshots {oneshot_end {}}} {
    set times [grid 12.5e-12 460e-9]
    set t_last [lindex $rises end]
    set vdiff {}
    foreach t $times {
        lappend vdiff [startup_value $t [expr {$t < $t_last ? [lindex $rises 0] : $t_last}]]
    }
    set edges {}
    foreach rise $rises {
        lappend edges [list $rise 1]
    }
    foreach fall $falls {
        lappend edges [list $fall 0]
    }
    set en [logic_wave $times [lsort -real -index 0 $edges] 0.1e-9 1.8]
    set fast_edges {}
    foreach rise $rises width $oneshots {
        lappend fast_edges [list [expr {$rise + 0.25e-9}] 1]
        if {$width ne ""} {
            lappend fast_edges [list [expr {$rise + 0.25e-9 + $width}] 0]
        }
    }
    set fast [logic_wave $times $fast_edges 0.1e-9 1.8]
    set gate_p {}
    set gate_n {}
    foreach v $vdiff {
        lappend gate_p [expr {0.3 + 0.25 * $v}]
        lappend gate_n [expr {0.3 - 0.25 * $v}]
    }
    write_wrdata [file join $folder rewake] {time vdiff v(en) fast pgate vgate vwell gate_p gate_n} \
        [list $times $vdiff $en $fast [constant $times 0.9] [constant $times 0.3] \
            [constant $times 1.8] $gate_p $gate_n]
    write_text [file join $folder run.log] \
        "Circuit: * Duftank enable glitch bench\ndc_diode_v = 0.9\ndc_vgate_v = 0.3\ndc_vwell_v = 1.8\n"
}

set rewake_rises {10.05e-9 130.05e-9 205.05e-9 300.05e-9}
set rewake_falls {70.05e-9 200.05e-9 280.05e-9}
set rewake_folder [new_folder rewake]
write_rewake $rewake_folder $rewake_rises $rewake_falls {6e-9 5e-9 3e-9 4e-9}

test post_rewake-1 {settling from the last of four en edges} -body {
    mismatches [run_post post_rewake.tcl $rewake_folder {SIGNOFF_VDD 1.8}] {
        settle_ns 35.1800 0.01
        carrier_mhz 2440.0 0.244
        oneshots 4 0
        last_oneshot_ns 4.0 0.001
    }
} -result {}

test post_rewake-2 {three en edges} -body {
    set folder [new_folder rewake_three]
    write_rewake $folder [lrange $rewake_rises 0 2] [lrange $rewake_falls 0 1] {6e-9 5e-9 3e-9}
    failure [run_post post_rewake.tcl $folder {SIGNOFF_VDD 1.8}] {*3 rising en edges, expected 4*}
} -result failed

test post_rewake-3 {last one-shot never ends} -body {
    set folder [new_folder rewake_stuck]
    write_rewake $folder $rewake_rises $rewake_falls {6e-9 5e-9 3e-9 {}}
    failure [run_post post_rewake.tcl $folder {SIGNOFF_VDD 1.8}] {*never ended*}
} -result failed

test post_rewake-4 {missing file} -body {
    failure [run_post post_rewake.tcl [new_folder rewake_empty] {SIGNOFF_VDD 1.8}] {*no file*rewake*}
} -result failed

test post_rewake-5 {non-numeric cell} -body {
    set folder [new_folder rewake_nan]
    file copy [file join $rewake_folder rewake] $folder
    garble [file join $folder rewake] 20000 1 1.2.3
    failure [run_post post_rewake.tcl $folder {SIGNOFF_VDD 1.8}] {*'1.2.3' is not a number*}
} -result failed

test post_rewake-6 {missing column} -body {
    set folder [new_folder rewake_no_fast]
    file copy [file join $rewake_folder rewake] $folder
    drop_column [file join $folder rewake] fast
    failure [run_post post_rewake.tcl $folder {SIGNOFF_VDD 1.8}] {*fast*}
} -result failed

test post_rewake-7 {file cut short after the last edge} -body {
    set folder [new_folder rewake_short]
    file copy [file join $rewake_folder rewake] $folder
    # 325 ns of data: the last ref period starts before the last en edge at 300.05 ns
    cut_rows [file join $folder rewake] 26000
    failure [run_post post_rewake.tcl $folder {SIGNOFF_VDD 1.8}] {*before the reference time*}
} -result failed

# post_tune

# Give the frequency that trapezoidal integration at step h would show for a true one,
# so that the post script's correction must give the true frequency back
proc trapezoid_biased {frequency step} {
    set shown $frequency
    for {set i 0} {$i < 20} {incr i} {
        set wh [expr {2.0 * $::pi * $shown * $step}]
        set shown [expr {$frequency * (1.0 - $wh * $wh / 12.0)}]
    }
    return $shown
}

# Eight Vtune plateaus from 0.2 V to 1.6 V in steps of 0.2 V: the first to
# 45 ns, then 1 ns ramps and plateaus that end every 31.25 ns, to 263.75 ns, on
# a 25 ps grid. The carrier frequency follows the same corners, as a run at a 25 ps
# step would show it.
proc write_tune {folder table log} {
    set times [grid 25e-12 263.75e-9]
    for {set code 0} {$code < 4} {incr code} {
        set vtune_corners {}
        set frequency_corners {}
        for {set k 0} {$k < 8} {incr k} {
            set level [expr {0.2 + 0.2 * $k}]
            set f [trapezoid_biased [expr {[lindex $table $code $k] * 1e6}] 25e-12]
            set start [expr {$k == 0 ? 0.0 : (46 + 31.25 * ($k - 1)) * 1e-9}]
            set end [expr {(45 + 31.25 * $k) * 1e-9}]
            lappend vtune_corners $start $level $end $level
            lappend frequency_corners $start $f $end $f
        }
        set vdiff [swept_sine $times [pwl $times $frequency_corners] 0.8]
        write_wrdata [file join $folder tune$code] {time vdiff vtune_step} \
            [list $times $vdiff [pwl $times $vtune_corners]]
    }
    write_text [file join $folder run.log] $log
}

proc tune_log {values forward} {
    set text "Circuit: * Duftank tuning bench\n"
    foreach code {0 1 2 3} {
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        append text "switch_v_code$code = [lindex $values [expr {2 * $code}]]\n"
        append text "varactor_v_code$code = [lindex $values [expr {2 * $code + 1}]]\n"
        append text "forward_bias_code$code = [lindex $forward $code]\n"
    }
    return $text
}

# Junction biases: table A has its largest, a forward 0.03 V, on code 0, and
# table B its largest, 0.02 V, on code 3. Every other code is reverse biased.
set forward_a {0.03 -0.05 -0.08 -0.1}
set forward_b {-0.1 -0.08 -0.05 0.02}

# Table A puts every extreme on the first code or the first step:
#   code 0: 2600, then 2530 falling to 2370
#   code 1: 2520 falling 20 MHz a step to 2380
#   code 2: 2470 falling 20 MHz a step to 2330
#   code 3: 2425, 2400 falling 20 MHz a step to 2300, then 2303 (the rising step)
# Ranges are 230, 140, 140 and 125 MHz. The margins, min(top - 2483.5,
# 2400 - bottom), are 30, 20, -13.5 and -58.5 MHz, so the best is 30.
# Kvco peaks at the first step of code 0, 70 MHz / 0.2 V = 350 MHz/V. The span
# is 2600 - 2300 = 300 MHz. The largest code step is code 0 to code 1 at
# 0.2 V, 2600 - 2520 = 80 MHz. The overlaps top(code + 1) - bottom(code) are
# 2520 - 2370 = 150, 2470 - 2380 = 90 and 2425 - 2330 = 95 MHz.
set table_a {
    {2600 2530 2510 2490 2470 2440 2410 2370}
    {2520 2500 2480 2460 2440 2420 2400 2380}
    {2470 2450 2430 2410 2390 2370 2350 2330}
    {2425 2400 2380 2360 2340 2320 2300 2303}
}

# Table B puts them on the last code or the last step:
#   code 0: 2597, then 2600 (the rising step) falling 20 MHz a step to 2480
#   code 1: 2560 falling 20 MHz a step to 2420
#   code 2: 2530 falling 12 MHz a step to 2446
#   code 3: 2520 falling 20 MHz a step to 2400, then 2330
# Ranges are 120, 140, 84 and 190 MHz; margins -80, -20, -46 and 36.5 MHz.
# Kvco peaks at the last step of code 3, 350 MHz/V. The span is 2600 - 2330 =
# 270 MHz. The largest code step is code 2 to code 3 at 1.6 V, 2446 - 2330 =
# 116 MHz. The overlaps are 2560 - 2480 = 80, 2530 - 2420 = 110 and
# 2520 - 2446 = 74 MHz.
set table_b {
    {2597 2600 2580 2560 2540 2520 2500 2480}
    {2560 2540 2520 2500 2480 2460 2440 2420}
    {2530 2518 2506 2494 2482 2470 2458 2446}
    {2520 2500 2480 2460 2440 2420 2400 2330}
}

set tune_a [new_folder tune_a]
write_tune $tune_a $table_a [tune_log {2.05 1.62 1.98 1.60 1.97 1.64 1.96 1.70} $forward_a]
set tune_b [new_folder tune_b]
write_tune $tune_b $table_b [tune_log {1.99 1.62 1.98 1.60 1.97 1.64 1.96 2.11} $forward_b]

test post_tune-1 {table A, extremes first} -body {
    set run [run_post post_tune.tcl $tune_a {}]
    list [mismatches $run {
        range_mhz_code0 230 0.1
        range_mhz_code1 140 0.1
        range_mhz_code2 140 0.1
        range_mhz_code3 125 0.1
        band_margin_mhz_code0 30 0.1
        band_margin_mhz_code1 20 0.1
        band_margin_mhz_code2 -13.5 0.1
        band_margin_mhz_code3 -58.5 0.1
        band_margin_mhz 30 0.1
        rising_steps 1 0
        kvco_peak_mhz_per_v 350 1
        span_mhz 300 0.1
        code_step_max_mhz 80 0.1
        overlap_min_mhz 90 0.1
        terminal_v 2.05 1e-9
        forward_bias_v 0.03 1e-9
    }] [string match "*largest terminal voltage at switch_v_code0\n*" [dict get $run output]] \
        [string match "*largest junction forward bias at forward_bias_code0\n*" [dict get $run output]]
} -result {{} 1 1}

test post_tune-2 {table B, extremes last} -body {
    set run [run_post post_tune.tcl $tune_b {}]
    list [mismatches $run {
        range_mhz_code0 120 0.1
        range_mhz_code1 140 0.1
        range_mhz_code2 84 0.1
        range_mhz_code3 190 0.1
        band_margin_mhz_code0 -80 0.1
        band_margin_mhz_code1 -20 0.1
        band_margin_mhz_code2 -46 0.1
        band_margin_mhz_code3 36.5 0.1
        band_margin_mhz 36.5 0.1
        rising_steps 1 0
        kvco_peak_mhz_per_v 350 1
        span_mhz 270 0.1
        code_step_max_mhz 116 0.1
        overlap_min_mhz 74 0.1
        terminal_v 2.11 1e-9
        forward_bias_v 0.02 1e-9
    }] [string match "*largest terminal voltage at varactor_v_code3\n*" [dict get $run output]] \
        [string match "*largest junction forward bias at forward_bias_code3\n*" [dict get $run output]]
} -result {{} 1 1}

test post_tune-3 {curve written for plotting} -body {
    set lines [split [string trim [read_text [file join $tune_a tune.csv]]] \n]
    set first [split [lindex $lines 1] ,]
    set last [split [lindex $lines end] ,]
    list [llength $lines] [lindex $lines 0] [lrange $first 0 1] [near [lindex $first 2] 2600 0.1] \
        [lrange $last 0 1] [near [lindex $last 2] 2303 0.1]
} -result {33 code,vtune_v,frequency_mhz {0 0.20} 1 {3 1.60} 1}

test post_tune-3b {raw curve kept for the time-step check, before the correction} -body {
    set lines [split [string trim [read_text [file join $tune_a tune_raw.csv]]] \n]
    set first [split [lindex $lines 1] ,]
    list [llength $lines] [lindex $lines 0] \
        [near [lindex $first 2] [expr {[trapezoid_biased 2600e6 25e-12] / 1e6}] 0.1] \
        [expr {[lindex $first 2] < 2600 - 30}]
} -result {33 code,vtune_v,frequency_mhz 1 1}

test post_tune-4 {missing file} -body {
    set folder [new_folder tune_no_code2]
    foreach name {tune0 tune1 tune3 run.log} {
        file copy [file join $tune_a $name] $folder
    }
    failure [run_post post_tune.tcl $folder {}] {*no file*tune2*}
} -result failed

test post_tune-5 {non-numeric cell} -body {
    set folder [new_folder tune_nan]
    foreach name {tune0 tune1 tune2 tune3 run.log} {
        file copy [file join $tune_a $name] $folder
    }
    garble [file join $folder tune1] 4000 2 -nan
    failure [run_post post_tune.tcl $folder {}] {*tune1 line 4001*not a number*}
} -result failed

test post_tune-6 {missing column} -body {
    set folder [new_folder tune_no_step]
    foreach name {tune0 tune1 tune2 tune3 run.log} {
        file copy [file join $tune_a $name] $folder
    }
    drop_column [file join $folder tune3] vtune_step
    failure [run_post post_tune.tcl $folder {}] {*vtune_step*}
} -result failed

test post_tune-7 {file cut short} -body {
    set folder [new_folder tune_short]
    foreach name {tune0 tune1 tune2 tune3 run.log} {
        file copy [file join $tune_a $name] $folder
    }
    cut_rows [file join $folder tune2] 8000
    failure [run_post post_tune.tcl $folder {}] {*code 2 has 6 Vtune plateaus*}
} -result failed

test post_tune-8 {run.log missing} -body {
    set folder [new_folder tune_no_log]
    foreach name {tune0 tune1 tune2 tune3} {
        file copy [file join $tune_a $name] $folder
    }
    failure [run_post post_tune.tcl $folder {}] {*run.log*}
} -result failed

test post_tune-9 {terminal voltage that is not a number} -body {
    set folder [new_folder tune_log_nan]
    foreach name {tune0 tune1 tune2 tune3} {
        file copy [file join $tune_a $name] $folder
    }
    write_text [file join $folder run.log] [tune_log {2.05 1.62 1.98 nan 1.97 1.64 1.96 1.70} $forward_a]
    failure [run_post post_tune.tcl $folder {}] {*varactor_v_code1 is not a number*}
} -result failed

test post_tune-10 {terminal voltage missing from run.log} -body {
    set folder [new_folder tune_log_short]
    foreach name {tune0 tune1 tune2 tune3} {
        file copy [file join $tune_a $name] $folder
    }
    set log [tune_log {2.05 1.62 1.98 1.60 1.97 1.64 1.96 1.70} $forward_a]
    write_text [file join $folder run.log] [regsub -line {^switch_v_code2 = .*\n} $log ""]
    failure [run_post post_tune.tcl $folder {}] {*did not report switch_v_code2*}
} -result failed

test post_tune-11 {junction bias that is not a number} -body {
    set folder [new_folder tune_forward_nan]
    foreach name {tune0 tune1 tune2 tune3} {
        file copy [file join $tune_a $name] $folder
    }
    write_text [file join $folder run.log] \
        [tune_log {2.05 1.62 1.98 1.60 1.97 1.64 1.96 1.70} {0.03 -0.05 nan -0.1}]
    failure [run_post post_tune.tcl $folder {}] {*forward_bias_code2 is not a number*}
} -result failed

test post_tune-12 {junction bias missing from run.log} -body {
    set folder [new_folder tune_forward_short]
    foreach name {tune0 tune1 tune2 tune3} {
        file copy [file join $tune_a $name] $folder
    }
    set log [tune_log {2.05 1.62 1.98 1.60 1.97 1.64 1.96 1.70} $forward_a]
    write_text [file join $folder run.log] [regsub -line {^forward_bias_code1 = .*\n} $log ""]
    failure [run_post post_tune.tcl $folder {}] {*did not report forward_bias_code1*}
} -result failed

# post_whole

# whole on a 50 ps grid to 1560 ns. ref_gated rises every 31.25 ns from 20 ns,
# so the window runs from edge 18 at 551.25 ns to edge 34 at 1051.25 ns, 500 ns
# or carrier cycles 1345.05 to 2565.05 at 2.44 GHz, which hold the 1220 rising
# zero crossings 1346 to 2565. clk_div rises half a cycle after every period-th
# carrier cycle. The frame starts 1 ns after ref_gated edge 37, one bit a
# reference period.
proc whole_columns {count flag {planted {}} {carrier 0.8} {period 16}} {
    set f 2.44e9
    set times [grid 50e-12 1560e-9]
    set cycles [expr {int(1560e-9 * $f)}]
    set vdiff [sine_wave $times $f $carrier]

    # clk_div, with one period of 24 cycles from rise number planted on
    set div_edges {}
    for {set k 0} {$period * $k + 9 < $cycles} {incr k} {
        set rise [expr {$period * $k + 0.5 + ($planted ne "" && $k >= $planted ? 8 : 0)}]
        lappend div_edges [list [expr {$rise / $f}] 1] [list [expr {($rise + 8) / $f}] 0]
    }
    set clk_div [logic_wave $times $div_edges [expr {0.45 / $f}] 1.8]

    # Reference and frame
    set ref_edges {}
    for {set k 0} {$k < 50} {incr k} {
        set rise [expr {20e-9 + $k * 31.25e-9}]
        lappend ref_edges [list $rise 1] [list [expr {$rise + 15.625e-9}] 0]
    }
    set ref_gated [logic_wave $times $ref_edges 0.2e-9 1.8]
    set bits [list 1]
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($count >> $bit) & 1}]
    }
    lappend bits $flag 0
    set sout_edges {}
    set level 0
    set t [expr {20e-9 + 36 * 31.25e-9 + 1e-9}]
    foreach bit $bits {
        if {$bit != $level} {
            lappend sout_edges [list $t $bit]
            set level $bit
        }
        set t [expr {$t + 31.25e-9}]
    }
    set sout [logic_wave $times $sout_edges 0.2e-9 1.8]
    list $times $vdiff $clk_div $ref_gated $sout
}

proc write_whole {path columns} {
    write_wrdata $path {time vdiff v(clk_div) v(ref_gated) v(sout)} $columns
}

set whole_folder [new_folder whole]
write_whole [file join $whole_folder whole] [whole_columns 76 1]

# clk_div rises 85 to 160 of the window sit at cycles 1360.5 to 2560.5: 75
# periods in 1200 cycles, 2440 / 16 = 152.5 MHz. 152.5 MHz * 500 ns = 76.25
# counts against the 76 (01001100) in the frame.
test post_whole-1 {count, flag and divide ratio 16} -body {
    mismatches [run_post post_whole.tcl $whole_folder {SIGNOFF_VDD 1.8} whole] {
        count 76 0
        flag 1 0
        divided_mhz 152.5 0.01
        expected_count 76.25 0.005
        count_error 0.25 0.005
        carrier_mhz 2440.0 0.244
        window_cycles 1220 0
        carrier_count_error 0.25 0.005
        divide_ratio_min 16 0
        divide_ratio_max 16 0
    }
} -result {}

# With a 24-cycle period from rise 100 (or 150) on, the window holds rises 85
# to 159 at cycles 1360.5 to 2552.5: 74 periods in 1192 cycles, so clk_div
# averages 2440 * 74 / 1192 = 151.477 MHz and the expected count is
# 1220 * 74 / 1192 = 75.738. The frame holds 75 (01001011) and flag 0.
test post_whole-2 {planted 24 early in the window} -body {
    set folder [new_folder whole_24_early]
    write_whole [file join $folder whole] [whole_columns 75 0 100]
    mismatches [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} whole] {
        count 75 0
        flag 0 0
        divided_mhz 151.477 0.01
        expected_count 75.738 0.005
        count_error 0.738 0.005
        carrier_count_error 1.25 0.005
        divide_ratio_min 16 0
        divide_ratio_max 24 0
    }
} -result {}

test post_whole-3 {planted 24 late in the window} -body {
    set folder [new_folder whole_24_late]
    write_whole [file join $folder whole] [whole_columns 75 0 150]
    mismatches [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} whole] {
        count 75 0
        divide_ratio_min 16 0
        divide_ratio_max 24 0
        count_error 0.738 0.005
    }
} -result {}

# A buffer that drops every 17th carrier cycle, behind a divider that divides
# correctly, gives clk_div one rise every 17 cycles: rises 80 to 150 sit at
# cycles 1360.5 to 2550.5, 70 periods in 1190 cycles, so clk_div reads
# 2440 / 17 = 143.529 MHz and the frame holds 71 (01000111). Against clk_div
# the count is only 0.765 off, but against the 1220 carrier cycles / 16 =
# 76.25 it is 5.25 off, and every period holds 17 carrier cycles.
test post_whole-12 {buffer dropping every 17th carrier cycle} -body {
    set folder [new_folder whole_drop_17]
    write_whole [file join $folder whole] [whole_columns 71 1 {} 0.8 17]
    mismatches [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} whole] {
        count 71 0
        divided_mhz 143.529 0.01
        count_error 0.765 0.005
        window_cycles 1220 0
        carrier_count_error 5.25 0.005
        divide_ratio_min 17 0
        divide_ratio_max 17 0
    }
} -result {}

test post_whole-4 {no oscillation: no carrier edge in the window} -body {
    set folder [new_folder noosc]
    write_whole [file join $folder noosc] [whole_columns 0 0 {} 0.0]
    set run [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} noosc]
    list [mismatches $run {count 0 0 flag 0 0 carrier_edges 0 0}] \
        [lsort [dict keys [figures [dict get $run output]]]]
} -result {{} {carrier_edges count flag}}

# A burst of three cycles of cos at 700 ns rises at 0.75, 1.75 and 2.75 cycles
test post_whole-5 {no oscillation: three carrier edges in the window} -body {
    set folder [new_folder noosc_burst]
    set columns [whole_columns 0 0 {} 0.0]
    set vdiff {}
    foreach t [lindex $columns 0] {
        set phase [expr {2.44e9 * ($t - 700e-9)}]
        lappend vdiff [expr {$phase >= 0 && $phase < 3.0 ? 0.01 * cos(2.0 * $pi * $phase) : 0.0}]
    }
    lset columns 1 $vdiff
    write_whole [file join $folder noosc] $columns
    mismatches [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} noosc] {carrier_edges 3 0}
} -result {}

test post_whole-6 {run name missing} -body {
    failure [run_post post_whole.tcl $whole_folder {SIGNOFF_VDD 1.8}] {*give whole or noosc*}
} -result failed

test post_whole-7 {unknown run name} -body {
    failure [run_post post_whole.tcl $whole_folder {SIGNOFF_VDD 1.8} wholes] {*not 'wholes'*}
} -result failed

test post_whole-8 {missing file} -body {
    failure [run_post post_whole.tcl $whole_folder {SIGNOFF_VDD 1.8} noosc] {*no file*noosc*}
} -result failed

test post_whole-9 {non-numeric cell} -body {
    set folder [new_folder whole_nan]
    file copy [file join $whole_folder whole] $folder
    garble [file join $folder whole] 15000 3 1.8O
    failure [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} whole] {*'1.8O' is not a number*}
} -result failed

test post_whole-10 {missing clk_div column} -body {
    set folder [new_folder whole_no_clk_div]
    file copy [file join $whole_folder whole] $folder
    drop_column [file join $folder whole] v(clk_div)
    failure [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} whole] {*clk_div*}
} -result failed

test post_whole-11 {file cut short} -body {
    set folder [new_folder whole_short]
    file copy [file join $whole_folder whole] $folder
    cut_rows [file join $folder whole] 20000
    failure [run_post post_whole.tcl $folder {SIGNOFF_VDD 1.8} whole] {*32 reference edges, the frame needs 40*}
} -result failed

# post_hd2

# hd2 on a 5 ps grid to 120 ns: output = 0.05 + 0.5 sin(wt) + 0.5 * 10^(-30/20)
# sin(2wt + 0.4) + 0.5 * 10^(-45/20) cos(3wt) at 2.44 GHz, so HD2 is -30 dBc
# and HD3 -45 dBc. vdiff is a plain 0.8 V sine at the same frequency.
proc write_hd2 {folder} {
    set times [grid 5e-12 120e-9]
    set output {}
    set second [expr {0.5 * 10 ** (-30 / 20.0)}]
    set third [expr {0.5 * 10 ** (-45 / 20.0)}]
    foreach t $times {
        set phase [expr {2.0 * $::pi * 2.44e9 * $t}]
        lappend output [expr {0.05 + 0.5 * sin($phase) + $second * sin(2.0 * $phase + 0.4)
                              + $third * cos(3.0 * $phase)}]
    }
    write_wrdata [file join $folder hd2] {time output vdiff} \
        [list $times $output [sine_wave $times 2.44e9 0.8 0.3]]
}

set hd2_folder [new_folder hd2]
write_hd2 $hd2_folder

test post_hd2-1 {known second and third harmonic} -body {
    mismatches [run_post post_hd2.tcl $hd2_folder {}] {
        carrier_mhz 2440.0 0.244
        hd2_dbc -30.0 0.05
        hd3_dbc -45.0 0.1
    }
} -result {}

test post_hd2-2 {missing file} -body {
    failure [run_post post_hd2.tcl [new_folder hd2_empty] {}] {*no file*hd2*}
} -result failed

test post_hd2-3 {non-numeric cell} -body {
    set folder [new_folder hd2_nan]
    file copy [file join $hd2_folder hd2] $folder
    garble [file join $folder hd2] 12000 1 inf
    failure [run_post post_hd2.tcl $folder {}] {*'inf' is not a number*}
} -result failed

test post_hd2-4 {missing output column} -body {
    set folder [new_folder hd2_no_output]
    file copy [file join $hd2_folder hd2] $folder
    drop_column [file join $folder hd2] output
    failure [run_post post_hd2.tcl $folder {}] {*output*}
} -result failed

test post_hd2-5 {file cut short} -body {
    set folder [new_folder hd2_short]
    file copy [file join $hd2_folder hd2] $folder
    cut_rows [file join $folder hd2] 6000
    failure [run_post post_hd2.tcl $folder {}] {*runs past the data*}
} -result failed

# Phase-noise arithmetic

# Worked by hand for F = 8 dB, T = 300 K, 1 V peak across 500 ohm,
# f0 = 2.44 GHz, QL = 7.5 and fm = 1 MHz:
#   F = 10^0.8 = 6.3096
#   k T = 1.380649e-23 * 300 = 4.1419e-21 J
#   Psig = (1 V)^2 / (2 * 500 ohm) = 1.000 mW
#   2 F k T / Psig = 2 * 6.3096 * 4.1419e-21 / 1e-3 = 5.2268e-17 /Hz
#   f0 / (2 QL fm) = 2.44e9 / (2 * 7.5 * 1e6) = 162.667, squared plus 1 = 26461.4
#   L = 5.2268e-17 * 26461.4 = 1.3831e-12 /Hz = -118.59 dBc/Hz
# Narrowband FM gives L = K^2 Sv / (2 fm^2):
#   varactor gate, 100 MHz/V and 1e-16 V^2/Hz: 1e16 * 1e-16 / 2e12 = 5e-13,
#     -123.01 dBc/Hz, and -120.00 dBc/Hz for the two gates together
#   well, 30 MHz/V and 4e-16 V^2/Hz: 9e14 * 4e-16 / 2e12 = 1.8e-13, -127.45 dBc/Hz
#   tail, 4e-18 V^2/Hz across 200 ohm is 1e-22 A^2/Hz, and 11 MHz/mA is
#     1.1e10 Hz/A: 1.21e20 * 1e-22 / 2e12 = 6.05e-15, -142.18 dBc/Hz
# The sum is 1.3831e-12 + 1e-12 + 1.8e-13 + 6.05e-15 = 2.5691e-12 /Hz,
# which is -115.90 dBc/Hz.
test leeson_dbc-1 {worked value} -body {
    near [measure::leeson_dbc 8 300 [expr {1.0 / (2 * 500.0)}] 2.44e9 7.5 1e6] -118.59 0.005
} -result 1

test fm_dbc-1 {varactor gate} -body {
    near [measure::fm_dbc 100e6 1e-16 1e6] -123.01 0.005
} -result 1

test fm_dbc-2 {well} -body {
    near [measure::fm_dbc 30e6 4e-16 1e6] -127.45 0.005
} -result 1

test fm_dbc-3 {tail current through the pushing} -body {
    near [measure::fm_dbc 1.1e10 [expr {4e-18 / 200.0 ** 2}] 1e6] -142.18 0.005
} -result 1

test power_sum_db-1 {total of the worked terms} -body {
    near [measure::power_sum_db -118.59 -120.00 -127.45 -142.18] -115.90 0.005
} -result 1

# post_pnoise

# Both band edges sit at 2440 MHz with a carrier ratio of 1, on a tank of
# C = QL G / (2 pi f0) = 7.5 * 2 mS / (2 pi * 2.44 GHz) = 0.97841 pF. The running
# core reads -3 mS and the core with its bias off 2 mS, so the passive noise at
# the tank is 4kT * 2 mS / (3 mS)^2 = 3.6818e-18 V^2/Hz at 300 K, and a total of
# 2.3230e-17 gives F = 6.3096 (8.000 dB). The pushed run adds 0.2 mA of tail
# current and moves the carrier to 2437.8 MHz, so the pushing is -11 MHz/mA.
# The script takes the susceptance slope as the secant over the sweep step
# around f0, 2437.0 to 2440.5 MHz. There the inductive part of the slope reads
# 2440^2 / (2437 * 2440.5) = 1.00103 of its value at f0, so the tank reads
# QL = 7.5038, and the Leeson term is -118.596 dBc/Hz with 1 mW in the tank.
# The probes move the resonance by -3 MHz (edge 0, -150 MHz/V) or -6 MHz
# (edge 1, -300 MHz/V) for +20 mV of Vtune, and by -0.6 MHz for +20 mV at the
# well (-30 MHz/V). The FM terms, each Kvco^2 Sv / (2 fm^2):
#   each gate at half the Kvco, 1e-16 V^2/Hz, two gates:
#     edge 0: -125.509 + 3.010 = -122.499 dBc/Hz; edge 1: -116.478 dBc/Hz
#   vgate at the full Kvco, 4e-18 V^2/Hz: edge 0 -133.468, edge 1 -127.447 dBc/Hz
#   well, 4e-16 V^2/Hz at 30 MHz/V: -127.447 dBc/Hz
#   tail, 4e-18 / 200^2 = 1e-22 A^2/Hz at 1.1e10 Hz/A: -142.182 dBc/Hz
# The sums are -116.625 dBc/Hz at edge 0 and -113.982 dBc/Hz at edge 1. Had the
# two gates been taken as one coherent source, or at the full Kvco, the
# varactor term would read 3 dB or 6 dB higher.
set pnoise_capacitance [expr {7.5 * 2e-3 / (2.0 * $pi * 2.44e9)}]

proc pnoise_values {kvco_edge0 kvco_edge1} {
    set values {carrier_ratio 1.0 best_code 1}
    foreach edge {0 1} kvco [list $kvco_edge0 $kvco_edge1] {
        lappend values tune_v_edge$edge [expr {$edge ? 1.3 : 0.5}] \
            noise_at_hz_edge$edge 2.44e9 noise_total_v2_edge$edge 2.323015e-17 \
            gate_noise_v2_edge$edge 1e-16 vgate_noise_v2_edge$edge 4e-18 \
            well_noise_v2_edge$edge 4e-16 source_noise_v2_edge$edge 4e-18 \
            source_impedance_ohm_edge$edge 200.0
        foreach step {0 1 2} tune {0.9 0.92 0.9} well {1.2 1.2 1.22} {
            lappend values probe_tune_v[expr {10 * $edge + $step}] $tune \
                probe_well_v[expr {10 * $edge + $step}] $well
        }
    }
    return $values
}

proc pnoise_log {values} {
    set text "Circuit: * Duftank phase-noise bench\n"
    append text "Doing analysis at TEMP = 26.850000 and TNOM = 27.000000\n"
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    return $text
}

# Susceptance of the tank with resonance at f_r, on the 401-point sweep
proc susceptance {f_r} {
    set frequencies {}
    set values {}
    set c $::pnoise_capacitance
    set l [expr {1.0 / ((2.0 * $::pi * $f_r) ** 2 * $c)}]
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1.8e9 + $i * 3.5e6}]
        lappend frequencies $f
        lappend values [expr {2.0 * $::pi * $f * $c - 1.0 / (2.0 * $::pi * $f * $l)}]
    }
    list $frequencies $values
}

# Transients sample 40 points a cycle of the nominal carrier as a trapezoidal run at that
# step shows it, (w h)^2 / 12 = 0.206 % below 2440 MHz, so the nominal peaks are exact and
# the script must remove the bias: without it the pushing would read -10.932 MHz/mA, with
# the bias added instead of removed -10.865, and with twice the correction -11.068.
proc write_pnoise {folder kvco_edge0 kvco_edge1} {
    set wh [expr {2.0 * $::pi / 40.0}]
    set shown [expr {2.44e9 * (1.0 - $wh * $wh / 12.0)}]
    set step [expr {1.0 / (40 * $shown)}]
    set times [grid $step 120e-9]
    write_wrdata [file join $folder pnoise_nominal] {time vdiff tail_id} \
        [list $times [sine_wave $times $shown 1.0] [constant $times 2.0e-3]]
    write_wrdata [file join $folder pnoise_pushed] {time vdiff tail_id} \
        [list $times [sine_wave $times [trapezoid_biased 2.4378e9 $step] 1.05] \
            [constant $times 2.2e-3]]
    lassign [susceptance 2.44e9] frequencies admittance
    foreach edge {0 1} kvco [list $kvco_edge0 $kvco_edge1] {
        write_wrdata [file join $folder pnoise_admittance$edge] \
            {frequency real(admittance) imag(admittance)} \
            [list $frequencies [constant $frequencies -3e-3] $admittance]
        write_wrdata [file join $folder pnoise_passive$edge] \
            {frequency real(admittance) imag(admittance)} \
            [list $frequencies [constant $frequencies 2e-3] $admittance]
        foreach step {0 1 2} f_r [list 2.44e9 [expr {2.44e9 - 0.02 * $kvco}] 2.4394e9] {
            write_wrdata [file join $folder pnoise_probe[expr {10 * $edge + $step}]] \
                {frequency imag(admittance)} [susceptance $f_r]
        }
    }
    write_text [file join $folder run.log] [pnoise_log [pnoise_values $kvco_edge0 $kvco_edge1]]
}

set pnoise_folder [new_folder pnoise]
write_pnoise $pnoise_folder 150e6 300e6
set pnoise_values [pnoise_values 150e6 300e6]
set pnoise_temperature {SIGNOFF_TEMP 26.85}

proc pnoise_case {name} {
    set folder [new_folder $name]
    foreach file [glob -directory $::pnoise_folder *] {
        file copy $file $folder
    }
    return $folder
}

test post_pnoise-1 {worked case, the bottom edge worse} -body {
    mismatches [run_post post_pnoise.tcl $pnoise_folder $pnoise_temperature] {
        worst_edge 1 0
        best_code 1 0
        carrier_mhz 2440.0 0.01
        tune_v 1.3 1e-9
        amplitude_v 1.0 1e-6
        tail_ma 2.0 1e-6
        loaded_q 7.5038 0.0005
        tank_loss_ohm 500.0 0.01
        signal_power_mw 1.0 1e-5
        noise_factor_db 8.0 1e-4
        kvco_mhz_per_v 300.0 0.1
        kwell_mhz_per_v 30.0 0.1
        pushing_mhz_per_ma -11.0 0.005
        leeson_dbc -118.596 0.005
        fm_varactor_dbc -116.478 0.005
        fm_vgate_dbc -127.447 0.005
        fm_well_dbc -127.447 0.005
        fm_tail_dbc -142.182 0.005
        pn_1mhz_dbc -113.982 0.005
        pn_1mhz_dbc_edge0 -116.625 0.005
        pn_1mhz_dbc_edge1 -113.982 0.005
    }
} -result {}

test post_pnoise-13 {worked case, the top edge worse} -body {
    set folder [new_folder pnoise_top_worse]
    write_pnoise $folder 300e6 150e6
    mismatches [run_post post_pnoise.tcl $folder $pnoise_temperature] {
        worst_edge 0 0
        tune_v 0.5 1e-9
        kvco_mhz_per_v 300.0 0.1
        fm_varactor_dbc -116.478 0.005
        pn_1mhz_dbc -113.982 0.005
        pn_1mhz_dbc_edge0 -113.982 0.005
        pn_1mhz_dbc_edge1 -116.625 0.005
    }
} -result {}

# At 27 C the passive noise is 300.15 / 300 of the worked case's, so F reads
# 8 - 10 log10(300.15 / 300) = 7.9978 dB
test post_pnoise-2 {temperature in Celsius} -body {
    mismatches [run_post post_pnoise.tcl $pnoise_folder {SIGNOFF_TEMP 27}] {noise_factor_db 7.9978 0.0002}
} -result {}

test post_pnoise-3 {missing probe file} -body {
    set folder [pnoise_case pnoise_no_probe]
    file delete [file join $folder pnoise_probe12]
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*no file*pnoise_probe12*}
} -result failed

test post_pnoise-4 {run.log missing} -body {
    set folder [pnoise_case pnoise_no_log]
    file delete [file join $folder run.log]
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*run.log*}
} -result failed

test post_pnoise-5 {echoed value that is not a number} -body {
    set folder [pnoise_case pnoise_log_nan]
    write_text [file join $folder run.log] [pnoise_log [dict replace $pnoise_values gate_noise_v2_edge1 nan]]
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*gate_noise_v2_edge1 is not a number*}
} -result failed

test post_pnoise-6 {echoed value missing} -body {
    set folder [pnoise_case pnoise_log_short]
    write_text [file join $folder run.log] [pnoise_log [dict remove $pnoise_values source_impedance_ohm_edge0]]
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*did not report source_impedance_ohm_edge0*}
} -result failed

test post_pnoise-7 {non-numeric cell} -body {
    set folder [pnoise_case pnoise_nan]
    garble [file join $folder pnoise_admittance0] 200 1 n/a
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*'n/a' is not a number*}
} -result failed

test post_pnoise-8 {missing column} -body {
    set folder [pnoise_case pnoise_no_tail]
    drop_column [file join $folder pnoise_pushed] tail_id
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*tail_id*}
} -result failed

test post_pnoise-9 {file cut short} -body {
    set folder [pnoise_case pnoise_short]
    cut_rows [file join $folder pnoise_nominal] 100
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*rising crossings*}
} -result failed

test post_pnoise-10 {total noise below the passive tank's} -body {
    set folder [pnoise_case pnoise_low_total]
    write_text [file join $folder run.log] [pnoise_log [dict replace $pnoise_values noise_total_v2_edge0 3e-18]]
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*noise factor * at edge 0 is below 1*}
} -result failed

test post_pnoise-11 {well probe that did not move the well} -body {
    set folder [pnoise_case pnoise_well_stuck]
    write_text [file join $folder run.log] [pnoise_log [dict replace $pnoise_values probe_well_v12 1.2]]
    failure [run_post post_pnoise.tcl $folder $pnoise_temperature] {*moved vwell by 0* V, outside 1 to 100 mV*}
} -result failed

test post_pnoise-12 {temperature not given} -body {
    failure [run_post post_pnoise.tcl $pnoise_folder {}] {*SIGNOFF_TEMP is not set*}
} -result failed

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures == 0} {
    file delete -force $scratch
} else {
    puts "post_scripts.test: inputs of the failed cases kept in $scratch"
}
exit [expr {$failures > 0}]
