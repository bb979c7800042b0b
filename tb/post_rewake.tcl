# Settling after enable glitches

source [file join [file dirname [info script]] vco_measure.tcl]

set folder [vco::environment SIGNOFF_DIR]
set vdd [vco::environment SIGNOFF_VDD]
puts "post_rewake: reading $folder/rewake"
set data [measure::read_wrdata [file join $folder rewake]]
set times [dict get $data time]

# Count the en edges at the pin and settle from the last rising one
# The finals are those of the last ref period, as in the wake bench's post script.
set rises [measure::crossings $times [dict get $data v(en)] [expr {$vdd / 2.0}] rise]
if {[llength $rises] != 4} {
    error "post_rewake: [llength $rises] rising en edges, expected 4"
}
set result [vco::settling $times [dict get $data vdiff] [lindex $rises end] 31.25e-9]
vco::check_steady $folder $times [dict get $data vdiff] $data
vco::report settle_ns [expr {[dict get $result settle] * 1e9}]
vco::report carrier_mhz [expr {[dict get $result frequency] / 1e6}]

# Check that every rising edge fired a full one-shot
set fast [dict get $data fast]
set up [measure::crossings $times $fast [expr {$vdd / 2.0}] rise]
set down [measure::crossings $times $fast [expr {$vdd / 2.0}] fall]
set shortest Inf
foreach t_up $up {
    set t_down ""
    foreach candidate $down {
        if {$candidate > $t_up} {
            set t_down $candidate
            break
        }
    }
    if {$t_down eq ""} {
        error "post_rewake: the one-shot at [expr {$t_up * 1e9}] ns never ended"
    }
    set shortest [expr {min($shortest, $t_down - $t_up)}]
}
vco::report oneshots [llength $up] %d
vco::report shortest_oneshot_ns [expr {$shortest * 1e9}]
vco::report last_oneshot_ns [expr {([lindex $down end] - [lindex $up end]) * 1e9}]
vco::print_figures
