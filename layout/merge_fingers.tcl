# Merge extracted fingers

# Magic extracts every finger of a multi-finger transistor as a device of its own. This
# merges fingers that share model, length and nets (drain and source in either order) back
# into one device with nf fingers, summing w, ad, as, pd and ps, as the schematic writes
# them. Every other line, the parasitic capacitors included, is kept as it is.
#
# Magic numbers its devices anew whenever the layout changes, so a merged transistor takes
# the name of the one schematic transistor with the same subcircuit, model, length and nets.
# Benches can then probe a device, such as the tail, by the schematic's name in both views.

source [file join [file dirname [file dirname [file normalize [info script]]]] tb measure.tcl]

namespace eval merge {}

proc merge::fail {message} {
    return -code error -errorcode MERGE "merge_fingers: $message"
}

proc merge::is_mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# Split a device line into its name, nets, model and parameters
proc merge::parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    set nets {}
    set model ""
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
            if {$model eq ""} {
                fail "$name has a parameter before its model"
            }
            dict set parameters [string tolower $key] $value
        } elseif {$model eq "" && [string match sky130_* $word]} {
            set model $word
        } elseif {$model eq ""} {
            lappend nets $word
        } else {
            fail "$name has '$word' after its parameters"
        }
    }
    if {$model eq ""} {
        fail "$name has no kit model"
    }
    return [list $name $nets $model $parameters]
}

# Convert a SPICE number with an optional scale suffix
proc merge::number {name text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} \
            $text -> mantissa suffix]} {
        fail "$name is not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Give the subcircuit that a .subckt line opens, or the current one for any other line
proc merge::subcircuit {line current} {
    if {[regexp -nocase {^[ \t]*\.subckt[ \t]+(\S+)} $line -> name]} {
        return $name
    }
    if {[regexp -nocase {^[ \t]*\.ends\M} $line]} {
        return ""
    }
    return $current
}

# Key of a transistor for merging and naming, drain and source in either order
proc merge::device_key {subcircuit name nets model parameters} {
    if {[llength $nets] != 4} {
        fail "$name has [llength $nets] nets, a transistor has 4"
    }
    lassign $nets drain gate source bulk
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            fail "$name has no $key"
        }
    }
    set length [format %.6g [number "$name l" [dict get $parameters l]]]
    return [list $model $length $gate $bulk [lsort [list $drain $source]] $subcircuit]
}

# Map each transistor key of a schematic to the names of its devices
proc merge::schematic_names {text} {
    set names [dict create]
    set subcircuit ""
    foreach line [measure::spice_lines $text] {
        set subcircuit [subcircuit $line $subcircuit]
        if {![string match -nocase x* $line]} {
            continue
        }
        lassign [parse_device $line] name nets model parameters
        if {[is_mos $model]} {
            dict lappend names [device_key $subcircuit $name $nets $model $parameters] $name
        }
    }
    if {[dict size $names] == 0} {
        fail "no transistor in the schematic"
    }
    return $names
}

proc merge::netlist {text {schematic ""}} {
    set output {}
    set groups [dict create]
    set order {}
    set devices 0
    set subcircuit ""
    foreach line [measure::spice_lines $text] {
        set subcircuit [subcircuit $line $subcircuit]
        if {![string match -nocase x* $line]} {
            lappend output [list line $line]
            continue
        }
        lassign [parse_device $line] name nets model parameters
        if {![is_mos $model]} {
            lappend output [list line $line]
            continue
        }
        set key [device_key $subcircuit $name $nets $model $parameters]
        incr devices
        lassign $nets drain gate source bulk
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source fingers 0 \
                w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend output [list group $key]
        }
        dict with groups $key {
            incr fingers [expr {[dict exists $parameters nf] ? int([number "$name nf" [dict get $parameters nf]]) : 1}]
            set w [expr {$w + [number "$name w" [dict get $parameters w]]}]
            foreach area {ad as pd ps} {
                if {[dict exists $parameters $area]} {
                    set $area [expr {[set $area] + [number "$name $area" [dict get $parameters $area]]}]
                }
            }
        }
    }
    if {$devices == 0} {
        fail "no transistor in the netlist"
    }

    # Name each merged transistor after its one schematic match
    if {$schematic ne ""} {
        set names [schematic_names $schematic]
        dict for {key group} $groups {
            if {[dict exists $names $key] && [llength [dict get $names $key]] == 1} {
                dict set groups $key name [lindex [dict get $names $key] 0]
            }
        }
    }
    check_names $output $groups

    set lines {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign $value model length gate bulk
        set group [dict get $groups $value]
        dict with group {
            lappend lines [format "%s %s %s %s %s %s l=%g w=%g nf=%d ad=%g as=%g pd=%g ps=%g" \
                $name $drain $gate $source $bulk $model $length $w $fingers $ad $as $pd $ps]
        }
    }
    return [join $lines \n]
}

# Fail on two devices of one subcircuit with the same name, in any case
proc merge::check_names {output groups} {
    set seen [dict create]
    set subcircuit ""
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            set subcircuit [subcircuit $value $subcircuit]
            if {![regexp {^[A-Za-z]\S*} $value name]} {
                continue
            }
        } else {
            set name [dict get $groups $value name]
        }
        set folded [list $subcircuit [string tolower $name]]
        if {[dict exists $seen $folded]} {
            fail "two devices named $name in [expr {$subcircuit eq "" ? "the top level" : $subcircuit}]"
        }
        dict set seen $folded 1
    }
}

proc merge::write_file {source target {schematic_path ""}} {
    set text [measure::read_text $source]
    set schematic ""
    if {$schematic_path ne ""} {
        set schematic [measure::read_text $schematic_path]
    }
    set merged [netlist $text $schematic]
    set channel [open $target w]
    puts $channel "* written by layout/merge_fingers.tcl from $source"
    puts $channel $merged
    close $channel
}

if {[info exists argv0] && [::file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED ?SCHEMATIC?"
        exit 2
    }
    puts "merge_fingers: merging the fingers of [lindex $argv 0]"
    if {[llength $argv] == 3} {
        puts "merge_fingers: naming transistors after [lindex $argv 2]"
    }
    merge::write_file {*}$argv
    puts "merge_fingers: wrote [lindex $argv 1]"
}
