# Tests of the timestep comparison

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests timestep.tcl]

# Keep generated inputs out of the tree
set scratch_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set own_scratch [file join $scratch_base duftank_timestep_[pid]]
configure -tmpdir $own_scratch {*}$argv

# Write a tune.csv of two codes and three Vtune points, scaled by factor
proc tune_csv {name factor {vtunes {0.20 0.30 0.40}} {garble ""}} {
    set text "code,vtune_v,frequency_mhz\n"
    foreach code {0 1} base {2500.0 2450.0} {
        set step 0
        foreach vtune $vtunes {
            set frequency [format %.3f [expr {($base - 10.0 * $step) * $factor}]]
            if {$code == 1 && $step == 2 && $garble ne ""} {
                set frequency $garble
            }
            append text "$code,$vtune,$frequency\n"
            incr step
        }
    }
    makeFile $text $name
}

test compare-1 {identical runs} -body {
    set reference [tune_csv same_a.csv 1.0]
    set result [timestep::compare $reference [tune_csv same_b.csv 1.0]]
    list [dict get $result overall] [timestep::within [dict get $result overall]]
} -result {0.0 1}

test compare-2 {0.005 % is within the limit} -body {
    set result [timestep::compare [tune_csv near_a.csv 1.0] [tune_csv near_b.csv 1.00005]]
    set overall [dict get $result overall]
    list [expr {abs($overall - 0.005) < 1e-4}] [timestep::within $overall]
} -result {1 1}

test compare-3 {0.02 % is over the limit} -body {
    set result [timestep::compare [tune_csv far_a.csv 1.0] [tune_csv far_b.csv 0.9998]]
    set overall [dict get $result overall]
    list [expr {abs($overall - 0.02) < 1e-4}] [timestep::within $overall]
} -result {1 0}

test compare-4 {largest difference of each code with its Vtune} -body {
    set reference [tune_csv codes_a.csv 1.0]
    set fine [makeFile "code,vtune_v,frequency_mhz\n0,0.20,2500.000\n0,0.30,2490.500\n0,0.40,2480.000\n1,0.20,2450.000\n1,0.30,2440.000\n1,0.40,2430.243\n" codes_b.csv]
    set codes [dict get [timestep::compare $reference $fine] codes]
    list [dict keys $codes] [format %.4f [lindex [dict get $codes 0] 0]] [lindex [dict get $codes 0] 1] \
        [format %.4f [lindex [dict get $codes 1] 0]] [lindex [dict get $codes 1] 1]
} -result {{0 1} 0.0201 0.30 0.0100 0.40}

test compare-5 {different Vtune column} -body {
    timestep::compare [tune_csv vtune_a.csv 1.0] [tune_csv vtune_b.csv 1.0 {0.20 0.30 0.50}]
} -returnCodes error -match glob -result {*differs in code or Vtune*}

test compare-6 {different number of points} -body {
    timestep::compare [tune_csv count_a.csv 1.0] [tune_csv count_b.csv 1.0 {0.20 0.30}]
} -returnCodes error -match glob -result {*points*}

test compare-7 {garbled frequency} -body {
    timestep::compare [tune_csv garbled_a.csv 1.0] [tune_csv garbled_b.csv 1.0 {0.20 0.30 0.40} 2430,5]
} -returnCodes error -match glob -result {*fields*}

test compare-8 {frequency that is not a number} -body {
    timestep::compare [tune_csv text_a.csv 1.0] [tune_csv text_b.csv 1.0 {0.20 0.30 0.40} nan]
} -returnCodes error -match glob -result {*not a positive number*}

test compare-9 {missing file} -body {
    timestep::compare [tune_csv missing_a.csv 1.0] [file join $own_scratch missing_b.csv]
} -returnCodes error -match glob -result {*no file*}

test compare-10 {header only} -body {
    timestep::compare [tune_csv header_a.csv 1.0] [makeFile "code,vtune_v,frequency_mhz\n" header_b.csv]
} -returnCodes error -match glob -result {*no data*}

test compare-11 {wrong header} -body {
    timestep::compare [tune_csv wrong_a.csv 1.0] [makeFile "code,vtune,f\n0,0.20,2500.000\n" wrong_b.csv]
} -returnCodes error -match glob -result {*header*}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $own_scratch
exit [expr {$failures > 0}]
