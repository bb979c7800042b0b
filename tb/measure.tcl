# Duftank waveform measurements

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_wrdata crossings periods final_value mean_between settle_time \
        cycle_amplitude duty count_edges interval_counts harmonic_dbc decode_frame \
        leeson_dbc fm_dbc power_sum_db worst_max worst_min

    variable boltzmann 1.380649e-23
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable public [namespace export]
}

# Read a whole text file
proc measure::read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Split SPICE text into lines with every continuation line joined to the one before
proc measure::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Input checks

# Raise an error named after the outermost measure proc in the call
proc measure::fail {message} {
    variable public
    set name measure
    for {set level [info level]} {$level >= 1} {incr level -1} {
        set command [namespace tail [lindex [info level $level] 0]]
        if {$command in $public} {
            set name "measure::$command"
        }
    }
    return -code error -errorcode MEASURE "$name: $message"
}

proc measure::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc measure::need_number {name value} {
    if {![is_number $value]} {
        fail "$name is not a number: '$value'"
    }
}

proc measure::need_positive {name value} {
    if {![is_number $value] || $value <= 0} {
        fail "$name must be a positive number: '$value'"
    }
}

proc measure::need_count {name value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        fail "$name must be an integer of at least $minimum: '$value'"
    }
}

proc measure::need_series {times values {minimum 2}} {
    if {![string is list $times] || ![string is list $values]} {
        fail "times or values is not a list"
    }
    set n [llength $times]
    if {$n != [llength $values]} {
        fail "times and values differ in length ($n and [llength $values])"
    }
    if {$n < $minimum} {
        fail "series has $n points, needs $minimum"
    }
    foreach t $times v $values {
        if {![is_number $t] || ![is_number $v]} {
            fail "series holds a non-number: '$t' '$v'"
        }
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t <= $previous} {
            fail "time does not increase at $t"
        }
        set previous $t
    }
}

proc measure::need_interval {times t0 t1} {
    need_number t0 $t0
    need_number t1 $t1
    if {$t1 <= $t0} {
        fail "empty interval from $t0 to $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        fail "interval from $t0 to $t1 runs past the data"
    }
}

# Value at time t by linear interpolation, searching forward from index start
proc measure::interpolate {times values t start_name} {
    upvar 1 $start_name i
    set n [llength $times]
    while {$i < $n - 2 && [lindex $times $i+1] < $t} {
        incr i
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Reading ngspice wrdata

proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        fail "$path is empty"
    }

    # Take the names from the header line
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[is_number $name]} {
            fail "$path has no header line of vector names"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "$path repeats a vector name in its header"
    }
    if {[llength $lines] < 2} {
        fail "$path holds no data"
    }

    # Read the rows
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path line $row_number has [llength $fields] fields, the header has $width"
        }
        set column 0
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $row_number: '$field' is not a number"
            }
            lset columns $column end+1 $field
            incr column
        }
    }

    # Check the scale and keep the later of two rows at one time
    # ngspice writes a time point twice where an XSPICE event steps a node.
    set times [lindex $columns 0]
    set keep [list 0]
    set row_number 2
    for {set i 1} {$i < [llength $times]} {incr i} {
        incr row_number
        set t [lindex $times $i]
        set previous [lindex $times [lindex $keep end]]
        if {$t < $previous} {
            fail "$path line $row_number: time $t does not increase"
        }
        if {$t == $previous} {
            lset keep end $i
        } else {
            lappend keep $i
        }
    }
    if {[llength $keep] != [llength $times]} {
        set kept_columns {}
        foreach column $columns {
            set kept {}
            foreach i $keep {
                lappend kept [lindex $column $i]
            }
            lappend kept_columns $kept
        }
        set columns $kept_columns
    }

    set result [dict create]
    foreach name $names column $columns {
        dict set result $name $column
    }
    return $result
}

# Crossings and periods

proc measure::crossings {times values level edge} {
    need_series $times $values
    need_number level $level
    if {$edge ni {rise fall both}} {
        fail "edge must be rise, fall or both: '$edge'"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set rising [expr {$v0 < $level && $v1 >= $level}]
        set falling [expr {$v0 > $level && $v1 <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::periods {times values level} {
    set rises [crossings $times $values $level rise]
    if {[llength $rises] < 2} {
        fail "[llength $rises] rising crossings of $level, need 2"
    }
    set result {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend result [list [expr {($a + $b) / 2.0}] [expr {$b - $a}]]
    }
    return $result
}

proc measure::count_edges {times values level t0 t1} {
    need_series $times $values
    need_interval $times $t0 $t1
    set count 0
    foreach t [crossings $times $values $level rise] {
        if {$t >= $t0 && $t < $t1} {
            incr count
        }
    }
    return $count
}

# Count sorted event times in each interval [b(i), b(i+1)) of sorted boundaries
proc measure::interval_counts {events boundaries} {
    if {[llength $boundaries] < 2} {
        fail "need at least 2 boundaries, got [llength $boundaries]"
    }
    set previous -Inf
    foreach b $boundaries {
        need_number boundary $b
        if {$b <= $previous} {
            fail "boundaries do not increase at $b"
        }
        set previous $b
    }
    set previous -Inf
    foreach t $events {
        need_number event $t
        if {$t < $previous} {
            fail "events are not sorted at $t"
        }
        set previous $t
    }

    # Walk both lists once
    set counts {}
    set index 0
    set total [llength $events]
    while {$index < $total && [lindex $events $index] < [lindex $boundaries 0]} {
        incr index
    }
    foreach b [lrange $boundaries 1 end] {
        set count 0
        while {$index < $total && [lindex $events $index] < $b} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

proc measure::duty {times values level} {
    set rises [crossings $times $values $level rise]
    set falls [crossings $times $values $level fall]
    if {[llength $rises] < 2} {
        fail "[llength $rises] rising crossings of $level, need 2"
    }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set high 0.0
    set index 0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        while {$index < [llength $falls] && [lindex $falls $index] <= $rise} {
            incr index
        }
        set fall [lindex $falls $index]
        if {$fall eq "" || $fall >= $next} {
            fail "no falling crossing between $rise and $next"
        }
        set high [expr {$high + $fall - $rise}]
    }
    return [expr {$high / ($last - $first)}]
}

# Levels and settling

# Weight each sample by time, because the simulator's step is not uniform
proc measure::final_value {times values t_from} {
    need_series $times $values 1
    need_number t_from $t_from
    set points {}
    foreach t $times v $values {
        if {$t >= $t_from} {
            lappend points $t $v
        }
    }
    if {[llength $points] == 0} {
        fail "no points at or after $t_from"
    }
    if {[llength $points] == 2} {
        return [expr {double([lindex $points 1])}]
    }
    set area 0.0
    lassign $points t0 v0
    foreach {t1 v1} [lrange $points 2 end] {
        set area [expr {$area + ($v0 + $v1) * ($t1 - $t0) / 2.0}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($t1 - [lindex $points 0])}]
}

# Time average from t0 to t1, with the ends interpolated so that whole periods average out
proc measure::mean_between {times values t0 t1} {
    need_series $times $values
    need_interval $times $t0 $t1
    set index 0
    set previous_t $t0
    set previous_v [interpolate $times $values $t0 index]
    set area 0.0
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set area [expr {$area + ($previous_v + $v) * ($t - $previous_t) / 2.0}]
        set previous_t $t
        set previous_v $v
    }
    set end_v [interpolate $times $values $t1 index]
    set area [expr {$area + ($previous_v + $end_v) * ($t1 - $previous_t) / 2.0}]
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::settle_time {times values final tol_rel t_ref} {
    need_series $times $values 1
    need_number final $final
    need_positive tol_rel $tol_rel
    need_number t_ref $t_ref
    if {$final == 0} {
        fail "a band relative to a final value of 0 is empty"
    }
    set band [expr {$tol_rel * abs($final)}]
    set last_outside ""
    set inside_at_end ""
    foreach t $times v $values {
        if {$t < $t_ref} {
            continue
        }
        set inside_at_end [expr {abs($v - $final) <= $band}]
        if {!$inside_at_end} {
            set last_outside $t
        }
    }
    if {$inside_at_end eq ""} {
        fail "no points at or after $t_ref"
    }
    if {!$inside_at_end} {
        fail "series ends outside the band of $final +/- $band"
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    return [expr {$last_outside - $t_ref}]
}

proc measure::cycle_amplitude {times values} {
    set rises [crossings $times $values 0.0 rise]
    if {[llength $rises] < 2} {
        fail "[llength $rises] rising zero crossings, need 2"
    }
    set n [llength $times]
    set result {}
    set index 0
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        while {[lindex $times $index] < $a} {
            incr index
        }
        set high -Inf
        set low Inf
        while {$index < $n && [lindex $times $index] <= $b} {
            set v [lindex $values $index]
            if {$v > $high} {set high $v}
            if {$v < $low} {set low $v}
            incr index
        }
        lappend result [list [expr {($a + $b) / 2.0}] [expr {($high - $low) / 2.0}]]
    }
    return $result
}

# Spectrum

# Resample exactly ncycles periods of f0 and take single DFT bins at the
# fundamental and at harmonic k
proc measure::harmonic_dbc {times values f0 k t_start ncycles} {
    need_series $times $values
    need_positive f0 $f0
    need_number t_start $t_start
    need_count k $k 2
    need_count ncycles $ncycles 1
    set span [expr {$ncycles / double($f0)}]
    if {$t_start < [lindex $times 0] || $t_start + $span > [lindex $times end]} {
        fail "window from $t_start over $ncycles cycles runs past the data"
    }

    set per_cycle [expr {max(64, 16 * $k)}]
    set n [expr {$ncycles * $per_cycle}]
    set step [expr {$span / $n}]
    set pi [expr {acos(-1.0)}]
    set index 0
    set re1 0.0
    set im1 0.0
    set rek 0.0
    set imk 0.0
    for {set j 0} {$j < $n} {incr j} {
        set v [interpolate $times $values [expr {$t_start + $j * $step}] index]
        set phase [expr {2.0 * $pi * $j / $per_cycle}]
        set re1 [expr {$re1 + $v * cos($phase)}]
        set im1 [expr {$im1 - $v * sin($phase)}]
        set rek [expr {$rek + $v * cos($k * $phase)}]
        set imk [expr {$imk - $v * sin($k * $phase)}]
    }
    set fundamental [expr {hypot($re1, $im1)}]
    set harmonic [expr {hypot($rek, $imk)}]
    if {$fundamental == 0} {
        fail "no fundamental at $f0"
    }
    if {$harmonic == 0} {
        fail "harmonic $k is exactly zero"
    }
    return [expr {20.0 * log10($harmonic / $fundamental)}]
}

# Serial frame

proc measure::decode_frame {times values threshold bit_period nbits} {
    need_series $times $values
    need_positive threshold $threshold
    need_positive bit_period $bit_period
    need_count nbits $nbits 1
    set rises [crossings $times $values $threshold rise]
    if {[llength $rises] == 0} {
        fail "no start bit"
    }
    set start [lindex $rises 0]
    if {$start + ($nbits + 0.5) * $bit_period > [lindex $times end]} {
        fail "frame from $start runs past the data"
    }

    # Sample each bit in its middle, the start bit included
    set low [expr {0.4 * $threshold}]
    set high [expr {1.6 * $threshold}]
    set index 0
    set bits {}
    for {set bit 0} {$bit <= $nbits} {incr bit} {
        set t [expr {$start + ($bit + 0.5) * $bit_period}]
        set v [interpolate $times $values $t index]
        if {$v > $low && $v < $high} {
            fail "level $v at $t is undefined"
        }
        if {$bit == 0} {
            if {$v <= $low} {
                fail "start bit at $start is a glitch"
            }
        } else {
            lappend bits [expr {$v >= $high ? 1 : 0}]
        }
    }
    return $bits
}

# Phase-noise arithmetic

# Leeson's form as given by Lee and Hajimiri, "Oscillator Phase Noise: A
# Tutorial", IEEE JSSC, March 2000
proc measure::leeson_dbc {F_db T_kelvin psig_w f0 QL fm} {
    variable boltzmann
    foreach name {F_db T_kelvin psig_w f0 QL fm} {
        need_positive $name [set $name]
    }
    set factor [expr {10.0 ** ($F_db / 10.0)}]
    set offset [expr {$f0 / (2.0 * $QL * $fm)}]
    return [expr {10.0 * log10(2.0 * $factor * $boltzmann * $T_kelvin / $psig_w
                               * (1.0 + $offset * $offset))}]
}

# Narrowband FM from a one-sided noise density sv at a node of sensitivity kvco
proc measure::fm_dbc {kvco_hz_per_v sv_v2_per_hz fm} {
    foreach name {kvco_hz_per_v sv_v2_per_hz fm} {
        need_positive $name [set $name]
    }
    return [expr {10.0 * log10($kvco_hz_per_v ** 2 * $sv_v2_per_hz / (2.0 * $fm ** 2))}]
}

proc measure::power_sum_db {args} {
    if {[llength $args] == 0} {
        fail "no terms"
    }
    set sum 0.0
    foreach term $args {
        need_number term $term
        set sum [expr {$sum + 10.0 ** ($term / 10.0)}]
    }
    return [expr {10.0 * log10($sum)}]
}

# Worst case

# Accept a dict (name value ...) or a list of {name value} pairs
proc measure::pairs_of {items} {
    if {![string is list $items]} {
        fail "not a list: '$items'"
    }
    set pairs {}
    set is_dict [expr {[llength $items] % 2 == 0}]
    if {$is_dict} {
        foreach {name value} $items {
            if {![is_number $value]} {
                set is_dict 0
                break
            }
            lappend pairs [list $name $value]
        }
    }
    if {!$is_dict} {
        set pairs {}
        foreach pair $items {
            if {[catch {llength $pair} length] || $length != 2 || ![is_number [lindex $pair 1]]} {
                fail "not a dict or a list of name and value pairs: '$items'"
            }
            lappend pairs $pair
        }
    }
    if {[llength $pairs] == 0} {
        fail "no values"
    }
    return $pairs
}

proc measure::worst_max {items} {
    set best ""
    foreach pair [pairs_of $items] {
        if {$best eq "" || [lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

proc measure::worst_min {items} {
    set best ""
    foreach pair [pairs_of $items] {
        if {$best eq "" || [lindex $pair 1] < [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}
