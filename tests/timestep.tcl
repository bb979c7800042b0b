#!/usr/bin/env tclsh
# Time-step check of the tune and wake benches

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb vco_measure.tcl]

namespace eval timestep {
    variable frequency_limit 0.01
    # The wake-up time is read from a frequency taken cycle by cycle over four carrier
    # periods, so it cannot be resolved much finer than a period (0.41 ns). 1 % of the
    # 70 ns wake-up is under two periods.
    variable wakeup_limit 1.0
    variable default_reltol 1e-3
    variable parallel 2
    variable jobs {}
    variable order {}
    variable corner tt
    variable environment {SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27}
}

proc timestep::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc timestep::say {message} {
    puts "timestep: $message"
    flush stdout
}

# Numbers

# Read a SPICE number such as 3.5p or 250n
proc timestep::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?$} \
            $text -> mantissa suffix]} {
        error "timestep: '$text' is not a SPICE number"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Remove the trapezoidal bias from a frequency in MHz measured at a step in seconds
proc timestep::corrected {frequency step} {
    if {![measure::is_number $frequency] || $frequency <= 0} {
        error "timestep: frequency '$frequency' is not a positive number"
    }
    return [expr {[vco::trapezoid_corrected [expr {$frequency * 1e6}] $step] / 1e6}]
}

proc timestep::within {value limit} {
    return [expr {abs($value) <= $limit}]
}

# Tune runs

# Read a tune_raw.csv into a list of {code vtune frequency} rows
proc timestep::read_tune {path} {
    set lines {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[lindex $lines 0] ne "code,vtune_v,frequency_mhz"} {
        error "timestep: $path does not begin with the header code,vtune_v,frequency_mhz"
    }
    if {[llength $lines] < 2} {
        error "timestep: $path holds no data"
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 3} {
            error "timestep: $path line $number has [llength $fields] fields, expected 3"
        }
        lassign $fields code vtune frequency
        if {![string is integer -strict $code]} {
            error "timestep: $path line $number: code '$code' is not an integer"
        }
        if {![measure::is_number $vtune]} {
            error "timestep: $path line $number: Vtune '$vtune' is not a number"
        }
        if {![measure::is_number $frequency] || $frequency <= 0} {
            error "timestep: $path line $number: frequency '$frequency' is not a positive number"
        }
        lappend rows [list $code $vtune $frequency]
    }
    return $rows
}

# Give {vtune step} for every Vtune plateau of a tune wrdata file, over the window that
# the tune post script measures (the last 12 ns of the plateau)
proc timestep::plateau_steps {path} {
    set data [measure::read_wrdata $path]
    foreach name {time vtune_step} {
        if {![dict exists $data $name]} {
            error "timestep: $path has no column $name"
        }
    }
    set times [dict get $data time]
    set result {}
    foreach plateau [vco::plateaus $times [dict get $data vtune_step] 25e-9] {
        lassign $plateau start end level
        lappend result $level [vco::effective_step $times [expr {$end - 12.5e-9}] [expr {$end - 0.5e-9}]]
    }
    if {[llength $result] == 0} {
        error "timestep: $path has no Vtune plateau of 25 ns"
    }
    return $result
}

# Read a tune run folder into {code vtune frequency step} rows
proc timestep::tune_run {folder} {
    set steps [dict create]
    set rows {}
    foreach row [read_tune [file join $folder tune_raw.csv]] {
        lassign $row code vtune frequency
        if {![dict exists $steps $code]} {
            dict set steps $code [plateau_steps [file join $folder tune$code]]
        }
        set step ""
        foreach {level h} [dict get $steps $code] {
            if {abs($level - $vtune) < 1e-6} {
                set step $h
                break
            }
        }
        if {$step eq ""} {
            error "timestep: [file join $folder tune$code] has no plateau at Vtune $vtune V"
        }
        lappend rows [list $code $vtune $frequency $step]
    }
    return $rows
}

# Compare two tune runs point by point with the trapezoidal bias removed. Give the
# largest difference of each code in percent with its Vtune, the largest overall and the
# largest raw difference. Each keeps its sign, fine against reference.
proc timestep::compare_tune {reference fine} {
    if {[llength $reference] == 0 || [llength $reference] != [llength $fine]} {
        error "timestep: the runs hold [llength $reference] and [llength $fine] points"
    }
    set codes [dict create]
    set overall 0.0
    set raw 0.0
    set number 0
    foreach row $reference other $fine {
        incr number
        if {[llength $row] != 4 || [llength $other] != 4} {
            error "timestep: point $number is not {code vtune frequency step}"
        }
        lassign $row code vtune frequency step
        lassign $other other_code other_vtune other_frequency other_step
        if {$code != $other_code || abs($vtune - $other_vtune) > 1e-9} {
            error "timestep: point $number differs in code or Vtune ($code, $vtune against $other_code, $other_vtune)"
        }
        set percent [expr {100.0 * ([corrected $other_frequency $other_step] \
            / [corrected $frequency $step] - 1.0)}]
        set raw_percent [expr {100.0 * ($other_frequency / $frequency - 1.0)}]
        if {![dict exists $codes $code] || abs($percent) > abs([lindex [dict get $codes $code] 0])} {
            dict set codes $code [list $percent $vtune]
        }
        if {abs($percent) > abs($overall)} {
            set overall $percent
        }
        if {abs($raw_percent) > abs($raw)} {
            set raw $raw_percent
        }
    }
    return [dict create codes $codes overall $overall raw $raw]
}

# Wake runs

# Read a wake run folder: wake-up time, settled carrier, and the effective step over the
# last ref period, 31.25 ns, where the wake post script takes its final frequency
proc timestep::wake_run {folder} {
    set result [vco::figures_in [file join $folder post.log] {settle_ns carrier_mhz}]
    set data [measure::read_wrdata [file join $folder wake.txt]]
    set times [dict get $data time]
    set end [lindex $times end]
    dict set result step [vco::effective_step $times [expr {$end - 31.25e-9}] $end]
    return $result
}

# Compare the wake-up time and the settled carrier of two wake runs, in percent
proc timestep::compare_wake {reference fine} {
    foreach run [list $reference $fine] {
        foreach name {settle_ns carrier_mhz step} {
            if {![dict exists $run $name] || ![measure::is_number [dict get $run $name]]} {
                error "timestep: a wake run has no number for $name"
            }
        }
        if {[dict get $run settle_ns] <= 0} {
            error "timestep: wake-up time [dict get $run settle_ns] ns is not positive"
        }
    }
    set settle [dict get $reference settle_ns]
    set frequency [dict get $reference carrier_mhz]
    set other_frequency [dict get $fine carrier_mhz]
    set settle_percent [expr {100.0 * ([dict get $fine settle_ns] / $settle - 1.0)}]
    set frequency_percent [expr {100.0 * ([corrected $other_frequency [dict get $fine step]] \
        / [corrected $frequency [dict get $reference step]] - 1.0)}]
    set raw_percent [expr {100.0 * ($other_frequency / $frequency - 1.0)}]
    return [dict create settle $settle_percent frequency $frequency_percent raw $raw_percent]
}

# Decks

# Give the maximum step of the one transient of a deck, in seconds
proc timestep::tran_step {text} {
    set lines [regexp -all -inline -line {^[ \t]*\.?tran\M.*$} $text]
    if {[llength $lines] != 1} {
        error "timestep: the deck has [llength $lines] tran lines, expected 1"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $fields] != 5} {
        error "timestep: the tran line is not 'tran step stop start maximum': [string trim [lindex $lines 0]]"
    }
    foreach field [lrange $fields 1 end] {
        spice_number $field
    }
    return [spice_number [lindex $fields 4]]
}

# Set the step and the maximum step of the one transient of a deck
proc timestep::set_tran {text step} {
    tran_step $text
    set pattern {^([ \t]*\.?tran)[ \t]+\S+[ \t]+(\S+)[ \t]+(\S+)[ \t]+\S+[ \t]*$}
    return [regsub -line $pattern $text "\\1 $step \\2 \\3 $step"]
}

# Give the reltol that a deck sets, or the ngspice default
proc timestep::deck_reltol {text} {
    variable default_reltol
    set value $default_reltol
    foreach line [split $text \n] {
        if {[regexp {^[ \t]*\*} $line] || ![regexp -nocase {reltol} $line]} {
            continue
        }
        if {![regexp -nocase {^[ \t]*\.options?[ \t].*\mreltol[ \t]*=[ \t]*([^ \t]+)} $line -> value]} {
            error "timestep: cannot read reltol from '[string trim $line]'"
        }
        spice_number $value
    }
    return $value
}

# Set reltol in the deck's option lines, or add one under the title line
proc timestep::set_reltol {text value} {
    deck_reltol $text
    set pattern {^([ \t]*\.options?[ \t].*\mreltol[ \t]*=[ \t]*)[^ \t]+}
    if {[regexp -nocase -line $pattern $text]} {
        return [regsub -all -nocase -line $pattern $text "\\1$value"]
    }
    set first [string first \n $text]
    if {$first < 0} {
        error "timestep: the deck is a single line"
    }
    return "[string range $text 0 $first].options reltol=$value\n[string range $text $first+1 end]"
}

# Write a copy of a prepared run folder, its deck at the given step and reltol
proc timestep::copy_run {source spiceinit target step reltol} {
    set deck [set_tran [measure::read_text [file join $source run.sp]] $step]
    if {$reltol ne ""} {
        set deck [set_reltol $deck $reltol]
    }
    if {![file isfile $spiceinit]} {
        error "timestep: no file $spiceinit"
    }

    file delete -force $target
    file mkdir $target
    foreach {line keyword path} [regexp -all -inline -nocase -line \
            {^[ \t]*\.(include|inc|lib)[ \t]+"?([^" \t]+)} $deck] {
        if {[file pathtype $path] eq "absolute"} {
            if {![file isfile $path]} {
                error "timestep: the deck includes $path, which does not exist"
            }
            continue
        }
        set from [file join $source $path]
        if {![file isfile $from]} {
            error "timestep: the deck includes $path, which is not in $source"
        }
        file mkdir [file dirname [file join $target $path]]
        file copy -force $from [file join $target $path]
    }
    file copy -force $spiceinit [file join $target .spiceinit]
    write_text [file join $target run.sp] $deck
}

# Fail a run whose ngspice log holds an error
proc timestep::check_log {path} {
    set text [measure::read_text $path]
    set found [regexp -all -inline -nocase -line \
        {^[ \t]*(?:error|fatal)\M.*$|^.*(?:simulation\(s\) aborted|timestep too small).*$} $text]
    if {[llength $found] > 0} {
        error "timestep: $path reports '[string trim [lindex $found 0]]'"
    }
}

# Runs

# Find the post command of a bench in the sign-off configuration
proc timestep::bench_post {config name} {
    set text [measure::read_text $config]
    set found {}
    foreach chunk [split [regsub -all -line {^[ \t]*\[\[} $text "\x01\[\["] \x01] {
        if {[regexp {^\[\[bench\]\]} $chunk]
                && [regexp -line "^\[ \t\]*name\[ \t\]*=\[ \t\]*\"$name\"\[ \t\]*$" $chunk]} {
            lappend found $chunk
        }
    }
    if {[llength $found] != 1} {
        error "timestep: $config defines the $name bench [llength $found] times, expected once"
    }
    if {![regexp -line {^[ \t]*post[ \t]*=[ \t]*"([^"]+)"[ \t]*$} [lindex $found 0] -> post]} {
        error "timestep: the $name bench in $config has no post command"
    }
    return $post
}

# Add a run: from signoff sim when source is empty, else a copy of the source run's deck
# at its step or half of it, and at its reltol or a tenth of it
proc timestep::add_job {name bench {source ""} {step same} {reltol same}} {
    variable jobs
    variable order
    dict set jobs $name [dict create bench $bench source $source step_rule $step \
        reltol_rule $reltol status waiting message "" folder "" exit 0]
    lappend order $name
}

proc timestep::job {name key} {
    variable jobs
    return [dict get $jobs $name $key]
}

proc timestep::set_job {name key value} {
    variable jobs
    dict set jobs $name $key $value
}

proc timestep::start {name} {
    variable base
    variable config
    variable signoff
    variable corner
    set bench [job $name bench]
    set source [job $name source]
    set cpu_path [file join $base $name.cpu]
    file delete $cpu_path

    if {$source eq ""} {
        set out [file join $base $name]
        file delete -force $out
        set_job $name folder [file join $out spec $bench $corner]
        set_job $name spiceinit [file join $out spice .spiceinit]
        set log_path [file join $base $name.log]
        set here $::root
        set command [list /usr/bin/time -f "%U %S" -o $cpu_path $signoff sim $config $bench \
            --corner $corner --samples 0 --out $out]
    } else {
        set folder [file join $base $name]
        set deck [measure::read_text [file join [job $source folder] run.sp]]
        set step [tran_step $deck]
        if {[job $name step_rule] eq "half"} {
            set step [expr {$step / 2.0}]
        }
        set reltol ""
        if {[job $name reltol_rule] eq "tenth"} {
            set reltol [format %g [expr {[spice_number [deck_reltol $deck]] / 10.0}]]
        }
        copy_run [job $source folder] [job $source spiceinit] $folder \
            [format %gp [expr {$step * 1e12}]] $reltol
        set_job $name folder $folder
        set log_path [file join $folder run.log]
        set here $folder
        set command [list /usr/bin/time -f "%U %S" -o $cpu_path ngspice -b run.sp]
    }

    set previous [pwd]
    cd $here
    set pipe [open |[list {*}$command 2>@1] r]
    cd $previous
    fconfigure $pipe -translation binary -blocking 0
    set log [open $log_path w]
    fconfigure $log -translation binary
    set_job $name pipe $pipe
    set_job $name log $log
    set_job $name start [clock seconds]
    set_job $name written {}
    set_job $name status running
    fcopy $pipe $log -command [list timestep::finished $name]
    say "$name: [expr {$source eq "" ? "signoff sim $bench" : "ngspice"}] started in $here (pid [pid $pipe])"
}

proc timestep::finished {name args} {
    set pipe [job $name pipe]
    close [job $name log]
    fconfigure $pipe -blocking 1
    set minutes [expr {([clock seconds] - [job $name start]) / 60.0}]
    set status done
    if {[llength $args] > 1} {
        catch {close $pipe}
        set status failed
        set_job $name message "copying the output failed: [lindex $args 1]"
    } elseif {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {[job $name source] eq "" && [string is integer -strict $code]} {
            # signoff sim also exits non-zero for a row that is missed, such as one on the
            # pending list, so its run is judged by what it leaves in the run folder
            set_job $name exit $code
        } else {
            set status failed
            set_job $name message "ngspice failed ($message), see [job $name folder]/run.log"
        }
    }
    set_job $name status $status
    say [format "%s: %s after %.1f min" $name $status $minutes]
    schedule
}

# Start every run whose source is done, two at a time
proc timestep::schedule {} {
    variable order
    variable parallel
    variable changed
    set running 0
    foreach name $order {
        if {[job $name status] eq "running"} {
            incr running
        }
    }
    foreach name $order {
        if {[job $name status] ne "waiting" || $running >= $parallel} {
            continue
        }
        set source [job $name source]
        if {$source ne "" && [job $source status] in {waiting running}} {
            continue
        }
        if {$source ne "" && [job $source status] ne "done"} {
            set_job $name status failed
            set_job $name message "its source run $source failed"
            say "$name: not run, $source failed"
            continue
        }
        if {[catch {start $name} message]} {
            set message [regsub {^timestep: } $message ""]
            set_job $name status failed
            set_job $name message $message
            say "$name: $message"
            continue
        }
        incr running
    }
    set changed [clock seconds]
}

# Report each output file as it appears, and a heartbeat every 10 minutes
proc timestep::watch {tick} {
    variable order
    foreach name $order {
        if {[job $name status] ne "running"} {
            continue
        }
        set minutes [expr {([clock seconds] - [job $name start]) / 60.0}]
        set written [job $name written]
        set outputs [expr {[job $name bench] eq "tune" ? {tune0 tune1 tune2 tune3} : {wake.txt}}]
        foreach output $outputs {
            if {$output ni $written && [file exists [file join [job $name folder] $output]]} {
                lappend written $output
                say [format "%s: %s written after %.1f min" $name $output $minutes]
            }
        }
        set_job $name written $written
        if {$tick % 10 == 0} {
            say [format "%s: running for %.0f min" $name $minutes]
        }
    }
    after 60000 [list timestep::watch [expr {$tick + 1}]]
}

proc timestep::unfinished {} {
    variable order
    set count 0
    foreach name $order {
        if {[job $name status] in {waiting running}} {
            incr count
        }
    }
    return $count
}

proc timestep::cpu_seconds {name} {
    variable base
    set lines [split [string trim [measure::read_text [file join $base $name.cpu]]] \n]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> user system]} {
        error "timestep: cannot read the CPU time of $name"
    }
    return [expr {$user + $system}]
}

# Run the bench's post script in a copied run folder
proc timestep::post {name command} {
    variable environment
    set folder [job $name folder]
    dict for {key value} $environment {
        set ::env($key) $value
    }
    set ::env(SIGNOFF_DIR) $folder
    say "$name: running $command"
    set previous [pwd]
    cd $::root
    set status [catch {exec {*}$command 2>@1} output]
    cd $previous
    write_text [file join $folder post.log] "$output\n"
    if {$status != 0} {
        error "timestep: the post script failed in $name, see $folder/post.log"
    }
}

# Summary

proc timestep::percent {value} {
    return [format %+.4f $value]
}

proc timestep::verdict {value limit} {
    return [expr {[within $value $limit] ? "within" : "OVER"}]
}

proc timestep::step_range {rows} {
    set steps [lmap row $rows {expr {[lindex $row 3] * 1e12}}]
    set low [tcl::mathfunc::min {*}$steps]
    set high [tcl::mathfunc::max {*}$steps]
    if {$high - $low < 0.0005} {
        return [format "%.3f ps" $high]
    }
    return [format "%.3f to %.3f ps" $low $high]
}

proc timestep::tune_lines {title result limit} {
    set lines {}
    dict for {code worst} [dict get $result codes] {
        lassign $worst value vtune
        lappend lines [format "%s, code %s: largest corrected difference %s %% at Vtune %s V" \
            $title $code [percent $value] $vtune]
    }
    set overall [dict get $result overall]
    lappend lines [format "%s: largest corrected difference %s %% (raw %s %%), limit %s %%, %s" \
        $title [percent $overall] [percent [dict get $result raw]] $limit [verdict $overall $limit]]
    return $lines
}

# Measure a finished run, after the post script for a copy
proc timestep::measure_run {name post} {
    variable base
    set folder [job $name folder]
    check_log [file join $folder run.log]
    if {[job $name source] ne ""} {
        post $name $post
    } elseif {[job $name exit] != 0} {
        say "$name: signoff sim exited with [job $name exit], see [file join $base $name.log]"
    }
    set deck [measure::read_text [file join $folder run.sp]]
    set_job $name max_step [tran_step $deck]
    set_job $name deck_reltol [deck_reltol $deck]
    set_job $name cpu [cpu_seconds $name]
    say "$name: reading the run"
    if {[job $name bench] eq "tune"} {
        set result [tune_run $folder]
        set largest [tcl::mathfunc::max {*}[lmap row $result {lindex $row 3}]]
    } else {
        set result [wake_run $folder]
        set largest [dict get $result step]
    }

    # Refuse a run whose time axis does not follow its deck
    if {$largest > 1.001 * [job $name max_step]} {
        error [format "the effective step %.3f ps is over the maximum step %g ps" \
            [expr {$largest * 1e12}] [expr {[job $name max_step] * 1e12}]]
    }
    set_job $name result $result
}

proc timestep::run_line {name} {
    set result [job $name result]
    if {[job $name bench] eq "tune"} {
        set effective [step_range $result]
    } else {
        set effective [format "%.3f ps" [expr {[dict get $result step] * 1e12}]]
    }
    set source [job $name source]
    return [format "%s: %s, maximum step %g ps, reltol %s, effective step %s, %.0f CPU s%s" $name \
        [expr {$source eq "" ? "signoff sim [job $name bench]" : "ngspice on a copy of $source"}] \
        [expr {[job $name max_step] * 1e12}] [job $name deck_reltol] $effective [job $name cpu] \
        [expr {[job $name exit] != 0 ? ", signoff sim exited with [job $name exit]" : ""}]]
}

# Compare two runs, giving whether they are within the limits and the summary lines
proc timestep::compare_lines {kind reference fine} {
    variable frequency_limit
    variable wakeup_limit
    set first [job $reference result]
    set second [job $fine result]
    switch $kind {
        tune_step - tune_reltol {
            if {$kind eq "tune_step"} {
                set title [format "tune, %g ps against %g ps" [expr {[job $reference max_step] * 1e12}] \
                    [expr {[job $fine max_step] * 1e12}]]
            } else {
                set title [format "tune, reltol %s against %s at %g ps" [job $reference deck_reltol] \
                    [job $fine deck_reltol] [expr {[job $fine max_step] * 1e12}]]
            }
            set result [compare_tune $first $second]
            set passed [within [dict get $result overall] $frequency_limit]
            return [list $passed [tune_lines $title $result $frequency_limit]]
        }
        wake_step {
            set title [format "wake, %g ps against %g ps" [expr {[job $reference max_step] * 1e12}] \
                [expr {[job $fine max_step] * 1e12}]]
            set result [compare_wake $first $second]
            set settle [dict get $result settle]
            set frequency [dict get $result frequency]
            set lines [list [format "%s: wake-up %.2f ns against %.2f ns, difference %s %%, limit %s %%, %s" \
                $title [dict get $first settle_ns] [dict get $second settle_ns] [percent $settle] \
                $wakeup_limit [verdict $settle $wakeup_limit]]]
            lappend lines [format "%s: settled carrier %.3f MHz against %.3f MHz corrected,\
                difference %s %% (raw %s %%), limit %s %%, %s" $title \
                [corrected [dict get $first carrier_mhz] [dict get $first step]] \
                [corrected [dict get $second carrier_mhz] [dict get $second step]] \
                [percent $frequency] [percent [dict get $result raw]] $frequency_limit \
                [verdict $frequency $frequency_limit]]
            set passed [expr {[within $settle $wakeup_limit] && [within $frequency $frequency_limit]}]
            return [list $passed $lines]
        }
    }
    error "timestep: no comparison named $kind"
}

proc timestep::main {argv} {
    global root
    variable base
    variable config
    variable signoff
    variable order

    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tests/timestep.tcl CONFIG ?SIGNOFF?"
        exit 2
    }
    set config [file normalize [lindex $argv 0]]
    set signoff [expr {[llength $argv] == 2 ? [lindex $argv 1] : "signoff"}]
    set base [file join $root build timestep]
    set summary_path [file join $base summary.txt]
    set command [join [list tclsh $::argv0 {*}$argv]]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"]
    file mkdir $base
    file delete $summary_path
    set lines [list "Time-step check of the tune and wake benches at tt" "date: $date" \
        "command: $command" "view: extracted core, other blocks schematic"]

    set status [catch {
        # Check the tools and the benches
        foreach tool [list ngspice /usr/bin/time $signoff] {
            if {[auto_execok $tool] eq ""} {
                error "timestep: $tool is not installed"
            }
        }
        set posts [dict create tune [bench_post $config tune] wake [bench_post $config wake]]

        # Run each bench at its own step through signoff, then copies of its deck
        add_job tune_reference tune
        add_job wake_reference wake
        add_job wake_half wake wake_reference half
        add_job tune_half tune tune_reference half
        add_job tune_reltol tune tune_reference same tenth
        after 60000 [list timestep::watch 1]
        schedule
        while {[unfinished] > 0} {
            vwait timestep::changed
        }

        # Measure every run that finished
        set measured {}
        foreach name $order {
            if {[job $name status] ne "done"} {
                lappend lines "$name: ERROR, [job $name message]"
                continue
            }
            if {[catch {measure_run $name [dict get $posts [job $name bench]]} message]} {
                set message [regsub {^timestep: } $message ""]
                lappend lines "$name: ERROR, $message"
                say "$name: $message"
                continue
            }
            lappend lines [run_line $name]
            lappend measured $name
        }

        # Compare the runs
        set passed 1
        foreach {kind reference fine} {
            tune_step tune_reference tune_half
            tune_reltol tune_reference tune_reltol
            wake_step wake_reference wake_half
        } {
            if {$reference ni $measured || $fine ni $measured} {
                lappend lines "$kind: not compared, a run is missing"
                set passed 0
                continue
            }
            if {[catch {compare_lines $kind $reference $fine} found]} {
                lappend lines "$kind: ERROR, [regsub {^timestep: } $found ""]"
                set passed 0
                continue
            }
            lassign $found within_limits compared
            lappend lines {*}$compared
            set passed [expr {$passed && $within_limits}]
        }
        lappend lines "verdict: [expr {$passed ? "PASS" : "FAIL"}]"
    } message]

    # Record the result, a failed run included
    if {$status != 0} {
        lappend lines "result: ERROR, $message"
        write_text $summary_path "[join $lines \n]\n"
        puts stderr "error: $message"
        exit 1
    }
    write_text $summary_path "[join $lines \n]\n"
    foreach line [lrange $lines 1 end] {
        say $line
    }
    say "summary in $summary_path"
    exit [expr {$passed ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    timestep::main $argv
}
