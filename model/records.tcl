# Duftank model records

source [file join [file dirname [file normalize [info script]]] fit_procs.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ff_hot}
set codes {0 1 2 3}
set window_ns 500.0

if {[llength $argv] != 2 || [lindex $argv 0] ni {curves count}} {
    puts stderr "usage: tclsh model/records.tcl curves|count OUTPUT_FOLDER"
    exit 2
}
lassign $argv record output
file mkdir $output

# Vtune from 0.2 V to 1.6 V in steps of step_mv
proc levels {step_mv} {
    set result {}
    for {set mv 200} {$mv <= 1600} {incr mv $step_mv} {
        lappend result [expr {$mv / 1000.0}]
    }
    return $result
}

set failures 0
set summary {}
foreach corner $corners {
    set params [file join $root model params $corner]
    if {![file isfile [file join $params duftank_params.svh]]} {
        error "model: no parameter file for $corner in $params (make model-params)"
    }
    set image [file join $output model_$corner.vvp]
    puts "model: compiling the model for $corner"
    fit::compile_model $root $params $image

    set points {}
    foreach code $codes {
        foreach level [levels [expr {$record eq "curves" ? 10 : 50}]] {
            lappend points [list $code $level]
        }
    }
    puts "model: running $record at [llength $points] points for $corner"
    flush stdout

    if {$record eq "curves"} {
        set results [fit::run_model $image [file join $output points_$corner.txt] $points +no_frame]
        set rows [list "code,vtune_v,frequency_mhz,clock_frequency_mhz,amplitude_v"]
        set worst 0.0
        foreach result $results {
            dict with result {
                lappend rows [format "%d,%.2f,%.4f,%.4f,%.4f" $code $vtune [expr {$frequency_hz / 1e6}] \
                    [expr {$clock_hz / 1e6}] $amplitude]
                set worst [expr {max($worst, abs($clock_hz - $frequency_hz) / $frequency_hz)}]
                lappend curve($corner,$code) $frequency_hz
            }
        }
        fit::write_text [file join $output $corner.csv] "[join $rows \n]\n"
        foreach code $codes {
            set top [tcl::mathfunc::max {*}$curve($corner,$code)]
            set bottom [tcl::mathfunc::min {*}$curve($corner,$code)]
            lappend summary [format "%s code %d: %.1f to %.1f MHz, range %.1f MHz" $corner $code \
                [expr {$bottom / 1e6}] [expr {$top / 1e6}] [expr {($top - $bottom) / 1e6}]]
        }
        lappend summary [format "%s: divided clock against the model's frequency, largest error %.2e" \
            $corner $worst]
        if {$worst > 1e-6} {
            incr failures
        }
    } else {
        set results [fit::run_model $image [file join $output points_$corner.txt] $points]
        set rows [list "code,vtune_v,frequency_mhz,count,count_expected,error"]
        set worst {}
        foreach result $results {
            dict with result {
                set expected [expr {$frequency_hz * $window_ns * 1e-9 / 16.0}]
                set error [expr {$count - $expected}]
                lappend rows [format "%d,%.2f,%.4f,%d,%.3f,%.3f" $code $vtune [expr {$frequency_hz / 1e6}] \
                    $count $expected $error]
                if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
                    set worst [list $error $code $vtune]
                }
            }
        }
        fit::write_text [file join $output $corner.csv] "[join $rows \n]\n"
        lassign $worst error code vtune
        lappend summary [format "%s: worst count error %+.3f at code %d, %.2f V" $corner $error $code $vtune]
        if {abs($error) > 1.0} {
            incr failures
        }
    }
}

foreach line $summary {
    puts "model: $line"
}
puts "model: written under $output"
if {$failures > 0} {
    puts "model: $failures corners out of bounds"
    exit 1
}
