# Counter power as supply currents

source [file join [file dirname [file dirname [file normalize [info script]]]] tb measure.tcl]

namespace eval powerspice {}

proc powerspice::fail {message} {
    return -code error -errorcode POWERSPICE "power_spice: $message"
}

# Internal, switching, leakage and total power of the Total row of report_power, in watts
proc powerspice::totals {text} {
    if {![regexp -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $text]} {
        fail "no report_power table"
    }
    set rows [regexp -all -inline -line {^Total\s+(.*)$} $text]
    if {[llength $rows] != 2} {
        fail "no single Total row"
    }
    set words [regexp -all -inline {\S+} [lindex $rows 1]]
    if {[llength $words] < 4} {
        fail "Total row has [llength $words] values"
    }
    set result [dict create]
    foreach name {internal switching leakage total} word [lrange $words 0 3] {
        if {![string is double -strict $word] || $word < 0} {
            fail "$name power is not a power: '$word'"
        }
        dict set result $name $word
    }
    if {[dict get $result total] == 0} {
        fail "the report holds no power"
    }
    return $result
}

# Enabled and leakage currents, each at its own Liberty supply
proc powerspice::currents {typical typical_volts leakage leakage_volts} {
    foreach volts [list $typical_volts $leakage_volts] {
        if {![string is double -strict $volts] || $volts <= 0} {
            fail "supply is not a voltage: '$volts'"
        }
    }
    return [dict create \
        enabled [expr {[dict get [totals $typical] total] / $typical_volts}] \
        leakage [expr {[dict get [totals $leakage] leakage] / $leakage_volts}]]
}

proc powerspice::netlist {currents} {
    set lines {}
    foreach {name about} {enabled "enabled, at the typical corner" leakage "leakage, at the fast hot corner"} {
        lappend lines "* routed counter $about"
        lappend lines ".subckt duftank_counter_$name vdd vss"
        lappend lines [format "icounter vdd vss dc %.6g" [dict get $currents $name]]
        lappend lines ".ends duftank_counter_$name"
    }
    return [join $lines \n]
}

proc powerspice::write_file {typical_path typical_volts leakage_path leakage_volts target} {
    set currents [currents [measure::read_text $typical_path] $typical_volts \
        [measure::read_text $leakage_path] $leakage_volts]
    set channel [open $target w]
    puts $channel "* Counter supply currents, written by flow/power_spice.tcl from OpenSTA's report_power"
    puts $channel "* in $typical_path ($typical_volts V) and $leakage_path ($leakage_volts V)"
    puts $channel [netlist $currents]
    close $channel
    return $currents
}

if {[info exists argv0] && [file tail $argv0] eq "power_spice.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh flow/power_spice.tcl TYPICAL.rpt VOLTS LEAKAGE.rpt VOLTS OUT.spice"
        exit 2
    }
    puts "power_spice: reading [lindex $argv 0] and [lindex $argv 2]"
    flush stdout
    if {[catch {powerspice::write_file {*}$argv} currents]} {
        puts stderr $currents
        exit 1
    }
    puts [format "power_spice: enabled %.4g mA, leakage %.4g uA" \
        [expr {[dict get $currents enabled] * 1e3}] [expr {[dict get $currents leakage] * 1e6}]]
}
