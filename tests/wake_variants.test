# Tests of the wake bench variants

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb wake_variants.tcl]
configure {*}$argv

set scratch [file join $root build tests wake_variants_[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc line_of {text pattern} {
    lindex [regexp -all -inline -line $pattern $text] 0
}

# Decks

# The lines of the wake deck that the variants change, with en rising at 20 ns
set deck {* Duftank wake-up bench
.include $ROOT/tb/harness.spice
ven en_source 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 2u 4u)
ibias ibias 0 dc 100u pulse(0 100u 20n 1n 1n 2u 4u)
.control
tran 5p 170n 0 5p
meas tran supply_end avg v(vdd) from=150n to=170n
wrdata wake.txt v(tank_p) v(tank_n) v(en) fast boost pgate diode
+ vgate vwell
op
.endc
.end}

test decks-1 {settling pin current from the en edge, run stretched, supply window moved} -body {
    puts "wake_variants.test: writing the variant decks"
    set text [wakevar::variant_deck $deck pin_tau20]
    list [line_of $text {^ibias.*$}] [line_of $text {^tran.*$}] [line_of $text {^meas.*$}] \
        [lrange [split $text \n] 0 1] [line_of $text {^\+ vgate vwell$}]
} -result {{ibias ibias 0 dc 100u exp(0 100u 20n 20n 2u 20n)} {tran 2.5p 400n 0 2.5p} {meas tran supply_end avg v(vdd) from=380n to=400n} {{* Duftank wake-up bench, pin current settling with a 20 ns time constant} {* written by tb/wake_variants.tcl from tb/wake.sp}} {+ vgate vwell}}

test decks-2 {late pin current counted from the en edge, step run keeps its source} -body {
    list [line_of [wakevar::variant_deck $deck pin_delay200] {^ibias.*$}] \
        [line_of [wakevar::variant_deck $deck pin_step] {^ibias.*$}]
} -result {{ibias ibias 0 dc 100u pulse(0 100u 220n 1n 1n 2u 4u)} {ibias ibias 0 dc 100u pulse(0 100u 20n 1n 1n 2u 4u)}}

test decks-3 {long run with fewer columns} -body {
    set text [wakevar::variant_deck $deck longwake]
    list [line_of $text {^tran.*$}] [line_of $text {^meas.*$}] [line_of $text {^wrdata.*$}] \
        [regexp -line {^\+} $text]
} -result {{tran 2.5p 1200n 0 2.5p} {meas tran supply_end avg v(vdd) from=1180n to=1200n} {wrdata wake.txt v(tank_p) v(tank_n) v(en) pgate diode vgate vwell} 0}

test decks-3b {long run at its own step, the pin runs at theirs} -body {
    set wakevar::long_step 1.75e-12
    set lines [list [line_of [wakevar::variant_deck $deck longwake] {^tran.*$}] \
        [line_of [wakevar::variant_deck $deck pin_tau20] {^tran.*$}]]
    set wakevar::long_step 2.5e-12
    set lines
} -result {{tran 1.75p 1200n 0 1.75p} {tran 2.5p 400n 0 2.5p}}

test decks-4 {the bench's own deck gives every variant} -body {
    wakevar::write_decks [file join $scratch decks]
    lsort [glob -tails -directory [file join $scratch decks] *.sp]
} -result {longwake.sp pin_delay200.sp pin_step.sp pin_tau100.sp pin_tau20.sp pin_tau40.sp}

test decks-5 {run that outlasts en} -body {
    wakevar::variant_deck [string map {"2u 4u)\nibias" "1u 4u)\nibias"} $deck] longwake
} -returnCodes error -match glob -result {*a run of 1200n outlasts en, which falls at 1020.1n*}

test decks-6 {two transient lines} -body {
    wakevar::variant_deck [string map {"op\n" "tran 5p 10n 0 5p\nop\n"} $deck] pin_tau20
} -returnCodes error -match glob -result {*2 tran lines, expected 1*}

test decks-7 {pin current without a DC value} -body {
    wakevar::variant_deck [string map {"dc 100u pulse(0 100u" "pulse(0 100u"} $deck] pin_tau20
} -returnCodes error -match glob -result {*pin current has no DC value*}

test decks-8 {supply window that does not end with the run} -body {
    wakevar::variant_deck [string map {to=170n to=160n} $deck] pin_tau20
} -returnCodes error -match glob -result {*window ends at 160n, not at the end of the run*}

test decks-9 {unknown variant and a deck without a title} -body {
    list [catch {wakevar::variant_deck $deck pin_tau5} first] $first \
        [catch {wakevar::variant_deck [string range $deck 2 end] pin_tau20} second] $second
} -result {1 {wake_variants: no variant named pin_tau5} 1 {wake_variants: the deck does not begin with a title line}}

test decks-10 {garbled time in the transient line} -body {
    wakevar::variant_deck [string map {"tran 5p 170n" "tran 5p 17On"} $deck] pin_tau20
} -returnCodes error -match glob -result {*'17On' is not a SPICE number*}

# Runs

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write a run folder as signoff sim --out base/BENCH-CORNER leaves it: wake.txt on a 12.5 ps
# grid to t_end, with en rising at 10.05 ns, the one-shot high from 10.3 to 15.3 ns, a
# gm / Id of 10 /V, and dc_diode_v 0.9 V in run.log. The carrier starts at the en edge and
# its amplitude ramps to 0.8 V at 41 / (0.9 * 2.30 GHz) = 19.8068 ns, so it is within 10 %
# of 0.8 V from 17.6087 ns after en. Its frequency is 2.30 GHz for 80 cycles, then steps
# through {cycles relative ...}, the last to the end, each relative to 2.44 GHz. pgate
# follows the script pgate of t.
proc write_run {base bench corner segments pgate {t_end 200e-9}} {
    set folder [file join $base $bench-$corner spec $bench $corner]
    set t_ref 10.05e-9
    set ramp [expr {41.0 / (0.9 * 2.30e9)}]
    set rows {}
    set phase 0.0
    set previous 0.0
    set count [expr {int(round($t_end / 12.5e-12))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 12.5e-12}]
        if {$t > $t_ref} {
            set cycles 80.0
            set frequency 2.30e9
            if {$phase >= 80.0} {
                foreach {length relative} $segments {
                    set frequency [expr {2.44e9 * (1.0 + $relative)}]
                    if {$length eq "end" || $phase < $cycles + $length} {
                        break
                    }
                    set cycles [expr {$cycles + $length}]
                }
            }
            set phase [expr {$phase + $frequency * ($t - max($previous, $t_ref))}]
        }
        set previous $t
        set amplitude [expr {$t <= $t_ref ? 0.0 : 0.8 * min(1.0, ($t - $t_ref) / $ramp)}]
        set half [expr {$amplitude * sin(2.0 * $::pi * $phase) / 2.0}]
        set en [expr {$t < 10e-9 ? 0.0 : $t < 10.1e-9 ? 1.8 * ($t - 10e-9) / 0.1e-9 : 1.8}]
        set fast [expr {1.8 * min(1.0, max(0.0, min(($t - 10.25e-9) / 0.1e-9, (15.35e-9 - $t) / 0.1e-9)))}]
        lappend rows [format " %.8e %.8e %.8e %.8e %.8e %.8e %.8e " $t [expr {0.7 + $half}] \
            [expr {0.7 - $half}] $en $fast [apply [list t $pgate] $t] 10.0]
    }
    write_text [file join $folder wake.txt] \
        " time v(tank_p) v(tank_n) v(en) fast pgate gm_over_id \n[join $rows \n]\n"
    write_text [file join $folder run.log] "Circuit: * Duftank wake-up bench\ndc_diode_v = 0.9\n"
    return $folder
}

# The step run: 2.44 GHz after the first 80 cycles, pgate on the diode node
set runs [file join $scratch runs]
puts "wake_variants.test: writing the runs"
set step_folder [write_run $runs pin_step tt {end 0.0} {expr {0.9}}]

# A slow run: 3e-3 high for 200 cycles, then 0.5e-3 high, pgate 2 mV above the diode node
set slow_folder [write_run $runs pin_tau20 tt {200 3e-3 end 0.5e-3} {expr {0.902}}]

# An offset run: 2e-3 high to the end, pgate settling from 0.5 V above with 10 ns
set offset_folder [write_run $runs pin_tau100 tt {end 2e-3} \
    {expr {$t < 10.05e-9 ? 1.4 : 0.9 + 0.5 * exp(-($t - 10.05e-9) / 10e-9)}}]

# Slow run: the last four-period window that holds a 3e-3 cycle covers cycles 279 to 282,
# so the carrier settles at its middle; pgate stays 2 mV high, outside 1 mV, and the PMOS
# tail is 10 /V * 2 mV = 2 % short
test pin_result-1 {carrier settling against the step run, tail gate left high} -body {
    set result [wakevar::pin_result [wakevar::read_run $slow_folder] [wakevar::read_run $step_folder]]
    set f1 [expr {2.44e9 * 1.003}]
    set f2 [expr {2.44e9 * 1.0005}]
    set settle [expr {1e9 * (80 / 2.30e9 + (199 / $f1 + 200 / $f1 + 3 / $f2) / 2.0)}]
    dict with result {
        list [near $frequency_settle_ns $settle 0.01] [near $settle_ns $settle 0.01] \
            [near $amplitude_settle_ns 17.6087 0.01] [near $distance_ppm 500 1] \
            [near $target_mhz 2440 0.01] [near $oneshot_ns 5.0 0.01] [list $pgate_settle_ns] \
            [near $pgate_offset_mv 2.0 1e-6] [near $tail_error_pct -2.0 1e-6]
    }
} -result {1 1 1 1 1 1 {{}} 1 1}

# Offset run: its own final carrier sits 2000 ppm above the step run's, so it never wakes
# up against it; pgate settles as in the post_wake test, at 59.95 ns
test pin_result-2 {carrier settled away from the step run's, tail gate settling} -body {
    set result [wakevar::pin_result [wakevar::read_run $offset_folder] [wakevar::read_run $step_folder]]
    dict with result {
        list [list $frequency_settle_ns $settle_ns] [near $amplitude_settle_ns 17.6087 0.01] \
            [near $distance_ppm 2000 1] [near $pgate_settle_ns 59.95 0.3] [near $pgate_offset_mv 0.0 1e-4]
    }
} -result {{{} {}} 1 1 1 1}

test pin_result-3 {runs of different lengths} -body {
    set short [write_run [file join $scratch short] pin_tau20 tt {end 0.0} {expr {0.9}} 180e-9]
    wakevar::pin_result [wakevar::read_run $short] [wakevar::read_run $step_folder]
} -returnCodes error -match glob -result {*ends at 180.000 ns, the step run at 200.000 ns*}

test pin_result-4 {diode node's DC target missing} -body {
    set folder [write_run [file join $scratch no_target] pin_tau20 tt {end 0.0} {expr {0.9}}]
    write_text [file join $folder run.log] "Circuit: * Duftank wake-up bench\n"
    wakevar::read_run $folder
} -returnCodes error -match glob -result {*did not report dc_diode_v*}

test pin_result-5 {garbled sample} -body {
    set folder [write_run [file join $scratch garbled] pin_tau20 tt {end 0.0} {expr {0.9}}]
    set path [file join $folder wake.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_text $path [regsub {1.00000000e\+01} $text {1.0000000e+0l}]
    wakevar::read_run $folder
} -returnCodes error -match glob -result {*not a number*}

# Reports

test pin_report-1 {report of a corner with two of its five runs missing} -body {
    puts "wake_variants.test: reporting the runs"
    lassign [wakevar::pin_report $runs tt] failed lines
    list $failed [lsearch -all -inline -glob $lines "tt pin_delay200: ERROR, no run folder*"] \
        [lsearch -all -inline -glob $lines "  at the end: pgate +2.000 mV from the diode node (tail -2.00 %), carrier 2441.22 MHz, +500 ppm*"] \
        [lsearch -all -inline -glob $lines "  wake-up not within the run (frequency not within the run, amplitude 17.6 ns)"]
} -match glob -result {2 {{tt pin_delay200: ERROR, no run folder */runs/pin_delay200-tt/spec/pin_delay200/tt}} {{  at the end: pgate +2.000 mV from the diode node (tail -2.00 %), carrier 2441.22 MHz, +500 ppm from the step run's 2440.00 MHz}} {{  wake-up not within the run (frequency not within the run, amplitude 17.6 ns)}}}

test pin_report-3 {times after a late pin current} -body {
    list [wakevar::time_text 248.1 200e-9] [wakevar::time_text 47.12] [wakevar::time_text "" 200e-9]
} -result {{248.1 ns (48.1 ns after the pin current)} {47.1 ns} {not within the run}}

test pin_report-2 {corner without its step run} -body {
    lassign [wakevar::pin_report $runs ss_cold] failed lines
    list $failed [lindex $lines end]
} -match glob -result {1 {ss_cold: ERROR, the step run cannot be read: no run folder */runs/pin_step-ss_cold/spec/pin_step/ss_cold}}

test long_report-1 {figures of one corner, another corner's figure missing, a third's deck} -body {
    foreach corner {ss_cold tt ff_hot} {
        write_text [file join $runs longwake-$corner spec longwake $corner run.sp] \
            [wakevar::variant_deck $deck longwake]
    }
    file delete [file join $runs longwake-ff_hot spec longwake ff_hot run.sp]
    write_text [file join $runs longwake-ss_cold spec longwake ss_cold post.log] \
        "post_longwake: reading\ncarrier_mhz = 2366.1\ncarrier_drift_ppm_per_us = -13.9\npgate_offset_mv = 0.3\npgate_drift_mv_per_us = 0.05\nvgate_offset_mv = -0.2\nvgate_drift_mv_per_us = 0.004\nvwell_offset_mv = 0.4\nvwell_drift_mv_per_us = -0.003\n"
    write_text [file join $runs longwake-tt spec longwake tt post.log] \
        "carrier_mhz = 2431.6\ncarrier_drift_ppm_per_us = -3\npgate_offset_mv = 0.1\n"
    lassign [wakevar::long_report $runs {ss_cold tt ff_hot}] failed lines
    list $failed [lrange $lines 2 end]
} -match glob -result {2 {{ss_cold, 1200n at 2.5p: pgate +0.300 mV from the diode node at the end, drifting +0.050 mV/us; vgate -0.200 mV and vwell +0.400 mV from their DC targets, drifting +0.0040 and -0.0030 mV/us; carrier 2366.10 MHz, drifting -13.9 ppm/us over the last microsecond} {tt: ERROR, vco::figures_in: */post.log did not report pgate_drift_mv_per_us} {ff_hot: ERROR, measure: no file */longwake-ff_hot/spec/longwake/ff_hot/run.sp}}}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failures > 0}]
