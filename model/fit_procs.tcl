# Duftank model fit procedures

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] tb vco_measure.tcl]
package provide model_fit 1.0

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

proc fit::fail {message} {
    set caller [namespace tail [lindex [info level -1] 0]]
    return -code error -errorcode FIT "fit::$caller: $message"
}

proc fit::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Netlists

# Names of the subcircuits that a netlist defines, in lower case
proc fit::subcircuits {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} [string tolower $text]] {
        lappend names $name
    }
    return $names
}

# Lines of the bench harness with $ROOT filled in, less the files of the cells that
# the netlist already holds. A file that mixes those cells with others cannot be split.
proc fit::harness {harness_path root netlist_text} {
    set given [subcircuits $netlist_text]
    if {[llength $given] == 0} {
        fail "the netlist defines no subcircuit"
    }
    set lines {}
    set dropped {}
    foreach line [split [measure::read_text $harness_path] \n] {
        set line [string map [list {$ROOT} $root {${ROOT}} $root] $line]
        if {![regexp -nocase {^\s*\.include\s+['"]?([^'"\s]+)} $line -> path]} {
            lappend lines $line
            continue
        }
        set defined [subcircuits [measure::read_text $path]]
        set held {}
        foreach name $defined {
            if {$name in $given} {
                lappend held $name
            }
        }
        if {[llength $held] == 0} {
            lappend lines $line
        } elseif {[llength $held] == [llength $defined]} {
            lappend dropped {*}$held
        } else {
            fail "$path defines [join $held {, }] of the netlist beside other subcircuits"
        }
    }
    return [dict create lines $lines dropped $dropped]
}

# Vtune schedule

# Give the PWL points and the plateaus of one run. The wake level holds from the
# start to wake_end, then each level of sequence holds for plateau seconds, reached
# by a ramp at its start.
proc fit::schedule {wake_level wake_end sequence plateau ramp} {
    foreach {name value} [list wake_end $wake_end plateau $plateau ramp $ramp] {
        measure::need_positive $name $value
    }
    if {$ramp >= $plateau / 2.0} {
        fail "the ramp of $ramp s takes half of a $plateau s plateau"
    }
    if {[llength $sequence] == 0 || [llength $sequence] % 2 != 0} {
        fail "the sequence is not pairs of level and role: '$sequence'"
    }
    set pwl [list 0 $wake_level $wake_end $wake_level]
    set plateaus [list [list wake $wake_level 0.0 [expr {double($wake_end)}]]]
    set start $wake_end
    foreach {level role} $sequence {
        measure::need_number level $level
        if {$role ni {fit check}} {
            fail "role must be fit or check: '$role'"
        }
        set end [expr {$start + $plateau}]
        lappend pwl [expr {$start + $ramp}] $level $end $level
        lappend plateaus [list $role $level [expr {$start + $ramp}] $end]
        set start $end
    }
    return [dict create pwl $pwl plateaus $plateaus end $start]
}

# Give the points as arguments of the pwl function of a B source
proc fit::pwl_text {points} {
    set words {}
    foreach {t v} $points {
        lappend words [format %.6g $t] [format %.6g $v]
    }
    return [join $words ", "]
}

# Frequency

# Keep the samples from t0 to t1
proc fit::slice {times values t0 t1} {
    set first [lsearch -sorted -real -bisect $times $t0]
    set last [lsearch -sorted -real -bisect $times $t1]
    if {$first < 0} {
        set first 0
    }
    return [list [lrange $times $first $last+1] [lrange $values $first $last+1]]
}

# Frequency (raw and corrected), amplitude and step over whole periods from t0 to t1
proc fit::window_figures {times vdiff t0 t1} {
    measure::need_interval $times $t0 $t1
    lassign [slice $times $vdiff $t0 $t1] times vdiff
    set raw [vco::mean_frequency $times $vdiff $t0 $t1]
    set step [vco::effective_step $times $t0 $t1]
    set amplitudes {}
    foreach cycle [measure::cycle_amplitude $times $vdiff] {
        lassign $cycle t amplitude
        if {$t >= $t0 && $t <= $t1} {
            lappend amplitudes $amplitude
        }
    }
    if {[llength $amplitudes] < 2} {
        fail "[llength $amplitudes] carrier cycles between $t0 and $t1, need 2"
    }
    set amplitude [expr {[tcl::mathop::+ {*}$amplitudes] / [llength $amplitudes]}]
    return [dict create raw $raw frequency [vco::trapezoid_corrected $raw $step] amplitude $amplitude step $step]
}

# Wake-up

# Time from t_ref to the first carrier cycle above a tenth of the settled amplitude,
# and to the last time that the frequency leaves 0.1 % or the amplitude 10 % of the
# settled values, over the run up to t_end
proc fit::wake {times vdiff t_ref t_end f_settled a_settled} {
    measure::need_positive f_settled $f_settled
    measure::need_positive a_settled $a_settled
    set inside_times {}
    set inside_values {}
    foreach t $times v $vdiff {
        if {$t <= $t_end} {
            lappend inside_times $t
            lappend inside_values $v
        }
    }
    lassign [vco::columns [vco::cycle_frequency $inside_times $inside_values]] f_times f_values
    lassign [vco::columns [measure::cycle_amplitude $inside_times $inside_values]] a_times a_values

    set start ""
    foreach t $a_times a $a_values {
        if {$t > $t_ref && $a > 0.1 * $a_settled} {
            set start [expr {$t - $t_ref}]
            break
        }
    }
    if {$start eq ""} {
        fail "no carrier cycle above a tenth of $a_settled V after $t_ref"
    }

    # Count the time up to the first cycle after t_ref as unsettled
    lassign [vco::after_time $f_times $f_values $t_ref] f_times f_values
    lassign [vco::after_time $a_times $a_values $t_ref] a_times a_values
    set f_settle [measure::settle_time [linsert $f_times 0 $t_ref] [linsert $f_values 0 0.0] \
        $f_settled 1e-3 $t_ref]
    set a_settle [measure::settle_time [linsert $a_times 0 $t_ref] [linsert $a_values 0 0.0] \
        $a_settled 0.1 $t_ref]
    return [dict create start $start wake [expr {max($f_settle, $a_settle)}] \
        frequency_settle $f_settle amplitude_settle $a_settle]
}

# Least squares

# Solve A x = b for a small square system by Gaussian elimination with pivoting
proc fit::solve {matrix vector} {
    set n [llength $vector]
    if {[llength $matrix] != $n} {
        fail "the matrix has [llength $matrix] rows for $n unknowns"
    }
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $n} {
            fail "a row has [llength $row] entries for $n unknowns"
        }
        set numbers {}
        foreach entry [concat $row $value] {
            measure::need_number entry $entry
            lappend numbers [expr {double($entry)}]
        }
        lappend rows $numbers
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set r [expr {$column + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $rows $r $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $r
            }
        }
        set scale 0.0
        foreach entry [lindex $rows $pivot] {
            set scale [expr {max($scale, abs($entry))}]
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            fail "the system is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $column} {
                continue
            }
            set factor [expr {[lindex $rows $r $column] / [lindex $rows $column $column]}]
            set updated {}
            foreach a [lindex $rows $r] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $r $updated
        }
    }
    set result {}
    for {set r 0} {$r < $n} {incr r} {
        lappend result [expr {[lindex $rows $r end] / [lindex $rows $r $r]}]
    }
    return $result
}

# Weighted least squares: minimise sum (w (row . x - target))^2
proc fit::least_squares {rows targets weights} {
    set count [llength $rows]
    if {$count != [llength $targets] || $count != [llength $weights]} {
        fail "rows, targets and weights differ in length"
    }
    set n [llength [lindex $rows 0]]
    if {$count < $n} {
        fail "$count points for $n unknowns"
    }
    set normal [lrepeat $n [lrepeat $n 0.0]]
    set right [lrepeat $n 0.0]
    foreach row $rows target $targets weight $weights {
        set w2 [expr {$weight * $weight}]
        for {set i 0} {$i < $n} {incr i} {
            set ri [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $w2 * $ri * $target}]
            for {set j 0} {$j < $n} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $w2 * $ri * [lindex $row $j]}]
            }
        }
    }
    return [solve $normal $right]
}

# Straight line through points, as {slope intercept}
proc fit::line {xs ys} {
    set rows {}
    set weights {}
    foreach x $xs {
        measure::need_number x $x
        lappend rows [list $x 1.0]
        lappend weights 1.0
    }
    foreach y $ys {
        measure::need_number y $y
    }
    return [least_squares $rows $ys $weights]
}

# Tank model

proc fit::varactor_share {vtune centre width} {
    return [expr {(1.0 + tanh(($vtune - $centre) / $width)) / 2.0}]
}

proc fit::capacitance {params code vtune} {
    dict with params {
        return [expr {$C_FIXED_F + $code * $C_STEP_F
            + $C_VARACTOR_F * [varactor_share $vtune $V_CENTRE_V $V_WIDTH_V]}]
    }
}

proc fit::frequency {params code vtune} {
    variable pi
    set c [capacitance $params $code $vtune]
    if {$c <= 0} {
        fail "capacitance $c F at code $code and $vtune V is not positive"
    }
    return [expr {1.0 / (2.0 * $pi * sqrt([dict get $params INDUCTANCE_H] * $c))}]
}

# Fit C0, Cstep and Cvar by least squares for a given centre and width, each point
# weighted by its own capacitance so the residuals are relative
proc fit::tank_linear {points inductance centre width} {
    variable pi
    set rows {}
    set targets {}
    set weights {}
    foreach point $points {
        lassign $point code vtune f
        set c [expr {1.0 / ((2.0 * $pi * $f) ** 2 * $inductance)}]
        lappend rows [list 1.0 $code [varactor_share $vtune $centre $width]]
        lappend targets $c
        lappend weights [expr {1.0 / $c}]
    }
    lassign [least_squares $rows $targets $weights] c0 step varactor
    set residual 0.0
    foreach row $rows target $targets weight $weights {
        lassign $row one code share
        set model [expr {$c0 + $code * $step + $varactor * $share}]
        set residual [expr {$residual + (($model - $target) * $weight) ** 2}]
    }
    return [list $residual [dict create INDUCTANCE_H $inductance C_FIXED_F $c0 C_STEP_F $step \
        C_VARACTOR_F $varactor V_CENTRE_V $centre V_WIDTH_V $width]]
}

# Fit the tank to points {code vtune frequency}: a grid over the centre and width of the
# tanh, then eight rounds of a finer grid about the best, each solving the linear terms
proc fit::tank {points inductance} {
    measure::need_positive inductance $inductance
    set codes {}
    set levels {}
    foreach point $points {
        if {[llength $point] != 3} {
            fail "a point is not code, Vtune and frequency: '$point'"
        }
        lassign $point code vtune f
        measure::need_count code $code 0
        measure::need_number vtune $vtune
        measure::need_positive frequency $f
        lappend codes $code
        lappend levels $vtune
    }
    if {[llength [lsort -unique $codes]] < 2 || [llength [lsort -unique $levels]] < 4} {
        fail "the points need two codes and four Vtune levels"
    }
    # A tanh that is flat over every level leaves the linear terms singular: skip it
    set best ""
    for {set centre 0.0} {$centre <= 2.6} {set centre [expr {$centre + 0.05}]} {
        for {set width 0.05} {$width <= 1.5} {set width [expr {$width + 0.05}]} {
            if {[catch {tank_linear $points $inductance $centre $width} trial]} {
                continue
            }
            if {$best eq "" || [lindex $trial 0] < [lindex $best 0]} {
                set best $trial
            }
        }
    }
    if {$best eq ""} {
        fail "no centre and width of the tanh fit the points"
    }
    set spacing 0.05
    for {set round 0} {$round < 8} {incr round} {
        set spacing [expr {$spacing / 2.0}]
        set centre0 [dict get [lindex $best 1] V_CENTRE_V]
        set width0 [dict get [lindex $best 1] V_WIDTH_V]
        foreach dc {-2 -1 0 1 2} {
            foreach dw {-2 -1 0 1 2} {
                set width [expr {$width0 + $dw * $spacing}]
                if {$width <= 0.01} {
                    continue
                }
                if {[catch {tank_linear $points $inductance [expr {$centre0 + $dc * $spacing}] \
                        $width} trial]} {
                    continue
                }
                if {[lindex $trial 0] < [lindex $best 0]} {
                    set best $trial
                }
            }
        }
    }
    return [lindex $best 1]
}

# Largest relative error, as {index error}, of pairs {model reference}
proc fit::worst_error {pairs} {
    if {[llength $pairs] == 0} {
        fail "no pairs"
    }
    set worst ""
    set index 0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail "not a model and a reference: '$pair'"
        }
        lassign $pair model reference
        measure::need_number model $model
        measure::need_positive reference $reference
        set error [expr {abs(double($model) - $reference) / $reference}]
        if {$worst eq "" || $error > [lindex $worst 1]} {
            set worst [list $index $error]
        }
        incr index
    }
    return $worst
}

# Parameter file

proc fit::params_text {params title} {
    set order {INDUCTANCE_H C_FIXED_F C_STEP_F C_VARACTOR_F V_CENTRE_V V_WIDTH_V AMPLITUDE_V
        AMPLITUDE_SLOPE_V_PER_HZ AMPLITUDE_REF_HZ START_NS WAKE_NS FLAG_TRIP_V}
    set lines {}
    foreach line $title {
        lappend lines "// $line"
    }
    foreach name $order {
        if {![dict exists $params $name]} {
            fail "no value for $name"
        }
        set value [dict get $params $name]
        measure::need_number $name $value
        lappend lines [format "localparam real %-24s = %.9e;" $name $value]
    }
    return "[join $lines \n]\n"
}

# Model output

# Read the "point" lines of the model bench into dicts, and check the count line
proc fit::model_points {text} {
    set points {}
    set count ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "point *" $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $fields] != 8} {
                fail "line '$line' has [llength $fields] fields, expected 8"
            }
            foreach field $fields {
                if {![measure::is_number $field]} {
                    fail "line '$line': '$field' is not a number"
                }
            }
            set point {}
            foreach name {code vtune clock_hz frequency_hz amplitude wake_ns count flag} field $fields {
                dict set point $name $field
            }
            lappend points $point
        } elseif {[regexp {^points = (\d+)$} $line -> count]} {
        } elseif {[regexp -nocase {error|fatal|warning} $line]} {
            fail "the model bench said '$line'"
        }
    }
    if {$count eq ""} {
        fail "no closing line 'points = N' from the model bench"
    }
    if {$count != [llength $points]} {
        fail "the model bench reported $count points and printed [llength $points]"
    }
    return $points
}

# Icarus

# Compile the model, the counter and the point bench against one parameter folder
proc fit::compile_model {root params_folder image} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not installed"
        }
    }
    set sources [list [file join $root model duftank_model.sv] \
        [file join $root model duftank_model_bench.sv] [file join $root rtl duftank_counter.sv]]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -I $params_folder -s duftank_model_bench \
            -o $image {*}$sources 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {![file isfile $image]} {
        fail "iverilog wrote no $image"
    }
}

# Run the point bench on a list of {code vtune} and read its points
proc fit::run_model {image points_path points args} {
    set lines {}
    foreach point $points {
        lassign $point code vtune
        lappend lines [format "%d %.4f" $code $vtune]
    }
    write_text $points_path "[join $lines \n]\n"
    if {[catch {exec vvp -n $image +points=$points_path {*}$args 2>@1} output]} {
        fail "vvp failed: $output"
    }
    set result [model_points $output]
    if {[llength $result] != [llength $points]} {
        fail "the model bench ran [llength $result] of [llength $points] points"
    }
    return $result
}
