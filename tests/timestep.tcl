#!/usr/bin/env tclsh
# Tuning bench timestep check

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb measure.tcl]

namespace eval timestep {
    variable limit_percent 0.01
    variable steps {step_5p 5p step_2p5 2.5p}
    variable running {}
}

# Read a tune.csv into a list of {code vtune frequency} rows
proc timestep::read_tune {path} {
    if {![file isfile $path]} {
        error "timestep: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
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

# Compare two tune.csv files point by point. Give the largest relative
# difference of each code in percent, with its Vtune, and the overall largest.
proc timestep::compare {reference_path fine_path} {
    set reference [read_tune $reference_path]
    set fine [read_tune $fine_path]
    if {[llength $reference] != [llength $fine]} {
        error "timestep: $reference_path has [llength $reference] points, $fine_path has [llength $fine]"
    }

    set codes [dict create]
    set overall 0.0
    set number 1
    foreach row $reference other $fine {
        incr number
        lassign $row code vtune frequency
        lassign $other other_code other_vtune other_frequency
        if {$code != $other_code || abs($vtune - $other_vtune) > 1e-9} {
            error "timestep: line $number differs in code or Vtune ($code, $vtune against $other_code, $other_vtune)"
        }
        set percent [expr {100.0 * abs($other_frequency - $frequency) / $frequency}]
        if {![dict exists $codes $code] || $percent > [lindex [dict get $codes $code] 0]} {
            dict set codes $code [list $percent $vtune]
        }
        set overall [expr {max($overall, $percent)}]
    }
    return [dict create codes $codes overall $overall]
}

proc timestep::within {overall {limit ""}} {
    variable limit_percent
    if {$limit eq ""} {
        set limit $limit_percent
    }
    return [expr {$overall <= $limit}]
}

proc timestep::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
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

# Find the deck and the post command of the tune bench in the sign-off configuration
proc timestep::tune_bench {config} {
    set text [read_text $config]
    set benches {}
    foreach chunk [split [regsub -all -line {^[ \t]*\[\[} $text "\x01\[\["] \x01] {
        if {![regexp {^\[\[bench\]\]} $chunk]} {
            continue
        }
        if {[regexp -line {^[ \t]*name[ \t]*=[ \t]*"tune"[ \t]*$} $chunk]} {
            lappend benches $chunk
        }
    }
    if {[llength $benches] != 1} {
        error "timestep: $config defines the tune bench [llength $benches] times, expected once"
    }
    set chunk [lindex $benches 0]
    if {![regexp -line {^[ \t]*deck[ \t]*=[ \t]*"([^"]+)"[ \t]*$} $chunk -> deck]
        || ![regexp -line {^[ \t]*post[ \t]*=[ \t]*"([^"]+)"[ \t]*$} $chunk -> post]} {
        error "timestep: the tune bench in $config has no deck or no post command"
    }
    return [list $deck $post]
}

# Write one run folder: the deck at the given step, its own harness and .spiceinit
proc timestep::prepare {folder deck_path step} {
    global root

    set deck [read_text $deck_path]
    set harness_path [file join $root tb harness.spice]
    set harness [string map [list {$ROOT} $root] [read_text $harness_path]]

    # Point the deck at the folder's harness and the PDK library
    set harness_include {$ROOT/tb/harness.spice}
    if {[string first $harness_include $deck] < 0} {
        error "timestep: $deck_path does not include $harness_include"
    }
    set deck [string map [list $harness_include [file join $folder harness.spice] {$ROOT} $root] $deck]

    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "timestep: no PDK library at $library"
    }
    set lib_lines [regexp -all -inline -line {^[ \t]*\.lib[ \t].*$} $deck]
    if {[llength $lib_lines] != 1} {
        error "timestep: $deck_path has [llength $lib_lines] .lib lines, expected 1"
    }
    set deck [string map [list [lindex $lib_lines 0] ".lib $library tt\n.options seed=1\n.temp 27"] $deck]

    # Set the step and the maximum step of the one transient
    set tran_lines [regexp -all -inline -line {^[ \t]*\.?tran\M.*$} $deck]
    if {[llength $tran_lines] != 1} {
        error "timestep: $deck_path has [llength $tran_lines] tran lines, expected exactly 1"
    }
    set pattern {^([ \t]*)tran[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$}
    if {![regexp -line $pattern $deck -> indent old_step stop start old_maximum]} {
        error "timestep: the tran line of $deck_path is not 'tran step stop start maximum': [string trim [lindex $tran_lines 0]]"
    }
    set deck [regsub -line $pattern $deck "\\1tran $step $stop $start $step"]

    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder harness.spice] $harness
    write_text [file join $folder run.sp] $deck

    # Refuse an include that is missing or still needs the project root
    foreach text [list $deck $harness] {
        foreach {line path} [regexp -all -inline -line {^[ \t]*\.include[ \t]+(\S+)} $text] {
            if {![file isfile $path]} {
                error "timestep: included file $path does not exist"
            }
            if {[string first {$ROOT} [read_text $path]] >= 0} {
                error "timestep: $path uses \$ROOT, which this script does not resolve"
            }
        }
    }

    # Use the simulator settings of the sign-off runs. The PDK models need the
    # hsa compatibility mode, and wrdata needs 10 digits to resolve the time axis.
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    say "[file tail $folder]: deck tran $old_step $stop $start $old_maximum, run at tran $step $stop $start $step"
}

# Start ngspice in a folder, copying its output into run.log
proc timestep::start {name folder} {
    variable running
    set here [pwd]
    cd $folder
    set pipe [open |[list /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b run.sp 2>@1] r]
    cd $here
    fconfigure $pipe -translation binary -blocking 0
    set log [open [file join $folder run.log] w]
    fconfigure $log -translation binary
    dict set running $name [dict create folder $folder pipe $pipe log $log \
        start [clock seconds] written {} status running message ""]
    fcopy $pipe $log -command [list timestep::finished $name]
    say "$name: ngspice started (pid [pid $pipe])"
}

proc timestep::finished {name args} {
    variable running
    set pipe [dict get $running $name pipe]
    close [dict get $running $name log]
    fconfigure $pipe -blocking 1
    set minutes [expr {([clock seconds] - [dict get $running $name start]) / 60.0}]
    if {[llength $args] > 1} {
        catch {close $pipe}
        dict set running $name status failed
        dict set running $name message "copying the ngspice output failed: [lindex $args 1]"
    } elseif {[catch {close $pipe} message]} {
        dict set running $name status failed
        dict set running $name message "ngspice failed ($message), see [dict get $running $name folder]/run.log"
    } else {
        dict set running $name status done
    }
    say [format "%s: ngspice %s after %.1f min" $name [dict get $running $name status] $minutes]
}

# Report each code as its wrdata file appears, and a heartbeat every 10 minutes
proc timestep::watch {tick} {
    variable running
    foreach name [dict keys $running] {
        if {[dict get $running $name status] ne "running"} {
            continue
        }
        set folder [dict get $running $name folder]
        set minutes [expr {([clock seconds] - [dict get $running $name start]) / 60.0}]
        set written [dict get $running $name written]
        foreach code {0 1 2 3} {
            if {$code ni $written && [file exists [file join $folder tune$code]]} {
                lappend written $code
                say [format "%s: code %d written after %.1f min" $name $code $minutes]
            }
        }
        dict set running $name written $written
        if {$tick % 10 == 0} {
            say [format "%s: running for %.0f min, codes written: %s" $name $minutes \
                [expr {[llength $written] > 0 ? [join $written {, }] : "none"}]]
        }
    }
    after 60000 [list timestep::watch [expr {$tick + 1}]]
}

proc timestep::all_stopped {} {
    variable running
    foreach name [dict keys $running] {
        if {[dict get $running $name status] eq "running"} {
            return 0
        }
    }
    return 1
}

proc timestep::cpu_seconds {folder} {
    set path [file join $folder cpu.txt]
    if {![file isfile $path]} {
        error "timestep: no CPU time in $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> user system]} {
        error "timestep: cannot read the CPU time in $path"
    }
    return [expr {$user + $system}]
}

# Run the post script of the tune bench in a folder
proc timestep::post {name folder post} {
    global root
    foreach code {0 1 2 3} {
        if {![file isfile [file join $folder tune$code]]} {
            error "timestep: $name wrote no tune$code"
        }
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_PROCESS) tt
    say "$name: running $post"
    set here [pwd]
    cd $root
    set status [catch {exec {*}$post 2>@1} output]
    cd $here
    write_text [file join $folder post.log] "$output\n"
    puts $output
    if {$status != 0} {
        error "timestep: the post script failed in $name"
    }
    if {![file isfile [file join $folder tune.csv]]} {
        error "timestep: the post script wrote no tune.csv in $name"
    }
}

proc timestep::main {argv} {
    global root
    variable steps
    variable running
    variable limit_percent

    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tests/timestep.tcl CONFIG"
        exit 2
    }
    set base [file join $root build timestep]
    set summary_path [file join $base summary.txt]
    set command [join [list tclsh $::argv0 {*}$argv]]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M:%S %Z"]
    file mkdir $base
    file delete $summary_path

    set status [catch {
        # Find the tools and the bench
        foreach tool {ngspice /usr/bin/time} {
            if {[auto_execok $tool] eq ""} {
                error "timestep: $tool is not installed"
            }
        }
        lassign [tune_bench [lindex $argv 0]] deck post
        set deck_path [file join $root $deck]

        # Write the run folders
        foreach {name step} $steps {
            prepare [file join $base $name] $deck_path $step
        }

        # Run both steps at once
        foreach {name step} $steps {
            start $name [file join $base $name]
        }
        after 60000 [list timestep::watch 1]
        while {![all_stopped]} {
            vwait timestep::running
        }
        set failures {}
        foreach {name step} $steps {
            if {[dict get $running $name status] ne "done"} {
                lappend failures "$name: [dict get $running $name message]"
            }
        }
        if {[llength $failures] > 0} {
            error "timestep: [join $failures {; }]"
        }

        # Measure both runs
        set cpu {}
        foreach {name step} $steps {
            set folder [file join $base $name]
            dict set cpu $name [cpu_seconds $folder]
            post $name $folder $post
        }

        # Compare the fine run with the deck step
        lassign [dict keys $steps] reference fine
        set result [compare [file join $base $reference tune.csv] [file join $base $fine tune.csv]]
        set report {}
        dict for {code worst} [dict get $result codes] {
            lassign $worst percent vtune
            lappend report [format "code %s: largest difference %.4f %% at Vtune %s V" $code $percent $vtune]
        }
        set overall [dict get $result overall]
        lappend report [format "overall: largest difference %.4f %%, limit %s %%" $overall $limit_percent]
        set passed [within $overall]
        lappend report "verdict: [expr {$passed ? "PASS, within" : "FAIL, over"}] $limit_percent %"
    } message]

    # Record the result, a failed run included
    set lines [list "Tuning bench timestep check" "date: $date" "command: $command"]
    if {$status != 0} {
        lappend lines "result: ERROR, $message"
        write_text $summary_path "[join $lines \n]\n"
        puts stderr "error: $message"
        exit 1
    }
    foreach {name step} $steps {
        lappend lines [format "%s: tran %s, %.0f CPU seconds" $name $step [dict get $cpu $name]]
    }
    lappend lines {*}$report
    write_text $summary_path "[join $lines \n]\n"
    foreach line $report {
        say $line
    }
    say "summary in $summary_path"
    exit [expr {$passed ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    timestep::main $argv
}
