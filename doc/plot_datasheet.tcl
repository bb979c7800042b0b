#!/usr/bin/env tclsh
# Datasheet plots

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb vco_measure.tcl]

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}
}

# Read a row's value at one corner from signoff's values.csv
proc datasheet::row_value {path row corner} {
    if {![file readable $path]} {
        error "datasheet::row_value: $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name where value
        if {$name eq $row && $where eq $corner} {
            if {![measure::is_number $value]} {
                error "datasheet::row_value: $row at $corner is not a number: $value"
            }
            return $value
        }
    }
    error "datasheet::row_value: $path has no row $row at $corner"
}

# Find a bench's run folder at one corner
proc datasheet::run_folder {runs bench corner} {
    set folder [file join $runs spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "datasheet: no run of $bench at $corner in $runs"
    }
    return $folder
}

# Hand a script to gnuplot
proc datasheet::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not installed"
    }
    exec gnuplot << $script 2>@1
}

# Plot the tuning curve of every code at each corner
proc datasheet::tuning {runs output work} {
    variable corners
    set plots {}
    set styles {tt 1 ss_cold 2 ff_hot 3}
    foreach corner $corners {
        set csv [file join [run_folder $runs tune $corner] tune.csv]
        puts "plot: reading $csv"
        if {![file readable $csv]} {
            error "datasheet: $csv is missing"
        }
        set channel [open $csv r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        if {[lindex $lines 0] ne "code,vtune_v,frequency_mhz"} {
            error "datasheet: $csv has an unknown header"
        }
        foreach line [lrange $lines 1 end] {
            lassign [split $line ,] code vtune frequency
            if {![measure::is_number $vtune] || ![measure::is_number $frequency]} {
                error "datasheet: unreadable line in $csv: $line"
            }
            dict lappend curves($corner) $code "$vtune $frequency"
        }
        if {[dict size $curves($corner)] != 4} {
            error "datasheet: $csv does not hold four codes"
        }
        dict for {code points} $curves($corner) {
            set data [file join $work tune_${corner}_$code.dat]
            set channel [open $data w]
            puts $channel [join $points \n]
            close $channel
            set title [expr {$code == 0 ? "$corner" : ""}]
            lappend plots "'$data' using 1:2 with linespoints linestyle [dict get $styles $corner] title '$title'"
        }
    }
    gnuplot [join [list \
        "set terminal pngcairo size 640,420 font 'Sans,10' noenhanced" \
        "set output '$output'" \
        "set xlabel 'Vtune (V)'" \
        "set ylabel 'carrier (MHz)'" \
        "set grid" \
        "set key top right" \
        "set style line 1 linecolor rgb '#1f77b4' pointtype 7 pointsize 0.6" \
        "set style line 2 linecolor rgb '#2ca02c' pointtype 5 pointsize 0.6" \
        "set style line 3 linecolor rgb '#d62728' pointtype 9 pointsize 0.6" \
        "set arrow from graph 0, first 2400 to graph 1, first 2400 nohead dashtype 2" \
        "set arrow from graph 0, first 2483.5 to graph 1, first 2483.5 nohead dashtype 2" \
        "plot [join $plots {, }]"] \n]
    puts "plot: wrote $output"
}

# Plot the wake-up at the corner with the longest wake-up
proc datasheet::wakeup {runs output work} {
    variable corners
    set values [file join $runs spec values.csv]
    set worst ""
    foreach corner $corners {
        set settle [row_value $values wakeup $corner]
        if {$worst eq "" || $settle > $longest} {
            set worst $corner
            set longest $settle
        }
    }
    set folder [run_folder $runs wake $worst]
    set figures [vco::figures_in [file join $folder post.log] {settle_ns carrier_mhz}]
    puts "plot: reading $folder/wake.txt, wake-up [dict get $figures settle_ns] ns at $worst"
    set data [measure::read_wrdata [file join $folder wake.txt]]
    set times [dict get $data time]
    set vdiff [vco::difference [dict get $data v(tank_p)] [dict get $data v(tank_n)]]
    set en_edge [lindex [measure::crossings $times [dict get $data v(en)] \
        [expr {[lindex [dict get $data supply] 0] / 2.0}] rise] 0]
    if {$en_edge eq ""} {
        error "datasheet: no en edge in $folder/wake.txt"
    }

    # Write the tank voltage and the frequency error, both from the en edge
    set channel [open [file join $work wake_tank.dat] w]
    foreach t $times v $vdiff {
        puts $channel [format "%.4f %.4f" [expr {($t - $en_edge) * 1e9}] $v]
    }
    close $channel
    set final [expr {[dict get $figures carrier_mhz] * 1e6}]
    set channel [open [file join $work wake_frequency.dat] w]
    foreach pair [vco::cycle_frequency $times $vdiff] {
        lassign $pair t f
        puts $channel [format "%.4f %.5f" [expr {($t - $en_edge) * 1e9}] \
            [expr {100.0 * ($f - $final) / $final}]]
    }
    close $channel

    set settle [dict get $figures settle_ns]
    gnuplot [join [list \
        "set terminal pngcairo size 640,480 font 'Sans,10' noenhanced" \
        "set output '$output'" \
        "set multiplot layout 2,1" \
        "set grid" \
        "set xrange \[0:*\]" \
        "set arrow 1 from $settle, graph 0 to $settle, graph 1 nohead dashtype 2" \
        "set ylabel 'tank_p - tank_n (V)'" \
        "set title 'wake-up at $worst, settled at [format %.1f $settle] ns after en'" \
        "plot '[file join $work wake_tank.dat]' using 1:2 with lines linecolor rgb '#1f77b4' notitle" \
        "unset title" \
        "set xlabel 'time from en (ns)'" \
        "set ylabel 'frequency error (%)'" \
        "set yrange \[-1:1\]" \
        "set arrow 2 from graph 0, first 0.1 to graph 1, first 0.1 nohead dashtype 3" \
        "set arrow 3 from graph 0, first -0.1 to graph 1, first -0.1 nohead dashtype 3" \
        "plot '[file join $work wake_frequency.dat]' using 1:2 with lines linecolor rgb '#d62728' notitle" \
        "unset multiplot"] \n]
    puts "plot: wrote $output"
}

# Plot the terms of the phase-noise estimate at each corner
proc datasheet::phase_noise {runs output work} {
    variable corners
    set names {leeson_dbc fm_varactor_dbc fm_vgate_dbc fm_well_dbc fm_tail_dbc pn_1mhz_dbc}
    set channel [open [file join $work phase_noise.dat] w]
    puts $channel "term [join $corners { }]"
    foreach corner $corners {
        set log [file join [run_folder $runs pnoise $corner] post.log]
        puts "plot: reading $log"
        set terms($corner) [vco::figures_in $log $names]
    }
    set labels {leeson_dbc Leeson fm_varactor_dbc "varactor gates" fm_vgate_dbc vgate \
        fm_well_dbc "varactor well" fm_tail_dbc tail pn_1mhz_dbc total}
    foreach name $names {
        set row [list "\"[dict get $labels $name]\""]
        foreach corner $corners {
            lappend row [dict get $terms($corner) $name]
        }
        puts $channel [join $row " "]
    }
    close $channel
    gnuplot [join [list \
        "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced" \
        "set output '$output'" \
        "set ylabel 'at 1 MHz offset (dBc/Hz), estimate'" \
        "set xrange \[-0.5:[expr {[llength $names] - 0.5}]\]" \
        "set yrange \[-145:-105\]" \
        "set grid ytics" \
        "set key bottom right" \
        "set arrow from graph 0, first -110 to graph 1, first -110 nohead dashtype 2" \
        "plot '[file join $work phase_noise.dat]' using (\$0 - 0.15):2:xtic(1) with points pointtype 7 pointsize 1.2 linecolor rgb '#1f77b4' title columnheader(2), \
            '' using 0:3 with points pointtype 5 pointsize 1.2 linecolor rgb '#2ca02c' title columnheader(3), \
            '' using (\$0 + 0.15):4 with points pointtype 9 pointsize 1.4 linecolor rgb '#d62728' title columnheader(4)"] \n]
    puts "plot: wrote $output"
}

# Plot everything from one signoff run
proc datasheet::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh doc/plot_datasheet.tcl RUN_FOLDER OUTPUT_FOLDER"
    }
    lassign $argv runs output
    if {![file isdirectory [file join $runs spec]]} {
        error "datasheet: $runs holds no signoff run"
    }
    set work [file join $runs plots]
    file mkdir $work $output
    tuning $runs [file join $output datasheet_tuning.png] $work
    wakeup $runs [file join $output datasheet_wakeup.png] $work
    phase_noise $runs [file join $output datasheet_phase_noise.png] $work
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
