# Tests of the routed counter's SPICE conversion

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow netlist_to_spice.tcl]
configure {*}$argv

set cases [file join $root tests cases flow]
set scratch [file join $root build tests netlist_to_spice_[pid]]
file delete -force $scratch
file mkdir $scratch

set verilog [measure::read_text [file join $cases counter.v]]
set cells [netspice::cell_ports [measure::read_text [file join $cases cells.spice]]]
set spef [measure::read_text [file join $cases counter.spef]]
set caps [netspice::spef_caps $spef]

proc spice_lines {result pattern} {
    return [lsearch -all -inline -glob [split [dict get $result text] \n] $pattern]
}

test spice-1 {port order of the kit's subcircuits, continuation lines too} -body {
    puts "netlist_to_spice.test: converting the netlist excerpt"
    dict get $cells sky130_fd_sc_hd__dfrtp_1
} -result {CLK D RESET_B VGND VNB VPB VPWR Q}

test spice-2 {instances in the cells' port order, supplies and open pins} -body {
    set result [netspice::convert $verilog $cells $caps]
    spice_lines $result x*
} -result {{xsync_0___DFF_PN0__1 vss vss vdd vdd net1 sync_0___DFF_PN0__1__lo sky130_fd_sc_hd__conb_1} {xcount_0___DFF_PN0_ clk_div flag rst_n vss vss vdd vdd count_0_ sky130_fd_sc_hd__dfrtp_1} {x_063_ count_0_ net1 vss vss vdd vdd sout sky130_fd_sc_hd__and2_1} {x_064_ ref_clk vss vss vdd vdd _064___y sky130_fd_sc_hd__inv_1}}

test spice-3 {subcircuit lines and counts, fill and tap cells left out} -body {
    set result [netspice::convert $verilog $cells $caps]
    set lines [split [dict get $result text] \n]
    list [lindex $lines 0] [lindex $lines end] \
        [dict get $result cells] [dict get $result skipped] [dict get $result wired]
} -result {{.subckt duftank_counter_routed ref_clk clk_div rst_n flag sout vdd vss} {.ends duftank_counter_routed} 4 2 7}

test spice-4 {wire capacitance in farads from picofarads} -body {
    set result [netspice::convert $verilog $cells $caps]
    lsort [spice_lines $result cw_*]
} -result {{cw_clk_div clk_div vss 3.1e-15} {cw_count_0_ count_0_ vss 1.7e-15} {cw_flag flag vss 1.2e-15} {cw_net1 net1 vss 2.8e-16} {cw_ref_clk ref_clk vss 8e-16} {cw_rst_n rst_n vss 2.4e-15} {cw_sout sout vss 5e-16}}

test spice-5 {capacitance unit in femtofarads} -body {
    dict get [netspice::spef_caps [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} $spef]] count\[0\]
} -result {1.7e-18}

test spice-6 {cell with no subcircuit} -body {
    netspice::convert [string map {and2_1 and2_4} $verilog] $cells $caps
} -returnCodes error -match glob -result {*_063_ is a sky130_fd_sc_hd__and2_4, which has no subcircuit*}

test spice-7 {pin that the cell does not have} -body {
    netspice::convert [string map {.B(net1) .C(net1)} $verilog] $cells $caps
} -returnCodes error -match glob -result {*_063_ connects C, which sky130_fd_sc_hd__and2_1 does not have*}

test spice-8 {routed net missing from the SPEF} -body {
    netspice::convert $verilog $cells [dict remove $caps net1]
} -returnCodes error -match glob -result {*net net1 has no capacitance*}

test spice-9 {garbled total capacitance} -body {
    netspice::spef_caps [string map {"*D_NET *7 0.0017" "*D_NET *7 0.0O17"} $spef]
} -returnCodes error -match glob -result {*count\[0\] has a total capacitance of '0.0O17'*}

test spice-10 {connection by position} -body {
    netspice::convert [string map {".A(ref_clk)," "ref_clk,"} $verilog] $cells $caps
} -returnCodes error -match glob -result {*_064_ has a connection that is not by name*}

test spice-11 {port left unconnected} -body {
    netspice::convert [string map {.X(sout) .X(net2)} $verilog] $cells [dict set caps net2 1e-15]
} -returnCodes error -match glob -result {*port sout connects to no cell*}

test spice-12 {two nets that would share a node} -body {
    netspice::convert [string map {.B(net1) .B(count_0_)} $verilog] $cells $caps
} -returnCodes error -match glob -result {*both become node count_0_*}

test spice-13 {text that is not a netlist} -body {
    netspice::convert "this is not verilog;" $cells $caps
} -returnCodes error -match glob -result {*unreadable statement*}

test spice-14 {written file and a missing SPEF} -body {
    set target [file join $scratch counter.spice]
    set result [netspice::write_file [file join $cases counter.v] [file join $cases cells.spice] \
        [file join $cases counter.spef] $target]
    set text [measure::read_text $target]
    list [string match "* Routed duftank_counter, written by flow/netlist_to_spice.tcl*" $text] \
        [catch {netspice::write_file [file join $cases counter.v] [file join $cases cells.spice] \
            [file join $scratch none.spef] $target} message] [string match "*no file*none.spef*" $message]
} -result {1 1 1}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failures > 0}]
