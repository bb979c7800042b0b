# Tests of the finger merge

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge_fingers.tcl]
configure {*}$argv

set scratch [file join $root build tests merge_fingers_[pid]]
file delete -force $scratch
file mkdir $scratch

# Three fingers of one pair device, two of them with drain and source swapped, a
# finger of another length, a shorted dummy, a MIM and a parasitic capacitor
set extracted {* duftank_core, extracted by Magic
.subckt duftank_core tank_p tank_n source_p vss
X0 source_p tank_n tank_p source_p sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=1.5 ps=6 w=5 l=0.35
X2 tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=2.5 l=0.35
X3 tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=5 l=0.35
X5 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5
Cw0 tank_p vss 4.1e-14
.ends duftank_core
}

proc devices {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[string match -nocase x* $line]} {
            dict set result [lindex $line 0] [lrange $line 1 end]
        }
    }
    return $result
}

test merge-1 {fingers in both orientations merge, sums kept} -body {
    puts "merge_fingers.test: merging a three-finger device"
    set merged [devices [merge::netlist $extracted]]
    dict get $merged X0
} -result {source_p tank_n tank_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12.5 nf=3 ad=1.95 as=2.225 pd=14.58 ps=11.29}

test merge-2 {another length, the dummy and the other elements stay apart} -body {
    set merged [devices [merge::netlist $extracted]]
    list [lsort [dict keys $merged]] [dict get $merged X3] [dict get $merged X5]
} -result {{X0 X3 X4 X5} {tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.5 w=5 nf=1 ad=1 as=1 pd=1 ps=1} {tank_p tank_n sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5}}

test merge-3 {parasitic capacitors and the subcircuit lines are kept} -body {
    set text [merge::netlist $extracted]
    list [regexp -line {^Cw0 tank_p vss 4.1e-14$} $text] [regexp -line {^\.ends duftank_core$} $text] \
        [regexp -line {^\.subckt duftank_core tank_p tank_n source_p vss$} $text]
} -result {1 1 1}

test merge-4 {scale suffixes} -body {
    set merged [devices [merge::netlist "X0 d g s b sky130_fd_pr__nfet_01v8 w=500n l=150n\nX1 s g d b sky130_fd_pr__nfet_01v8 w=0.5u l=0.15u"]]
    dict get $merged X0
} -result {d g s b sky130_fd_pr__nfet_01v8 l=1.5e-07 w=1e-06 nf=2 ad=0 as=0 pd=0 ps=0}

test merge-5 {garbled width} -body {
    merge::netlist "X0 d g s b sky130_fd_pr__nfet_01v8 w=5x l=0.15"
} -returnCodes error -match glob -result {*X0 w is not a number: '5x'*}

test merge-6 {transistor with three nets} -body {
    merge::netlist "X0 d g s sky130_fd_pr__nfet_01v8 w=5 l=0.15"
} -returnCodes error -match glob -result {*X0 has 3 nets*}

test merge-7 {netlist with no transistor} -body {
    merge::netlist "X5 a b sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5"
} -returnCodes error -match glob -result {*no transistor*}

test merge-8 {missing file} -body {
    merge::write_file [file join $scratch none.spice] [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no file*none.spice*}

# Schematic of the same core: the pair device, a twin of the long finger's device with the
# gate on the other tank node, and the long device itself
set schematic {* Duftank core
.subckt duftank_core tank_p tank_n source_p vss
xpp tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12.5 nf=3
xtwin source_p tank_p tank_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.5 w=5
xlong tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.5
+ w=5
.ends duftank_core
}

test merge-9 {merged transistors take the schematic's names, the dummy keeps its own} -body {
    puts "merge_fingers.test: naming the merged devices after a schematic"
    set merged [devices [merge::netlist $extracted $schematic]]
    list [lsort [dict keys $merged]] [dict get $merged xpp] [dict get $merged xlong]
} -result {{X4 X5 xlong xpp} {source_p tank_n tank_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12.5 nf=3 ad=1.95 as=2.225 pd=14.58 ps=11.29} {tank_p tank_n source_p source_p sky130_fd_pr__pfet_01v8_lvt l=0.5 w=5 nf=1 ad=1 as=1 pd=1 ps=1}}

test merge-10 {two schematic devices with the same nets leave the Magic name} -body {
    set twins [string map {xtwin xlong2 "source_p tank_p tank_p" "tank_p tank_n source_p"} $schematic]
    lsort [dict keys [devices [merge::netlist $extracted $twins]]]
} -result {X3 X4 X5 xpp}

test merge-11 {a schematic name already taken by another device} -body {
    merge::netlist $extracted [string map {xlong x4} $schematic]
} -returnCodes error -match glob -result {*two devices named X4 in duftank_core*}

test merge-12 {a device of another subcircuit is not matched} -body {
    set other [string map {".subckt duftank_core" ".subckt duftank_bias" ".ends duftank_core" ".ends duftank_bias"} $schematic]
    lsort [dict keys [devices [merge::netlist $extracted $other]]]
} -result {X0 X3 X4 X5}

test merge-13 {schematic with no transistor} -body {
    merge::netlist $extracted "* empty\n.subckt duftank_core a b\n.ends duftank_core"
} -returnCodes error -match glob -result {*no transistor in the schematic*}

test merge-14 {missing schematic file} -body {
    set source [file join $scratch extracted.spice]
    set channel [open $source w]
    puts $channel $extracted
    close $channel
    merge::write_file $source [file join $scratch out.spice] [file join $scratch none_schematic.spice]
} -returnCodes error -match glob -result {*no file*none_schematic.spice*}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failures > 0}]
