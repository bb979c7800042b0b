# Routed counter to SPICE

source [file join [file dirname [file dirname [file normalize [info script]]]] tb measure.tcl]

namespace eval netspice {
    variable subckt duftank_counter_routed
    variable ports {ref_clk clk_div rst_n flag sout}
    variable supplies {VDD vdd VSS vss}
}

proc netspice::fail {message} {
    return -code error -errorcode NETSPICE "netlist_to_spice: $message"
}

# Escaped Verilog and SPEF names lose their escapes; the rest of a name is kept
proc netspice::plain_name {name} {
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    return [string map {\\ ""} $name]
}

# SPICE node for a net: letters, digits and underscores only
proc netspice::node {name} {
    variable supplies
    if {[dict exists $supplies $name]} {
        return [dict get $supplies $name]
    }
    return [regsub -all {[^A-Za-z0-9_]} [plain_name $name] _]
}

# Port order of every subcircuit in the kit's cell netlist
proc netspice::cell_ports {text} {
    set result [dict create]
    foreach line [measure::spice_lines $text] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> cell rest]} {
            set ports {}
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set result $cell $ports
        }
    }
    if {[dict size $result] == 0} {
        fail "no subcircuit in the cell netlist"
    }
    return $result
}

# Total capacitance of each net in a SPEF, in farads, keyed by the plain net name
proc netspice::spef_caps {text} {
    set names [dict create]
    set caps [dict create]
    set scale ""
    set units {PF 1e-12 FF 1e-15 NF 1e-9 F 1}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^\*([A-Z_]+)} $line -> keyword]} {
            set section $keyword
        }
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> factor unit]} {
            if {![string is double -strict $factor] || ![dict exists $units $unit]} {
                fail "unreadable capacitance unit '$factor $unit'"
            }
            set scale [expr {$factor * [dict get $units $unit]}]
        } elseif {$section eq "NAME_MAP" && [regexp {^\*(\d+)\s+(\S+)\s*$} $line -> index name]} {
            dict set names $index [plain_name $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> name total]} {
            if {$scale eq ""} {
                fail "*D_NET before *C_UNIT"
            }
            if {[regexp {^\*(\d+)$} $name -> index]} {
                if {![dict exists $names $index]} {
                    fail "*D_NET names *$index, which is not in the name map"
                }
                set name [dict get $names $index]
            } else {
                set name [plain_name $name]
            }
            if {![string is double -strict $total] || $total < 0} {
                fail "net $name has a total capacitance of '$total'"
            }
            dict set caps $name [expr {$total * $scale}]
        }
    }
    if {[dict size $caps] == 0} {
        fail "no *D_NET in the SPEF"
    }
    return $caps
}

# Split a Verilog module into its statements, comments removed
proc netspice::statements {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text " " text
    set result {}
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement ne ""} {
            lappend result $statement
        }
    }
    return $result
}

# Instances of a flat netlist as a list of {cell name {pin net ...}}
proc netspice::instances {text} {
    set found_module 0
    set result {}
    foreach statement [statements $text] {
        if {[regexp {^module\s+(\S+)\s*\(} $statement]} {
            set found_module 1
            continue
        }
        if {[regexp {^(input|output|inout|wire)\s} $statement]} {
            continue
        }
        if {$statement eq "endmodule"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell name body]} {
            fail "unreadable statement: '[string range $statement 0 60]'"
        }
        set pins [dict create]
        foreach connection [regexp -all -inline {\.[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)} $body] {
            regexp {^\.(\S+?)\s*\((.*)\)$} $connection -> pin net
            set net [string trim $net]
            if {$net eq ""} {
                continue
            }
            if {[regexp {^\d+'} $net]} {
                fail "$name ties $pin to a constant ($net)"
            }
            dict set pins $pin $net
        }
        set rest [regsub -all {\.[A-Za-z_][A-Za-z0-9_]*\s*\([^()]*\)} $body ""]
        if {[string trim [string map {, ""} $rest]] ne ""} {
            fail "$name has a connection that is not by name: '[string trim $rest]'"
        }
        lappend result [list $cell [plain_name $name] $pins]
    }
    if {!$found_module} {
        fail "no module in the netlist"
    }
    if {[llength $result] == 0} {
        fail "no instance in the netlist"
    }
    return $result
}

proc netspice::convert {verilog cells caps} {
    variable subckt
    variable ports
    set lines [list ".subckt $subckt [join $ports] vdd vss"]
    set nets [dict create]
    set pin_count [dict create]
    set devices 0
    set skipped 0
    foreach instance [instances $verilog] {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            fail "$name is a $cell, which has no subcircuit in the cell netlist"
        }
        set order [dict get $cells $cell]
        dict for {pin net} $pins {
            if {$pin ni $order} {
                fail "$name connects $pin, which $cell does not have"
            }
        }

        # Fill and tap cells have no devices and only supply pins
        if {[llength $order] == [llength [lsearch -all -inline -regexp $order {^(VGND|VNB|VPB|VPWR)$}]]} {
            incr skipped
            continue
        }

        set words [list "x[node $name]"]
        foreach pin $order {
            if {[dict exists $pins $pin]} {
                set net [dict get $pins $pin]
                set plain [plain_name $net]
                if {[dict exists $nets [node $net]] && [dict get $nets [node $net]] ne $plain} {
                    fail "nets $plain and [dict get $nets [node $net]] both become node [node $net]"
                }
                dict set nets [node $net] $plain
                dict incr pin_count [node $net]
                lappend words [node $net]
            } else {
                lappend words "[node $name]__[string tolower $pin]"
            }
        }
        lappend words $cell
        lappend lines [join $words]
        incr devices
    }
    foreach port [concat $ports vdd vss] {
        if {![dict exists $nets $port]} {
            fail "port $port connects to no cell"
        }
    }

    # Wire capacitance of the routed nets
    # The router leaves a net with a single pin unrouted, so the SPEF has no entry for it.
    set wired 0
    dict for {node net} $nets {
        if {$node in {vdd vss}} {
            continue
        }
        if {![dict exists $caps $net]} {
            if {[dict get $pin_count $node] == 1 && $node ni $ports} {
                continue
            }
            fail "net $net has no capacitance in the SPEF"
        }
        lappend lines [format "cw_%s %s vss %.4g" $node $node [dict get $caps $net]]
        incr wired
    }
    lappend lines ".ends $subckt"
    return [dict create text [join $lines \n] cells $devices skipped $skipped wired $wired]
}

proc netspice::write_file {verilog_path cells_path spef_path target} {
    set result [convert [measure::read_text $verilog_path] \
        [cell_ports [measure::read_text $cells_path]] [spef_caps [measure::read_text $spef_path]]]
    set channel [open $target w]
    puts $channel "* Routed duftank_counter, written by flow/netlist_to_spice.tcl from $verilog_path"
    puts $channel "* and $spef_path"
    puts $channel ".include [file normalize $cells_path]"
    puts $channel [dict get $result text]
    close $channel
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "netlist_to_spice.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh flow/netlist_to_spice.tcl NETLIST.v CELLS.spice ROUTED.spef OUT.spice"
        exit 2
    }
    puts "netlist_to_spice: converting [lindex $argv 0]"
    flush stdout
    if {[catch {netspice::write_file {*}$argv} result]} {
        puts stderr $result
        exit 1
    }
    puts "netlist_to_spice: wrote [lindex $argv 3] with [dict get $result cells] cells,\
        [dict get $result wired] wire capacitors, [dict get $result skipped] fill and tap cells left out"
}
