# Duftank core layout

# Device sizes, as in spice/duftank_core.spice
set pair_l 0.35
set pair_w 5.0
set nmos_nf 8
set pmos_nf 16
set tail_l 0.5
set tail_w 18.0
set tail_nf 25
set cf_side 30.0
set cf_count 2
set cc_side 26.2
set cc_count 2
set rb_w 1.41
set rb_l 4.9
set var_l 0.5
set var_w 5.0
set var_nf 48
set cfix_side 13.63
set bank0_side 8.8
set bank1_side 12.5
set switch_l 0.15
set switch_w 5.0
set switch0_nf 8
set switch1_nf 16
set rbank_w 0.35
set rbank_l 39.0

# Floorplan: rows from the tail end to the tank end, left half tank_p, right half tank_n
set y_tail 14.0
set y_pmos 31.0
set y_nmos 42.0
set y_var 55.0
set y_rb 66.0
set y_cc 62.0
set x_tank 13.0
set x_source 15.0
set x_cap 16.0
set x_bus 33.0
set x_rbank0 27.0
set x_rbank1 25.0
set output build/layout/duftank_core.gds

# Fixed offsets of the kit's MIM generator: the cap sits 0.73 um left of the cell
# centre, and its bottom plate reaches 1.66 um past the cap on the contact side.
set mim_shift 0.73
set mim_edge 1.66

drc off
snap internal
cellname rename (UNNAMED) duftank_core
load duftank_core

# Snap a coordinate in microns to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set left [grid [expr {min($x0, $x1)}]]
    set right [grid [expr {max($x0, $x1)}]]
    set bottom [grid [expr {min($y0, $y1)}]]
    set top [grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a square of layer centred on x y
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# Via up a vertical metal1 strip of a MOS
proc strip_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
}

# Stack from metal2 up to metal3 or metal4
proc stack {x y top} {
    square via2 $x $y 0.5
    square m3 $x $y 0.9
    if {$top >= 4} {
        square via3 $x $y 0.6
        square m4 $x $y 1.0
    }
}

proc label_on {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# Place a kit generator cell with its centre at x y
proc place {name device x y parameters {orient 0}} {
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Finger pitch that the MOS generator uses for a gate length
proc pitch {l} {
    set half [expr {max($l, 0.185) / 2.0 + 0.145}]
    return [expr {2.0 * ceil($half * 200.0 - 1e-6) / 200.0}]
}

proc strip_x {cx nf l k} {
    return [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]
}

proc gate_x {cx nf l g} {
    return [expr {$cx + ($g - ($nf - 1) / 2.0) * [pitch $l]}]
}

# MOS from the kit generator, gate contacts above and below the fingers.
# Every gate contact gets metal1 of the minimum area; below 0.26 um the
# generator alternates them, the first at the bottom.
proc mos {name device cx cy w l nf gate_offset} {
    place $name $device $cx $cy [list w $w l $l nf $nf guard 0 topc 1 botc 1]
    for {set g 0} {$g < $nf} {incr g} {
        set x [gate_x $cx $nf $l $g]
        foreach row {1 -1} {
            if {$l >= 0.26 || ($row == 1) == ($g % 2 == 1)} {
                set y [expr {$cy + $row * ($w / 2.0 + $gate_offset)}]
                rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            }
        }
    }
}

# Tap strip: diffusion contact, local interconnect and metal1
proc tap {type x y0 y1} {
    set diffusion [dict get {nsc nsd psc psd} $type]
    rect $diffusion [expr {$x - 0.085}] [expr {$y0 - 0.15}] [expr {$x + 0.085}] [expr {$y1 + 0.15}]
    rect $type [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.1}] [expr {$x + 0.085}] [expr {$y1 + 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.1}] [expr {$x + 0.085}] [expr {$y1 - 0.1}]
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
}

# MIM column from the kit generator, cap centred on x_mim, plates from y_bottom
# up. Mirror 1 puts the bottom plate contact on the left. Returns the centre of
# each unit.
proc mim {name side count x_mim y_bottom mirror} {
    set height [expr {$count * ($side + 0.4) + ($count - 1) * 1.2}]
    set shift [expr {$mirror ? -$::mim_shift : $::mim_shift}]
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x_mim + $shift}] [expr {$y_bottom + $height / 2.0}] \
        [list w $side l $side ny $count] [expr {$mirror ? "h" : 0}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$y_bottom + ($side + 0.4) / 2.0 + $k * ($side + 1.6)}]
    }
    return $centres
}

# Metal4 tab from the top plate of a MIM to the tank bus on its side
proc tank_tab {x_mim side y direction} {
    set x0 [expr {$x_mim + $direction * ($side / 2.0 - 1.0)}]
    set x1 [expr {$direction * $::x_bus}]
    rect m4 $x0 [expr {$y - 1.5}] $x1 [expr {$y + 1.5}]
}

# Cross-coupled pair in common centroid: letters ABBA of two fingers each,
# a shorted dummy finger at each end. Device A drains to tank_p with its gate
# on tank_n, device B the other way round.
proc pair {name device cy w l nf_device gate_offset} {
    set letters $nf_device
    set nf [expr {2 * $letters + 2}]
    mos $name $device 0 $cy $w $l $nf $gate_offset
    set y_top [expr {$cy + $w / 2.0 + $gate_offset}]
    set y_bottom [expr {$cy - $w / 2.0 - $gate_offset}]
    set y_a [expr {$cy + 0.3 * $w}]
    set y_b [expr {$cy - 0.3 * $w}]

    # Connect the sources and the drains of A and B
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x 0 $nf $l $k]
        if {$k % 2 == 1 || $k == 0 || $k == $nf} {
            strip_via $x $cy
        } else {
            set letter [string index ABBA [expr {(($k - 2) / 2) % 4}]]
            strip_via $x [expr {$letter eq "A" ? $y_a : $y_b}]
        }
    }

    # Connect the gates of A on the top row and of B on the bottom row
    for {set j 0} {$j < $letters} {incr j} {
        set letter [string index ABBA [expr {$j % 4}]]
        foreach g [list [expr {1 + 2 * $j}] [expr {2 + 2 * $j}]] {
            via1 [gate_x 0 $nf $l $g] [expr {$letter eq "A" ? $y_top : $y_bottom}]
        }
    }

    # Short each dummy gate to its outer source strip
    set p [pitch $l]
    set x_gate [gate_x 0 $nf $l 0]
    rect m1 [expr {$x_gate - $p / 2.0 - 0.115}] [expr {$cy + $w / 2.0 - 0.1}] $x_gate [expr {$y_top + 0.13}]
    set x_gate [gate_x 0 $nf $l [expr {$nf - 1}]]
    rect m1 $x_gate [expr {$cy + $w / 2.0 - 0.1}] [expr {$x_gate + $p / 2.0 + 0.115}] [expr {$y_top + 0.13}]

    # Metal2 rows; tank_p leaves to the left, tank_n to the right
    set half [strip_x 0 $nf $l $nf]
    set x_first_a [gate_x 0 $nf $l 1]
    set x_last_b [gate_x 0 $nf $l [expr {$nf - 2}]]
    set line [expr {0.1 * $w}]
    set x_out [expr {$::x_tank + 0.45}]
    rect m2 -$x_out [expr {$y_a - $line}] [expr {$half + 0.3}] [expr {$y_a + $line}]
    rect m2 [expr {-$half - 0.3}] [expr {$y_b - $line}] $x_out [expr {$y_b + $line}]
    rect m2 [expr {$x_first_a - 0.2}] [expr {$y_top - 0.2}] $x_out [expr {$y_top + 0.2}]
    rect m2 -$x_out [expr {$y_bottom - 0.2}] [expr {$x_last_b + 0.2}] [expr {$y_bottom + 0.2}]
    stack -$::x_tank $y_a 3
    stack -$::x_tank $y_bottom 3
    stack $::x_tank $y_b 3
    stack $::x_tank $y_top 3
    return [list $half $y_top $y_bottom]
}

# Tail: PMOS current source in its own n-well on vdd
mos xtail sky130_fd_pr__pfet_01v8 0 $y_tail $tail_w $tail_l $tail_nf 0.32
set tail_half [strip_x 0 $tail_nf $tail_l $tail_nf]
set y_vdd [expr {$y_tail - $tail_w / 4.0}]
set y_source [expr {$y_tail + $tail_w / 4.0}]
set y_pgate [expr {$y_tail - $tail_w / 2.0 - 0.32}]
for {set k 0} {$k <= $tail_nf} {incr k} {
    strip_via [strip_x 0 $tail_nf $tail_l $k] [expr {$k % 2 == 0 ? $y_vdd : $y_source}]
}
for {set g 0} {$g < $tail_nf} {incr g} {
    via1 [gate_x 0 $tail_nf $tail_l $g] $y_pgate
}
set x_tap [expr {$tail_half + 0.9}]
rect nwell [expr {-$x_tap - 0.6}] [expr {$y_pgate - 0.8}] [expr {$x_tap + 0.6}] [expr {$y_tail + $tail_w / 2.0 + 1.0}]
foreach side {-1 1} {
    set x [expr {$side * $x_tap}]
    tap nsc $x [expr {$y_tail - $tail_w / 2.0}] [expr {$y_tail + $tail_w / 2.0}]
    strip_via $x $y_vdd
}
rect m2 [expr {-$x_tank - 0.45}] [expr {$y_vdd - 1.5}] [expr {$x_tank + 0.45}] [expr {$y_vdd + 1.5}]
rect m2 [expr {-$x_source - 0.45}] [expr {$y_source - 1.5}] [expr {$x_source + 0.45}] [expr {$y_source + 1.5}]
label_on vdd m2 0 $y_vdd

# Cf: two columns of MIM units below the tail, top plates on pgate, bottom plates on vdd
set cf_rows [expr {$cf_count / 2}]
set cf_height [expr {$cf_rows * ($cf_side + 0.4) + ($cf_rows - 1) * 1.2}]
set cf_top -1.0
set x_cf [expr {$cf_side / 2.0 + 2.5}]
mim xcfl $cf_side $cf_rows -$x_cf [expr {$cf_top - $cf_height}] 0
mim xcfr $cf_side $cf_rows $x_cf [expr {$cf_top - $cf_height}] 1
rect m3 -1.0 [expr {$cf_top - $cf_height}] 1.0 $cf_top
set y_pgate_bar [expr {$cf_top + 2.5}]
foreach x [list -$x_cf $x_cf] {
    rect m4 [expr {$x - 0.4}] [expr {$cf_top - 1.0}] [expr {$x + 0.4}] [expr {$y_pgate_bar + 0.4}]
}
rect m4 [expr {-$x_cf - 0.4}] [expr {$y_pgate_bar - 0.4}] [expr {$x_cf + 0.4}] [expr {$y_pgate_bar + 0.4}]
label_on pgate m4 0 $y_pgate_bar

# Tail gate to the top plates of Cf
rect m2 [expr {-$x_cf - 0.3}] [expr {$y_pgate - 0.2}] [expr {$tail_half + 0.3}] [expr {$y_pgate + 0.2}]
stack -$x_cf $y_pgate 4
rect m4 [expr {-$x_cf - 0.4}] $y_pgate_bar [expr {-$x_cf + 0.4}] $y_pgate

# Tail source to the Cf bottom plates
foreach side {-1 1} {
    set x [expr {$side * $x_tank}]
    stack $x $y_vdd 3
    rect m3 [expr {$x - 0.5}] [expr {$cf_top - 1.0}] [expr {$x + 0.5}] $y_vdd
}

# PMOS pair in its own n-well on source_p
lassign [pair xpp sky130_fd_pr__pfet_01v8_lvt $y_pmos $pair_w $pair_l $pmos_nf 0.32] pmos_half pmos_top pmos_bottom
set x_tap [expr {$pmos_half + 0.9}]
rect nwell [expr {-$x_tap - 0.6}] [expr {$pmos_bottom - 0.6}] [expr {$x_tap + 0.6}] [expr {$pmos_top + 0.6}]
foreach side {-1 1} {
    set x [expr {$side * $x_tap}]
    tap nsc $x [expr {$y_pmos - $pair_w / 2.0}] [expr {$y_pmos + $pair_w / 2.0}]
    strip_via $x $y_pmos
}
rect m2 [expr {-$x_source - 0.45}] [expr {$y_pmos - 0.5}] [expr {$x_source + 0.45}] [expr {$y_pmos + 0.5}]
foreach side {-1 1} {
    set x [expr {$side * $x_source}]
    stack $x $y_pmos 3
    stack $x $y_source 3
    rect m3 [expr {$x - 0.45}] $y_source [expr {$x + 0.45}] $y_pmos
}

# NMOS pair on the substrate, sources on vss
lassign [pair xnn sky130_fd_pr__nfet_01v8_lvt $y_nmos $pair_w $pair_l $nmos_nf 0.275] nmos_half nmos_top nmos_bottom
set x_tap [expr {$nmos_half + 0.9}]
foreach side {-1 1} {
    set x [expr {$side * $x_tap}]
    tap psc $x [expr {$y_nmos - $pair_w / 2.0}] [expr {$y_nmos + $pair_w / 2.0}]
    strip_via $x $y_nmos
}
rect m2 [expr {-$x_tap - 0.3}] [expr {$y_nmos - 0.5}] [expr {$x_tap + 0.3}] [expr {$y_nmos + 0.5}]
label_on vss m2 0 $y_nmos

# Tank rails beside the pairs, up to the metal4 buses
set y_pairs [expr {($y_pmos + $y_nmos) / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $x_tank}]
    rect m3 [expr {$x - 0.45}] [expr {$pmos_bottom - 0.45}] [expr {$x + 0.45}] [expr {$nmos_top + 0.45}]
    square via3 $x $y_pairs 0.6
    rect m4 $x [expr {$y_pairs - 1.5}] [expr {$side * $x_bus}] [expr {$y_pairs + 1.5}]
}

# Varactors: two generator cells a side with n-taps between them, one n-well on vwell
set var_cell_nf [expr {$var_nf / 2}]
set var_half [strip_x 0 $var_cell_nf $var_l $var_cell_nf]
set var_step [expr {2.0 * $var_half + 1.8}]
set y_var_gate [expr {$y_var + $var_w / 2.0 + 0.32}]
set x_var_end [expr {2.0 * $var_step}]
rect nwell [expr {-$x_var_end - 0.6}] [expr {$y_var - $var_w / 2.0 - 1.3}] [expr {$x_var_end + 0.6}] [expr {$y_var_gate + 0.8}]
foreach {side name} {-1 xvp 1 xvn} {
    for {set n 0} {$n < 2} {incr n} {
        set cx [expr {$side * ($n * $var_step + $var_half + 0.9)}]
        mos ${name}$n sky130_fd_pr__pfet_01v8 $cx $y_var $var_w $var_l $var_cell_nf 0.32
        for {set k 0} {$k <= $var_cell_nf} {incr k} {
            strip_via [strip_x $cx $var_cell_nf $var_l $k] $y_var
        }
        for {set g 0} {$g < $var_cell_nf} {incr g} {
            via1 [gate_x $cx $var_cell_nf $var_l $g] $y_var_gate
        }
    }
    rect m2 [expr {$side * 1.0}] [expr {$y_var_gate - 0.2}] [expr {$side * ($x_var_end - 0.6)}] [expr {$y_var_gate + 0.2}]
}
set y_well [expr {$y_var - 1.5}]
foreach n {-2 -1 0 1 2} {
    set x [expr {$n * $var_step}]
    tap nsc $x [expr {$y_var - $var_w / 2.0}] [expr {$y_var + $var_w / 2.0}]
    strip_via $x $y_well
}
rect m2 [expr {-$x_var_end + 0.6}] [expr {$y_var - 0.5}] [expr {$x_var_end - 0.6}] [expr {$y_var + 0.5}]

# Strap the well taps to vwell below the vtune bar, away from the gate bars
rect m2 [expr {-$x_var_end - 0.3}] [expr {$y_well - 0.3}] [expr {$x_var_end + 0.3}] [expr {$y_well + 0.3}]
label_on vtune m2 0 $y_var
label_on vwell m1 0 [expr {$y_var + 1.5}]

# Rb from each varactor gate up to vgate
set rb_pin [expr {$rb_l / 2.0 + 1.0}]
foreach {side name} {-1 xrbp 1 xrbn} {
    set x [expr {$side * 2.5}]
    place $name sky130_fd_pr__res_high_po_1p41 $x $y_rb [list w $rb_w l $rb_l guard 0]
    via1 $x [expr {$y_rb - $rb_pin}]
    rect m2 [expr {$x - 0.3}] $y_var_gate [expr {$x + 0.3}] [expr {$y_rb - $rb_pin + 0.2}]
    via1 $x [expr {$y_rb + $rb_pin}]
}
rect m2 -2.8 [expr {$y_rb + $rb_pin - 0.3}] 2.8 [expr {$y_rb + $rb_pin + 0.3}]
label_on vgate m2 0 [expr {$y_rb + $rb_pin}]

# Cc: top plates on the tank, bottom plates down to the varactor gates
foreach {side name} {-1 xccp 1 xccn} {
    set x_mim [expr {$side * $x_cap}]
    set centres [mim $name $cc_side $cc_count $x_mim $y_cc [expr {$side > 0}]]
    foreach y $centres {
        tank_tab $x_mim $cc_side $y $side
    }
    stack $x_mim $y_var_gate 3
    rect m3 [expr {$x_mim - 0.45}] $y_var_gate [expr {$x_mim + 0.45}] [expr {$y_cc + 1.0}]
}
set y_next [expr {$y_cc + $cc_count * ($cc_side + 0.4) + ($cc_count - 1) * 1.2}]

# Cfix: one unit a side, plates crossed so the bottom plates balance
set y_cfix [expr {$y_next + 4.5}]
set cfix_inner [expr {$x_cap - $cfix_side / 2.0 - $mim_edge}]
foreach {side name} {-1 xcfixp 1 xcfixn} {
    set x_mim [expr {$side * $x_cap}]
    set y [lindex [mim $name $cfix_side 1 $x_mim $y_cfix [expr {$side > 0}]] 0]
    tank_tab $x_mim $cfix_side $y $side
}
set y_cross_low [expr {$y_cfix - 2.0}]
set y_cross_high [expr {$y_cfix + $cfix_side + 0.4 + 2.0}]
foreach {side y_cross y_plate} [list -1 $y_cross_high [expr {$y_cfix + $cfix_side}] 1 $y_cross_low [expr {$y_cfix + 0.4}]] {
    set x [expr {$side * ($cfix_inner + 0.6)}]
    rect m3 [expr {$x - 0.5}] $y_plate [expr {$x + 0.5}] $y_cross
    rect m3 $x [expr {$y_cross - 0.4}] [expr {-$side * $x_bus}] [expr {$y_cross + 0.4}]
    square via3 [expr {-$side * $x_bus}] $y_cross 0.6
}
set y_next [expr {$y_cross_high + 3.0}]

# Bank: MIM a side, NMOS switch on the centre line, bias resistors outside
set bank_y {}
foreach bit {1 0} {
    set side_length [set bank${bit}_side]
    set switch_nf [set switch${bit}_nf]
    foreach {side name} [list -1 xb${bit}p 1 xb${bit}n] {
        set x_mim [expr {$side * $x_cap}]
        set y [lindex [mim $name $side_length 1 $x_mim $y_next [expr {$side > 0}]] 0]
        tank_tab $x_mim $side_length $y $side
    }
    dict set bank_y $bit $y

    # Switch, drains and sources to the bottom plates
    mos xs$bit sky130_fd_pr__nfet_01v8 0 $y $switch_w $switch_l $switch_nf 0.275
    set half [strip_x 0 $switch_nf $switch_l $switch_nf]
    set y_p [expr {$y + 0.3 * $switch_w}]
    set y_n [expr {$y - 0.3 * $switch_w}]
    for {set k 0} {$k <= $switch_nf} {incr k} {
        strip_via [strip_x 0 $switch_nf $switch_l $k] [expr {$k % 2 == 0 ? $y_p : $y_n}]
    }
    set x_stack [expr {$half + 1.2}]
    rect m2 -$x_stack [expr {$y_p - 0.5}] [expr {$half + 0.3}] [expr {$y_p + 0.5}]
    rect m2 [expr {-$half - 0.3}] [expr {$y_n - 0.5}] $x_stack [expr {$y_n + 0.5}]
    stack -$x_stack $y_p 3
    stack $x_stack $y_n 3
    set x_plate [expr {$x_cap - $side_length / 2.0 - 1.0}]
    rect m3 -$x_stack [expr {$y_p - 0.4}] -$x_plate [expr {$y_p + 0.4}]
    rect m3 $x_stack [expr {$y_n - 0.4}] $x_plate [expr {$y_n + 0.4}]

    # Gate contacts alternate between the rows; join the rows on metal4
    set y_top [expr {$y + $switch_w / 2.0 + 0.275}]
    set y_bottom [expr {$y - $switch_w / 2.0 - 0.275}]
    for {set g 0} {$g < $switch_nf} {incr g} {
        via1 [gate_x 0 $switch_nf $switch_l $g] [expr {$g % 2 == 1 ? $y_top : $y_bottom}]
    }
    set x_join [expr {-$half - 2.4}]
    foreach row [list $y_top $y_bottom] {
        rect m2 [expr {$x_join - 0.45}] [expr {$row - 0.2}] [expr {$half + 0.2}] [expr {$row + 0.2}]
        stack $x_join $row 4
    }
    rect m4 [expr {$x_join - 0.5}] $y_bottom [expr {$x_join + 0.5}] $y_top
    label_on bank$bit m2 0 $y_top

    # Substrate taps beside the switch, joined across it on metal4 to the vss spine
    # A metal2 bar across the switch would load the bit nodes.
    # Each stack sits on the side away from its drain stack's metal3.
    foreach side {-1 1} {
        set x [expr {$side * ($half + 0.9)}]
        tap psc $x [expr {$y - $switch_w / 2.0}] [expr {$y + $switch_w / 2.0}]
        strip_via $x [expr {$y - $side * 0.45}]
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.75}] [expr {$x + 0.25}] [expr {$y + 0.75}]
        stack $x [expr {$y + $side * 0.45}] 4
    }
    rect m4 [expr {-$half - 0.9}] [expr {$y - 0.3}] [expr {$half + 0.9}] [expr {$y + 0.3}]
    set y_next [expr {$y + $side_length / 2.0 + 4.0}]
}

# vss spine on metal4 from the NMOS pair's source bar up the centre line to the bank switches
stack 0 $y_nmos 4
rect m4 -0.3 $y_nmos 0.3 [dict get $bank_y 0]

# Bank bias resistors: bit node at the bottom, bank_off at the top, the outer
# pair on the upper line
set y_rbank [expr {[dict get $bank_y 1] - $bank1_side / 2.0 - 0.2 + $rbank_l / 2.0}]
set rbank_pin [expr {$rbank_l / 2.0 + 1.0}]
set y_off_top [expr {$y_rbank + $rbank_pin}]
foreach bit {0 1} {
    set x_res [set x_rbank$bit]
    set y_bit [dict get $bank_y $bit]
    set side_length [set bank${bit}_side]
    foreach {side name} [list -1 xr${bit}p 1 xr${bit}n] {
        set x [expr {$side * $x_res}]
        place $name sky130_fd_pr__res_high_po_0p35 $x $y_rbank [list w $rbank_w l $rbank_l guard 0]
        set y_pin [expr {$y_rbank - $rbank_pin}]
        via1 $x $y_pin
        rect m2 [expr {$x - 0.3}] [expr {$y_pin - 0.3}] [expr {$x + 0.3}] [expr {$y_pin + 1.3}]
        stack $x [expr {$y_pin + 1.0}] 3
        set x_plate [expr {$side * ($x_cap - $side_length / 2.0 + 1.0)}]
        rect m3 [expr {$x - 0.45}] [expr {$y_pin + 1.0}] [expr {$x + 0.45}] $y_bit
        rect m3 $x [expr {$y_bit - 0.45}] $x_plate [expr {$y_bit + 0.45}]
        via1 $x $y_off_top
    }
    set y_line [expr {$y_off_top + ($x_res > min($x_rbank0, $x_rbank1) ? 2.2 : 1.0)}]
    foreach side {-1 1} {
        set x [expr {$side * $x_res}]
        rect m2 [expr {$x - 0.3}] [expr {$y_off_top - 0.3}] [expr {$x + 0.3}] [expr {$y_line + 0.3}]
    }
    rect m2 [expr {-$x_res - 0.3}] [expr {$y_line - 0.3}] [expr {$x_res + 0.3}] [expr {$y_line + 0.3}]
    label_on bank_off$bit m2 0 $y_line
}

# Tank buses on metal4
foreach {side name} {-1 tank_p 1 tank_n} {
    set x [expr {$side * $x_bus}]
    rect m4 [expr {$x - 2.0}] [expr {$y_pairs - 1.5}] [expr {$x + 2.0}] [expr {[dict get $bank_y 0] + 1.5}]
    label_on $name m4 $x [expr {[dict get $bank_y 0]}]
}

gds write $output
quit -noprompt
