# Tests of the counter's supply currents

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow power_spice.tcl]
configure {*}$argv

set cases [file join $root tests cases flow]
set scratch [file join $root build tests power_spice_[pid]]
file delete -force $scratch
file mkdir $scratch

set typical [measure::read_text [file join $cases power_typical.rpt]]
set leakage [measure::read_text [file join $cases power_leakage.rpt]]

proc rounded {currents} {
    set result {}
    dict for {name value} $currents {
        lappend result $name [format %.4g $value]
    }
    return $result
}

test power-1 {Total row, column by column} -body {
    puts "power_spice.test: reading the report_power excerpts"
    powerspice::totals $leakage
} -result {internal 2.350000e-04 switching 6.300000e-05 leakage 1.950000e-06 total 2.999400e-04}

test power-2 {enabled current from the typical total, leakage current from the fast leakage} -body {
    rounded [powerspice::currents $typical 1.8 $leakage 1.95]
} -result {enabled 0.0001344 leakage 1e-06}

test power-3 {each report keeps its own role when they are exchanged} -body {
    rounded [powerspice::currents $leakage 1.8 $typical 1.95]
} -result {enabled 0.0001666 leakage 3.846e-10}

test power-4 {netlist of the two current sources} -body {
    powerspice::netlist [dict create enabled 1.344e-4 leakage 1e-6]
} -result {* routed counter enabled, at the typical corner
.subckt duftank_counter_enabled vdd vss
icounter vdd vss dc 0.0001344
.ends duftank_counter_enabled
* routed counter leakage, at the fast hot corner
.subckt duftank_counter_leakage vdd vss
icounter vdd vss dc 1e-06
.ends duftank_counter_leakage}

test power-5 {report with no power table} -body {
    powerspice::totals "Total 1 2 3 4"
} -returnCodes error -match glob -result {*no report_power table*}

test power-6 {garbled leakage} -body {
    powerspice::totals [string map {"1.950000e-06" "1.95e-0x"} $leakage]
} -returnCodes error -match glob -result {*leakage power is not a power: '1.95e-0x'*}

test power-7 {Total row cut short} -body {
    powerspice::totals [string map {"6.300000e-05 1.950000e-06 2.999400e-04 100.0%" ""} $leakage]
} -returnCodes error -match glob -result {*Total row has 1 values*}

test power-8 {two reports run together} -body {
    powerspice::totals "$typical\n$leakage"
} -returnCodes error -match glob -result {*no single Total row*}

test power-9 {report of zeros} -body {
    powerspice::totals [regsub -all {\d\.\d+e[-+]\d+} $leakage 0.000000e+00]
} -returnCodes error -match glob -result {*holds no power*}

test power-10 {supply that is not a voltage} -body {
    powerspice::currents $typical 0 $leakage 1.95
} -returnCodes error -match glob -result {*supply is not a voltage: '0'*}

test power-11 {written file and a missing report} -body {
    set target [file join $scratch power.spice]
    powerspice::write_file [file join $cases power_typical.rpt] 1.8 \
        [file join $cases power_leakage.rpt] 1.95 $target
    set text [measure::read_text $target]
    list [string match "* Counter supply currents, written by flow/power_spice.tcl*" $text] \
        [regexp -line {^icounter vdd vss dc 1e-06$} $text] \
        [catch {powerspice::write_file [file join $scratch none.rpt] 1.8 \
            [file join $cases power_leakage.rpt] 1.95 $target} message] \
        [string match "*no file*none.rpt*" $message]
} -result {1 1 1 1}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failures > 0}]
