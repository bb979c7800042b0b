# Wake bench variants

# The decks are copies of tb/wake.sp with a few lines changed, written into build/ for
# tb/wake_variants.toml, which make pinwake and make longwake run outside CI.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] vco_measure.tcl]

namespace eval wakevar {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The step follows the long runs: at the wake bench's 5 ps the tail gate drifts away
    # from the diode node by some 1 mV/us once the one-shot has let it go. The long run's
    # step can be set apart, because its drift still moves with the step.
    variable step 2.5e-12
    variable long_step 2.5e-12
    variable pin_length 400e-9
    variable long_length 1.2e-6

    # Each variant: its title, the pin current (PIN is the pin's DC current, EN the en
    # edge's delay), and the run's length. An empty source keeps the bench's own step.
    variable variants {
        pin_step {title "pin current as the bench's 1 ns step" source "" length pin delay 0}
        pin_tau20 {title "pin current settling with a 20 ns time constant"
            source "exp(0 PIN EN 20n 2u 20n)" length pin delay 0}
        pin_tau40 {title "pin current settling with a 40 ns time constant"
            source "exp(0 PIN EN 40n 2u 40n)" length pin delay 0}
        pin_tau100 {title "pin current settling with a 100 ns time constant"
            source "exp(0 PIN EN 100n 2u 100n)" length pin delay 0}
        pin_delay200 {title "pin current stepping on 200 ns after en"
            source "pulse(0 PIN EN+200n 1n 1n 2u 4u)" length pin delay 200e-9}
        longwake {title "long run for the drift of the tail gate and the carrier"
            source "" length long delay 0 columns {v(tank_p) v(tank_n) v(en) pgate diode vgate vwell}}
    }

    # Times of the pin runs' report
    variable ref_period 31.25e-9
}

proc wakevar::fail {message} {
    return -code error -errorcode WAKEVAR "wake_variants: $message"
}

proc wakevar::say {message} {
    puts "wake_variants: $message"
    flush stdout
}

proc wakevar::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Numbers

# Read a SPICE time such as 2.5p, 10n or 2u
proc wakevar::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} \
            $text -> mantissa suffix]} {
        fail "'$text' is not a SPICE number"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Write a time in ps below 1 ns, else in ns
proc wakevar::spice_time {seconds} {
    if {$seconds < 1e-9} {
        return [format %.6gp [expr {$seconds * 1e12}]]
    }
    return [format %.6gn [expr {$seconds * 1e9}]]
}

# Deck edits

# Give the one line of the deck that matches pattern, as {index line}
proc wakevar::only_line {lines pattern what {continued no}} {
    set found [lsearch -all -regexp -nocase $lines $pattern]
    if {[llength $found] != 1} {
        fail "the deck has [llength $found] $what lines, expected 1"
    }
    set index [lindex $found 0]
    if {!$continued && [string match "+*" [lindex $lines $index+1]]} {
        fail "the $what line goes on in a continuation line"
    }
    return [list $index [lindex $lines $index]]
}

# Give the en pulse's delay and the end of its high time, in seconds
proc wakevar::en_window {lines} {
    lassign [only_line $lines {^ven\s} en] index line
    if {![regexp -nocase {pulse\(([^)]*)\)} $line -> fields]} {
        fail "the en source is not a pulse: $line"
    }
    set fields [regexp -all -inline {\S+} $fields]
    if {[llength $fields] < 6} {
        fail "the en pulse has [llength $fields] fields, expected 6 or 7"
    }
    lassign $fields low high delay rise fall width
    set delay [number $delay]
    return [list $delay [expr {$delay + [number $rise] + [number $width]}]]
}

# Replace the pin current's transient source, keeping its DC value for the operating point
proc wakevar::set_pin {lines source} {
    lassign [only_line $lines {^ibias\s} "pin current"] index line
    if {![regexp -nocase {^(ibias\s+\S+\s+\S+\s+dc\s+(\S+))\s} $line -> head current]} {
        fail "the pin current has no DC value: $line"
    }
    lassign [en_window $lines] delay
    set source [string map [list PIN $current] $source]
    if {[regexp {EN\+(\S+)} $source -> extra]} {
        set source [regsub {EN\+\S+} $source [spice_time [expr {$delay + [number $extra]}]]]
    }
    set source [string map [list EN [spice_time $delay]] $source]
    return [lreplace $lines $index $index "$head $source"]
}

# Set the transient's stop time and maximum step, and move the supply's window to its end
proc wakevar::set_length {lines stop step} {
    lassign [en_window $lines] delay high_end
    if {$stop > $high_end} {
        fail "a run of [spice_time $stop] outlasts en, which falls at [spice_time $high_end]"
    }

    lassign [only_line $lines {^\s*\.?tran\s} tran] index line
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 5} {
        fail "the tran line is not 'tran step stop start maximum': $line"
    }
    set old_stop [number [lindex $fields 2]]
    set lines [lreplace $lines $index $index \
        "[lindex $fields 0] [spice_time $step] [spice_time $stop] [lindex $fields 3] [spice_time $step]"]

    lassign [only_line $lines {^\s*meas\s+tran\s+supply_end\s} "supply_end meas"] index line
    if {![regexp -nocase {^(.*\sfrom=)(\S+)(\s+to=)(\S+)(.*)$} $line -> head from middle to tail]} {
        fail "the supply_end meas has no from= and to=: $line"
    }
    set from [number $from]
    set to [number $to]
    if {abs($to - $old_stop) > 1e-15} {
        fail "the supply's window ends at [spice_time $to], not at the end of the run"
    }
    set from [expr {$stop - ($to - $from)}]
    return [lreplace $lines $index $index "$head[spice_time $from]$middle[spice_time $stop]$tail"]
}

# Write only the given columns into wake.txt
proc wakevar::set_columns {lines columns} {
    lassign [only_line $lines {^\s*wrdata\s+wake\.txt\s} wrdata yes] index line
    set last $index
    while {[string match "+*" [lindex $lines $last+1]]} {
        incr last
    }
    return [lreplace $lines $index $last "wrdata wake.txt [join $columns { }]"]
}

# Give the variant deck of a wake deck's text
proc wakevar::variant_deck {text name} {
    variable variants
    variable step
    variable long_step
    variable pin_length
    variable long_length
    if {![dict exists $variants $name]} {
        fail "no variant named $name"
    }
    set variant [dict get $variants $name]
    set lines [split $text \n]
    if {![string match "\\**" [lindex $lines 0]]} {
        fail "the deck does not begin with a title line"
    }

    if {[dict get $variant source] ne ""} {
        set lines [set_pin $lines [dict get $variant source]]
    }
    if {[dict get $variant length] eq "long"} {
        set lines [set_length $lines $long_length $long_step]
    } else {
        set lines [set_length $lines $pin_length $step]
    }
    if {[dict exists $variant columns]} {
        set lines [set_columns $lines [dict get $variant columns]]
    }

    set title "[lindex $lines 0], [dict get $variant title]"
    set lines [lreplace $lines 0 0 $title "* written by tb/wake_variants.tcl from tb/wake.sp"]
    return [join $lines \n]
}

proc wakevar::write_decks {folder} {
    variable root
    variable variants
    set text [measure::read_text [file join $root tb wake.sp]]
    file mkdir $folder
    foreach name [dict keys $variants] {
        set path [file join $folder $name.sp]
        write_text $path [variant_deck $text $name]
        say "wrote $path"
    }
}

# Pin current runs

# Give the run folder that signoff sim --out base/BENCH-CORNER leaves
proc wakevar::run_folder {base bench corner} {
    set folder [file join $base $bench-$corner spec $bench $corner]
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    return $folder
}

# Give the time at which a series, after t_ref, enters tol_rel of final for good, or an
# empty string when it ends outside
proc wakevar::settle_or_none {times values final tol_rel t_ref} {
    set band [expr {$tol_rel * abs($final)}]
    if {abs([lindex $values end] - $final) > $band} {
        return ""
    }
    return [measure::settle_time $times $values $final $tol_rel $t_ref]
}

# Read a wake run: the carrier cycle by cycle, pgate, the one-shot and the targets
proc wakevar::read_run {folder} {
    set data [measure::read_wrdata [file join $folder wake.txt]]
    vco::need_columns $data {time v(tank_p) v(tank_n) v(en) fast pgate gm_over_id} \
        [file join $folder wake.txt]
    set times [dict get $data time]
    set vdiff [vco::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]]
    set en [dict get $data v(en)]
    set level [expr {[tcl::mathfunc::max {*}$en] / 2.0}]
    set edges [measure::crossings $times $en $level rise]
    if {[llength $edges] != 1} {
        fail "$folder: en rises [llength $edges] times, expected once"
    }

    set fast [dict get $data fast]
    set up [measure::crossings $times $fast $level rise]
    set down [measure::crossings $times $fast $level fall]
    if {[llength $up] != 1 || [llength $down] != 1} {
        fail "$folder: the one-shot fired [llength $up] times and ended [llength $down] times"
    }

    set run [dict create folder $folder times $times vdiff $vdiff en_edge [lindex $edges 0] \
        oneshot_start [lindex $up 0] oneshot_end [lindex $down 0] \
        pgate [dict get $data pgate] gm_over_id [dict get $data gm_over_id]]
    dict set run frequency [vco::columns [vco::cycle_frequency $times $vdiff]]
    dict set run amplitude [vco::columns [measure::cycle_amplitude $times $vdiff]]
    dict set run diode [dict get [vco::logged $folder dc_diode_v] dc_diode_v]
    return $run
}

# Mean of a {times values} pair over the run's last ref period
proc wakevar::final_of {run key} {
    variable ref_period
    lassign [dict get $run $key] times values
    return [measure::final_value $times $values [expr {[lindex [dict get $run times] end] - $ref_period}]]
}

# Judge a run against the step run of the same corner and length: wake-up to 0.1 % of the
# step run's final carrier and 10 % of its amplitude, the carrier's distance from it over
# the last ref period, and the tail gate against the diode node's DC target
proc wakevar::pin_result {run reference} {
    set end [lindex [dict get $run times] end]
    set reference_end [lindex [dict get $reference times] end]
    if {abs($end - $reference_end) > 1e-12} {
        fail [format "%s ends at %.3f ns, the step run at %.3f ns" [dict get $run folder] \
            [expr {$end * 1e9}] [expr {$reference_end * 1e9}]]
    }
    set t_ref [dict get $run en_edge]
    set target [final_of $reference frequency]
    set target_amplitude [final_of $reference amplitude]

    set result [dict create target_mhz [expr {$target / 1e6}] \
        oneshot_ns [expr {([dict get $run oneshot_end] - [dict get $run oneshot_start]) * 1e9}]]
    set final [final_of $run frequency]
    dict set result carrier_mhz [expr {$final / 1e6}]
    dict set result distance_ppm [expr {($final / $target - 1.0) * 1e6}]

    # Count the time up to the first cycle after the en edge as unsettled
    set settles {}
    foreach key {frequency amplitude} goal [list $target $target_amplitude] tolerance {1e-3 0.1} {
        lassign [vco::after_time {*}[dict get $run $key] $t_ref] times values
        set settle [settle_or_none [linsert $times 0 $t_ref] [linsert $values 0 0.0] $goal $tolerance $t_ref]
        dict set result ${key}_settle_ns [expr {$settle eq "" ? "" : $settle * 1e9}]
        lappend settles $settle
    }
    dict set result settle_ns [expr {"" in $settles ? "" : [tcl::mathfunc::max {*}$settles] * 1e9}]

    # Tail gate: 1 % of the tail current over the diode's gm / Id, from 4 ns means
    set times [dict get $run times]
    set diode [dict get $run diode]
    set gm_over_id [expr {abs([measure::final_value $times [dict get $run gm_over_id] [expr {$end - 50e-9}]])}]
    lassign [vco::columns [vco::window_average $times [dict get $run pgate] 4e-9]] pgate_times pgate
    set settle [settle_or_none $pgate_times $pgate $diode [expr {0.01 / $gm_over_id / abs($diode)}] $t_ref]
    dict set result pgate_settle_ns [expr {$settle eq "" ? "" : $settle * 1e9}]

    # Give pgate's offset over whole carrier periods in the last 20 ns; pgate above the
    # diode node leaves the PMOS tail short of its current
    lassign [vco::last_periods $times [dict get $run vdiff] 20e-9] first last
    set offset [vco::steady_error $times [dict get $run pgate] $diode $first $last]
    dict set result pgate_offset_mv [expr {$offset * 1e3}]
    dict set result tail_error_pct [expr {-100.0 * $gm_over_id * $offset}]
    return $result
}

proc wakevar::time_text {value {delay 0}} {
    if {$value eq ""} {
        return "not within the run"
    }
    if {$delay == 0} {
        return [format "%.1f ns" $value]
    }
    return [format "%.1f ns (%.1f ns after the pin current)" $value [expr {$value - $delay * 1e9}]]
}

# Report every pin run of the given corners against the step run of its corner
proc wakevar::pin_report {base corners} {
    variable variants
    variable pin_length
    set lines [list "Wake-up with slow and late pin currents, [spice_time $pin_length] at\
        [spice_time $wakevar::step] (signoff sim on tb/wake_variants.toml, extracted core, other blocks\
        schematic)" "" "Wake-up is judged against the carrier and amplitude of the step run at the\
        same corner over the last 31.25 ns; pgate against the diode node's DC target."]
    set failed 0
    foreach corner $corners {
        lappend lines ""
        if {[catch {read_run [run_folder $base pin_step $corner]} reference]} {
            lappend lines "$corner: ERROR, the step run cannot be read: [regsub {^wake_variants: } $reference {}]"
            incr failed
            continue
        }
        foreach name [dict keys $variants] {
            if {![string match pin_* $name]} {
                continue
            }
            set delay [dict get $variants $name delay]
            if {[catch {pin_result [read_run [run_folder $base $name $corner]] $reference} result]} {
                lappend lines "$corner $name: ERROR, [regsub {^wake_variants: } $result {}]"
                incr failed
                continue
            }
            dict with result {
                lappend lines [format "%s %s (%s):" $corner $name [dict get $variants $name title]]
                lappend lines [format "  wake-up %s (frequency %s, amplitude %s)" [time_text $settle_ns $delay] \
                    [time_text $frequency_settle_ns] [time_text $amplitude_settle_ns]]
                lappend lines [format "  one-shot %.1f ns, pgate within 1 %% of the tail current %s" \
                    $oneshot_ns [time_text $pgate_settle_ns $delay]]
                lappend lines [format "  at the end: pgate %+.3f mV from the diode node (tail %+.2f %%),\
                    carrier %.2f MHz, %+.0f ppm from the step run's %.2f MHz" $pgate_offset_mv \
                    $tail_error_pct $carrier_mhz $distance_ppm $target_mhz]
            }
        }
    }
    return [list $failed $lines]
}

# Give the stop time and the maximum step of a run's deck, in seconds
proc wakevar::tran_times {folder} {
    set lines [split [measure::read_text [file join $folder run.sp]] \n]
    lassign [only_line $lines {^\s*\.?tran\s} tran] index line
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 5} {
        fail "the tran line is not 'tran step stop start maximum': $line"
    }
    return [list [number [lindex $fields 2]] [number [lindex $fields 4]]]
}

# Report the figures that post_longwake printed for each corner
proc wakevar::long_report {base corners} {
    set lines [list "Long wake runs (signoff sim on tb/wake_variants.toml, extracted core, other\
        blocks schematic)" ""]
    set failed 0
    set names {pgate_offset_mv pgate_drift_mv_per_us vgate_offset_mv vgate_drift_mv_per_us
        vwell_offset_mv vwell_drift_mv_per_us carrier_drift_ppm_per_us carrier_mhz}
    foreach corner $corners {
        if {[catch {
            set folder [run_folder $base longwake $corner]
            lassign [tran_times $folder] stop step
            vco::figures_in [file join $folder post.log] $names
        } figures]} {
            lappend lines "$corner: ERROR, [regsub {^wake_variants: } $figures {}]"
            incr failed
            continue
        }
        dict with figures {
            lappend lines [format "%s, %s at %s: pgate %+.3f mV from the diode node at the end, drifting\
                %+.3f mV/us; vgate %+.3f mV and vwell %+.3f mV from their DC targets, drifting %+.4f and\
                %+.4f mV/us; carrier %.2f MHz, drifting %+.1f ppm/us over the last microsecond" $corner \
                [spice_time $stop] [spice_time $step] $pgate_offset_mv $pgate_drift_mv_per_us \
                $vgate_offset_mv $vwell_offset_mv $vgate_drift_mv_per_us $vwell_drift_mv_per_us \
                $carrier_mhz $carrier_drift_ppm_per_us]
        }
    }
    return [list $failed $lines]
}

proc wakevar::main {argv} {
    variable long_step
    set usage "usage: tclsh tb/wake_variants.tcl decks FOLDER ?LONG_STEP? | pinwake FOLDER CORNER... |\
        longwake FOLDER CORNER..."
    if {[llength $argv] < 2} {
        puts stderr $usage
        exit 2
    }
    set corners [lassign $argv command base]
    switch $command {
        decks {
            if {[llength $corners] > 1} {
                puts stderr $usage
                exit 2
            }
            if {[llength $corners] == 1} {
                set long_step [number [lindex $corners 0]]
            }
            write_decks $base
            return
        }
        pinwake - longwake {
            if {[llength $corners] == 0} {
                puts stderr $usage
                exit 2
            }
            say "reading the $command runs in $base"
            lassign [expr {$command eq "pinwake" ? [pin_report $base $corners] : [long_report $base $corners]}] \
                failed lines
            set path [file join $base $command.txt]
            write_text $path "[join $lines \n]\n"
            puts [join $lines \n]
            say "wrote $path"
            if {$failed > 0} {
                say "$failed runs could not be read"
                exit 1
            }
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "wake_variants.tcl"} {
    if {[catch {wakevar::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
