# Tests of the time-step check

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests timestep.tcl]

# Keep generated inputs out of the tree
set scratch_base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set own_scratch [file join $scratch_base duftank_timestep_[pid]]
configure -tmpdir $own_scratch {*}$argv
set cases [file join $scratch_base duftank_timestep_cases_[pid]]
file mkdir $cases

set pi [expr {acos(-1.0)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Frequency in MHz that trapezoidal integration gives for a true one at a step
proc biased {frequency step} {
    set wh [expr {2.0 * $::pi * $frequency * 1e6 * $step}]
    expr {$frequency * (1.0 - $wh * $wh / 12.0)}
}

proc new_folder {name} {
    puts "timestep_compare: writing case $name"
    set folder [file join $::cases $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Write a time axis the way wrdata does, with one more column from a command
proc write_axis {path names segments column} {
    set text " [join $names { }] \n"
    set t 0.0
    foreach {length step} $segments {
        set count [expr {round($length / $step)}]
        for {set i 0} {$i < $count} {incr i} {
            append text [format " %.10e %.10e \n" $t [{*}$column $t]]
            set t [expr {$t + $step}]
        }
    }
    append text [format " %.10e %.10e \n" $t [{*}$column $t]]
    timestep::write_text $path $text
}

proc vtune_at {t} {
    expr {$t < 30e-9 ? 0.2 : ($t < 60e-9 ? 0.4 : 0.6)}
}

proc zero {t} {
    return 0.0
}

# Write a tune run of two codes and three 30 ns plateaus. Each true frequency is read as
# trapezoidal integration would at the step of its plateau, then scaled by factor.
proc tune_case {name step {factor 1.0} {middle_step ""}} {
    set folder [new_folder $name]
    if {$middle_step eq ""} {
        set middle_step $step
    }
    set csv "code,vtune_v,frequency_mhz\n"
    foreach code {0 1} base {2520.0 2440.0} {
        foreach vtune {0.20 0.40 0.60} plateau_step [list $step $middle_step $step] drop {0 12 24} {
            set frequency [biased [expr {($base - $drop) * $factor}] $plateau_step]
            append csv [format "%d,%s,%.3f\n" $code $vtune $frequency]
        }
        write_axis [file join $folder tune$code] {time vtune_step} \
            [list 30e-9 $step 30e-9 $middle_step 30e-9 $step] vtune_at
    }
    timestep::write_text [file join $folder tune_raw.csv] $csv
    return $folder
}

# Write a wake run whose carrier is read at the step of its last 101 ns
proc wake_case {name step settle carrier {post ""}} {
    set folder [new_folder $name]
    write_axis [file join $folder wake.txt] {time v(tank_p)} [list 101e-9 $step] zero
    if {$post eq ""} {
        set post [format "post_wake: reading wake.txt\nsettle_ns = %.6g\ncarrier_mhz = %.6g\ntail_ma = 2.37\n" \
            $settle [biased $carrier $step]]
    }
    timestep::write_text [file join $folder post.log] $post
    return $folder
}

set deck_text "* run at tt, 1.8 V, 27 C\n.include cells.spice\n.options num_threads=1 klu\n.control\ntran 3.5p 250n 0 3.5p\nwrdata wake.txt v(tank_p)\n.endc\n.end\n"

# Numbers

test number-1 {SPICE numbers with and without a scale} -body {
    lmap text {3.5p 250n 1e-3 2.5ps 0.9 1.75P} expected {3.5e-12 250e-9 1e-3 2.5e-12 0.9 1.75e-12} {
        near [timestep::spice_number $text] $expected [expr {1e-9 * $expected}]
    }
} -result {1 1 1 1 1 1}

test number-2 {garbled SPICE number} -body {
    timestep::spice_number 5q
} -returnCodes error -match glob -result {*not a SPICE number*}

test corrected-1 {bias removed at 5 ps} -body {
    near [timestep::corrected 2440.0 5e-12] 2441.1954 0.0005
} -result 1

test corrected-2 {bias removed at 2.5 ps} -body {
    near [timestep::corrected 2440.0 2.5e-12] 2440.2987 0.0005
} -result 1

test corrected-3 {round trip through the bias} -body {
    near [timestep::corrected [biased 2483.5 3.5e-12] 3.5e-12] 2483.5 0.001
} -result 1

test corrected-4 {step given in picoseconds by mistake} -body {
    timestep::corrected 2440.0 5
} -returnCodes error -match glob -result {*too coarse*}

test corrected-5 {frequency that is not a positive number} -body {
    timestep::corrected -2440.0 5e-12
} -returnCodes error -match glob -result {*not a positive number*}

test corrected-6 {step that is not a number} -body {
    timestep::corrected 2440.0 5p
} -returnCodes error -match glob -result {*not a positive number*}

# Effective step

test step-1 {uniform axis} -body {
    set times {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 5e-12}]
    }
    near [vco::effective_step $times 0.0 5e-10] 5e-12 1e-18
} -result 1

test step-2 {equal times at 5 and 2.5 ps weigh as h^3} -body {
    set times {}
    for {set i 0} {$i <= 5} {incr i} {
        lappend times [expr {$i * 5e-12}]
    }
    for {set i 1} {$i <= 10} {incr i} {
        lappend times [expr {25e-12 + $i * 2.5e-12}]
    }
    # sqrt((5 x 125 + 10 x 15.625) / 50) ps
    near [vco::effective_step $times 0.0 50e-12] 3.9528e-12 0.0001e-12
} -result 1

test step-3 {only the steps inside the window count} -body {
    set times {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend times [expr {$i * 2.5e-12}]
    }
    for {set i 1} {$i <= 20} {incr i} {
        lappend times [expr {50e-12 + $i * 5e-12}]
    }
    near [vco::effective_step $times 50e-12 150e-12] 5e-12 1e-18
} -result 1

test step-4 {time that falls} -body {
    vco::effective_step {0.0 1e-12 3e-12 2e-12 4e-12} 0.0 4e-12
} -returnCodes error -match glob -result {*does not increase*}

test step-5 {too few steps in the window} -body {
    vco::effective_step {0.0 1e-12 2e-12 3e-12} 0.0 3e-12
} -returnCodes error -match glob -result {*need 10*}

test step-6 {garbled time} -body {
    vco::effective_step {0.0 1e-12 2e-I2 3e-12} 0.0 3e-12
} -returnCodes error -match glob -result {*not a number*}

# Tune runs

test tune-1 {runs at 5 and 2.5 ps agree once the bias is removed} -body {
    set result [timestep::compare_tune [timestep::tune_run [tune_case coarse 5e-12]] \
        [timestep::tune_run [tune_case fine 2.5e-12]]]
    list [near [dict get $result overall] 0.0 5e-4] [near [dict get $result raw] 0.0392 5e-4] \
        [timestep::within [dict get $result overall] $timestep::frequency_limit]
} -result {1 1 1}

test tune-2 {a true difference of 0.02 % stays after the correction} -body {
    set result [timestep::compare_tune [timestep::tune_run [tune_case coarse_far 5e-12]] \
        [timestep::tune_run [tune_case fine_far 2.5e-12 1.0002]]]
    list [near [dict get $result overall] 0.02 5e-4] \
        [timestep::within [dict get $result overall] $timestep::frequency_limit]
} -result {1 0}

test tune-3 {a lower fine run keeps its sign} -body {
    set result [timestep::compare_tune [timestep::tune_run [tune_case coarse_low 5e-12]] \
        [timestep::tune_run [tune_case fine_low 2.5e-12 0.99995]]]
    list [near [dict get $result overall] -0.005 5e-4] \
        [timestep::within [dict get $result overall] $timestep::frequency_limit]
} -result {1 1}

test tune-4 {each plateau gets the step that the simulator took there} -body {
    set rows [timestep::tune_run [tune_case shrunk 5e-12 1.0 2.5e-12]]
    lmap row [lrange $rows 0 2] {format %.3f [expr {[lindex $row 3] * 1e12}]}
} -result {5.000 2.500 5.000}

test tune-5 {a step that shrinks at one Vtune is not read as a frequency change} -body {
    set result [timestep::compare_tune [timestep::tune_run [tune_case steady 5e-12]] \
        [timestep::tune_run [tune_case shrinking 5e-12 1.0 2.5e-12]]]
    list [near [dict get $result overall] 0.0 5e-4] [near [dict get $result raw] 0.0388 5e-4]
} -result {1 1}

test tune-6 {largest difference of each code with its Vtune} -body {
    set reference {{0 0.20 2500.0 5e-12} {0 0.40 2490.0 5e-12} {1 0.20 2450.0 5e-12} {1 0.40 2440.0 5e-12}}
    set fine {{0 0.20 2500.0 5e-12} {0 0.40 2490.5 5e-12} {1 0.20 2449.9 5e-12} {1 0.40 2440.0 5e-12}}
    set codes [dict get [timestep::compare_tune $reference $fine] codes]
    list [format %.4f [lindex [dict get $codes 0] 0]] [lindex [dict get $codes 0] 1] \
        [format %.4f [lindex [dict get $codes 1] 0]] [lindex [dict get $codes 1] 1]
} -result {0.0201 0.40 -0.0041 0.20}

test tune-7 {different Vtune} -body {
    timestep::compare_tune {{0 0.20 2500.0 5e-12}} {{0 0.40 2500.0 2.5e-12}}
} -returnCodes error -match glob -result {*differs in code or Vtune*}

test tune-8 {different number of points} -body {
    timestep::compare_tune {{0 0.20 2500.0 5e-12} {0 0.40 2490.0 5e-12}} {{0 0.20 2500.0 2.5e-12}}
} -returnCodes error -match glob -result {*points*}

test tune-9 {no points} -body {
    timestep::compare_tune {} {}
} -returnCodes error -match glob -result {*0 and 0 points*}

test tune-10 {point without a step} -body {
    timestep::compare_tune {{0 0.20 2500.0}} {{0 0.20 2500.0}}
} -returnCodes error -match glob -result {*not {code vtune frequency step}*}

test tune-11 {missing wrdata file of one code} -body {
    set folder [tune_case lost_code 5e-12]
    file delete [file join $folder tune1]
    timestep::tune_run $folder
} -returnCodes error -match glob -result {*no file*tune1*}

test tune-12 {Vtune in tune_raw.csv with no plateau} -body {
    set folder [tune_case stray_vtune 5e-12]
    set path [file join $folder tune_raw.csv]
    timestep::write_text $path [string map {0,0.60, 0,0.80,} [measure::read_text $path]]
    timestep::tune_run $folder
} -returnCodes error -match glob -result {*no plateau at Vtune 0.80*}

test tune-13 {garbled frequency} -body {
    set folder [tune_case garbled_csv 5e-12]
    set path [file join $folder tune_raw.csv]
    timestep::write_text $path [regsub {1,0.60,[0-9.]+} [measure::read_text $path] {1,0.60,2430,5}]
    timestep::tune_run $folder
} -returnCodes error -match glob -result {*fields*}

test tune-14 {frequency that is not a number} -body {
    set folder [tune_case nan_csv 5e-12]
    set path [file join $folder tune_raw.csv]
    timestep::write_text $path [regsub {1,0.60,[0-9.]+} [measure::read_text $path] {1,0.60,nan}]
    timestep::tune_run $folder
} -returnCodes error -match glob -result {*not a positive number*}

test tune-15 {header only} -body {
    timestep::read_tune [makeFile "code,vtune_v,frequency_mhz\n" header_only.csv]
} -returnCodes error -match glob -result {*no data*}

test tune-16 {wrong header} -body {
    timestep::read_tune [makeFile "code,vtune,f\n0,0.20,2500.000\n" wrong_header.csv]
} -returnCodes error -match glob -result {*header*}

test tune-17 {missing tune_raw.csv} -body {
    timestep::tune_run [new_folder no_csv]
} -returnCodes error -match glob -result {*no file*tune_raw.csv*}

test tune-18 {wrdata file without the Vtune column} -body {
    set folder [tune_case no_vtune 5e-12]
    write_axis [file join $folder tune0] {time vdiff} [list 90e-9 5e-12] zero
    timestep::tune_run $folder
} -returnCodes error -match glob -result {*no column vtune_step*}

# Wake runs

test wake-1 {wake runs at 3.5 and 1.75 ps} -body {
    set reference [timestep::wake_run [wake_case wake_coarse 3.5e-12 70.0 2432.5]]
    set fine [timestep::wake_run [wake_case wake_fine 1.75e-12 70.5 2432.5]]
    set result [timestep::compare_wake $reference $fine]
    list [format %.3f [dict get $result settle]] [near [dict get $result frequency] 0.0 5e-4] \
        [near [dict get $result raw] 0.0179 0.001] [format %.3f [expr {[dict get $fine step] * 1e12}]]
} -result {0.714 1 1 1.750}

test wake-2 {a shorter fine wake-up is negative} -body {
    set result [timestep::compare_wake {settle_ns 70.0 carrier_mhz 2432.0 step 3.5e-12} \
        {settle_ns 68.6 carrier_mhz 2432.0 step 3.5e-12}]
    list [format %.3f [dict get $result settle]] \
        [timestep::within [dict get $result settle] $timestep::wakeup_limit]
} -result {-2.000 0}

test wake-3 {missing figure} -body {
    timestep::wake_run [wake_case wake_no_carrier 3.5e-12 70.0 2432.5 "settle_ns = 70.0\n"]
} -returnCodes error -match glob -result {*did not report carrier_mhz*}

test wake-4 {garbled figure} -body {
    timestep::wake_run [wake_case wake_garbled 3.5e-12 70.0 2432.5 "settle_ns = 70.0\ncarrier_mhz = 2432,5\n"]
} -returnCodes error -match glob -result {*not a number*}

test wake-5 {missing post log} -body {
    set folder [wake_case wake_no_post 3.5e-12 70.0 2432.5]
    file delete [file join $folder post.log]
    timestep::wake_run $folder
} -returnCodes error -match glob -result {*no file*post.log*}

test wake-6 {missing wake.txt} -body {
    set folder [wake_case wake_no_data 3.5e-12 70.0 2432.5]
    file delete [file join $folder wake.txt]
    timestep::wake_run $folder
} -returnCodes error -match glob -result {*no file*wake.txt*}

test wake-7 {run with no step} -body {
    timestep::compare_wake {settle_ns 70.0 carrier_mhz 2432.0} {settle_ns 70.0 carrier_mhz 2432.0 step 1.75e-12}
} -returnCodes error -match glob -result {*no number for step*}

test wake-8 {zero wake-up time} -body {
    timestep::compare_wake {settle_ns 0 carrier_mhz 2432.0 step 3.5e-12} \
        {settle_ns 70.0 carrier_mhz 2432.0 step 1.75e-12}
} -returnCodes error -match glob -result {*not positive*}

# Decks

test deck-1 {tran line at half the step} -body {
    set text [timestep::set_tran $deck_text 1.75p]
    list [regexp -all -inline -line {^tran.*$} $text] [timestep::tran_step $text] \
        [string equal [string map {1.75p 3.5p} $text] $deck_text]
} -result {{{tran 1.75p 250n 0 1.75p}} 1.75e-12 1}

test deck-2 {two tran lines} -body {
    timestep::set_tran [string map {.endc "tran 1p 1n 0 1p\n.endc"} $deck_text] 1.75p
} -returnCodes error -match glob -result {*2 tran lines*}

test deck-3 {no tran line} -body {
    timestep::tran_step [string map {"tran 3.5p 250n 0 3.5p" "op"} $deck_text]
} -returnCodes error -match glob -result {*0 tran lines*}

test deck-4 {tran line without a maximum step} -body {
    timestep::set_tran [string map {"tran 3.5p 250n 0 3.5p" "tran 3.5p 250n"} $deck_text] 1.75p
} -returnCodes error -match glob -result {*not 'tran step stop start maximum'*}

test deck-5 {garbled step on the tran line} -body {
    timestep::tran_step [string map {"0 3.5p" "0 3.5x"} $deck_text]
} -returnCodes error -match glob -result {*not a SPICE number*}

test deck-6 {reltol of a deck that sets none} -body {
    timestep::deck_reltol $deck_text
} -result 1e-3

test deck-7 {reltol added under the title line} -body {
    set text [timestep::set_reltol $deck_text 1e-4]
    list [lindex [split $text \n] 1] [timestep::deck_reltol $text]
} -result {{.options reltol=1e-4} 1e-4}

test deck-8 {reltol replaced where the deck sets it} -body {
    set text [timestep::set_reltol [string map {"klu" "klu reltol=2e-3"} $deck_text] 2e-4]
    list [regexp -all -inline -line {^\.options.*$} $text] [timestep::deck_reltol $text]
} -result {{{.options num_threads=1 klu reltol=2e-4}} 2e-4}

test deck-9 {reltol that cannot be read} -body {
    timestep::deck_reltol [string map {".endc" "option reltol 1e-4\n.endc"} $deck_text]
} -returnCodes error -match glob -result {*cannot read reltol*}

test deck-10 {copy of a run folder} -body {
    set source [new_folder copy_source]
    timestep::write_text [file join $source run.sp] $deck_text
    timestep::write_text [file join $source cells.spice] "* cells\n"
    set spiceinit [file join [new_folder copy_init] .spiceinit]
    timestep::write_text $spiceinit "set num_threads=1\n"
    set target [file join $cases copy_target]
    timestep::copy_run $source $spiceinit $target 1.75p 1e-4
    set text [measure::read_text [file join $target run.sp]]
    set files [concat [glob -tails -directory $target -types {f hidden} *] [glob -tails -directory $target *]]
    list [lsort $files] [timestep::tran_step $text] \
        [timestep::deck_reltol $text] [string equal [measure::read_text [file join $source run.sp]] $deck_text]
} -result {{.spiceinit cells.spice run.sp} 1.75e-12 1e-4 1}

test deck-11 {copy of a folder without its included file} -body {
    set source [new_folder copy_lost]
    timestep::write_text [file join $source run.sp] $deck_text
    timestep::copy_run $source [file join $cases copy_init .spiceinit] \
        [file join $cases copy_lost_target] 1.75p ""
} -returnCodes error -match glob -result {*includes cells.spice, which is not in*}

test deck-12 {copy without a .spiceinit} -body {
    set source [new_folder copy_no_init]
    timestep::write_text [file join $source run.sp] $deck_text
    timestep::copy_run $source [file join $source .spiceinit] [file join $cases copy_no_init_target] 1.75p ""
} -returnCodes error -match glob -result {*no file*.spiceinit*}

# Logs and configuration

test log-1 {clean ngspice log} -body {
    timestep::check_log [makeFile "Note: Simulation executed from .control section\n" clean.log]
} -result {}

test log-2 {ngspice log with an error} -body {
    timestep::check_log [makeFile "Error: no such vector v(tank_q)\n" error.log]
} -returnCodes error -match glob -result {*reports 'Error: no such vector*}

test log-3 {ngspice log with a step failure} -body {
    timestep::check_log [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n" small.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test config-1 {post command of a bench} -body {
    set path [makeFile "\[\[bench\]\]\nname = \"tune\"\ndeck = \"tb/tune.sp\"\npost = \"tclsh tb/post_tune.tcl\"\n\n\[\[bench\]\]\nname = \"wake\"\ndeck = \"tb/wake.sp\"\npost = \"tclsh tb/post_wake.tcl\"\n" benches.toml]
    list [timestep::bench_post $path tune] [timestep::bench_post $path wake]
} -result {{tclsh tb/post_tune.tcl} {tclsh tb/post_wake.tcl}}

test config-2 {bench missing from the configuration} -body {
    timestep::bench_post [makeFile "\[\[bench\]\]\nname = \"tune\"\ndeck = \"tb/tune.sp\"\n" lone.toml] wake
} -returnCodes error -match glob -result {*defines the wake bench 0 times*}

test config-3 {bench without a post command} -body {
    timestep::bench_post [makeFile "\[\[bench\]\]\nname = \"tune\"\ndeck = \"tb/tune.sp\"\n" no_post.toml] tune
} -returnCodes error -match glob -result {*no post command*}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $own_scratch $cases
exit [expr {$failures > 0}]
