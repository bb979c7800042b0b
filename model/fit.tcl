# Duftank model fit

source [file join [file dirname [file normalize [info script]]] fit_procs.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [vco::environment SIGNOFF_DIR]
set header [vco::environment SIGNOFF_HEADER]
set netlist [vco::environment SIGNOFF_NETLIST]
set corner [vco::environment SIGNOFF_CORNER]
set vdd [vco::environment SIGNOFF_VDD]
cd $folder

# Run plan
# A maximum step near 10 ps keeps the four runs inside the bench's CPU budget. Its
# trapezoidal bias, about 0.2 %, is removed from every plateau's frequency, which
# then agrees with a 5 ps run within 10 ppm. At exactly 10 ps ngspice stopped with
# "Timestep too small" on a ref edge and on a corner of a PWL Vtune source, so the
# step is 9.7 ps, the print step 1 ps, and Vtune comes from a B source, which sets
# no breakpoints.
set step 9.7e-12
set en_at 5e-9
set wake_level 0.9
set wake_end 70e-9
set plateau 10e-9
set ramp 0.5e-9
set window 5e-9
set sequence {
    0.2 fit  0.5 check  0.9 check  1.0 fit  1.1 check
    1.2 fit  1.3 check  1.4 fit  1.5 check  1.6 fit
}
set codes {0 1 2 3}
set inductance 3e-9
set vthr 0.15
set amplitude_ref 2.442e9
set window_ns 500.0
set reference_code 2

set plan [fit::schedule $wake_level $wake_end $sequence $plateau $ramp]
set stop [dict get $plan end]

# Write the harness without the cells that signoff supplies
set harness [fit::harness [file join $root tb harness.spice] $root [measure::read_text $netlist]]
fit::write_text harness.spice "[join [dict get $harness lines] \n]\n"
puts "model: cells from signoff: [join [dict get $harness dropped] {, }]"

# Write one deck a code
proc code_deck {code} {
    global header netlist step en_at plan stop vthr
    set en_ns [expr {$en_at * 1e9}]
    set stop_ns [format %.6g [expr {$stop * 1e9}]]
    set step_ps [format %.6g [expr {$step * 1e12}]]
    return [string map [list @CODE@ $code @HEADER@ $header @NETLIST@ $netlist \
        @BIT0@ [expr {$code % 2}] @BIT1@ [expr {$code / 2}] @VTHR@ $vthr @EN@ $en_ns \
        @PWL@ [fit::pwl_text [dict get $plan pwl]] @STOP@ $stop_ns @STEP@ $step_ps] {* Duftank model fit, code @CODE@
.include @HEADER@
.include @NETLIST@
.include harness.spice
.param band0=@BIT0@ band1=@BIT1@ vthr=@VTHR@
.options num_threads=1 klu

* enable, test mode, bank code and Vtune
ven en_source 0 pulse(0 {vdd} @EN@n 100p 100p 2u 4u)
vtest test_source 0 0
vband0 band0_source 0 {band0*vdd}
vband1 band1_source 0 {band1*vdd}
bvtune vtune_source 0 v = pwl(time, @PWL@)

* bias current drawn from the pin, started with en
ibias ibias 0 pulse(0 100u @EN@n 1n 1n 2u 4u)

.control
save v(tank_p) v(tank_n) v(en) v(vtune_source)
tran 1p @STOP@n 0 @STEP@p
let vdiff = v(tank_p) - v(tank_n)
let common = (v(tank_p) + v(tank_n)) / 2
let vtune_step = v(vtune_source)
let en_pin = v(en)
set wr_singlescale
set wr_vecnames
wrdata code@CODE@.txt vdiff common vtune_step en_pin
.endc
.end
}]
}

# Write the detector deck: no carrier, 1.4 V, then six halvings of the bracket
proc detector_deck {common frequency} {
    global header netlist root vthr
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VTHR@ $vthr \
        @COMMON@ [format %.4f $common] @FREQUENCY@ [format %.6g $frequency]] {* Duftank model fit, detector trip
.include @HEADER@
.include @NETLIST@
.include @ROOT@/tb/logic_load.spice
.param amplitude=0
.csparam supply={vdd}
.options num_threads=1 klu

vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 18n 0 18.1n {vdd})
ren en_source en 1k
vref ref_source 0 pulse(0 {vdd} 1n 0.5n 0.5n 15.125n 31.25n)
rref ref_source ref 100
vthr thr_source 0 @VTHR@
rthr thr_source vthr 10k

* carrier at the tank's own common mode and frequency, decisions at 32.25, 63.5 and 94.75 ns
vcarrier_p tank_p 0 sin(@COMMON@ {amplitude / 2} @FREQUENCY@ 18n)
vcarrier_n tank_n 0 sin(@COMMON@ {-amplitude / 2} @FREQUENCY@ 18n)
* run with en, as in test mode, so the comparator decides
xdetector tank_p tank_n vthr ref en en flag vdd 0 duftank_detector
xload_flag flag vdd 0 logic_input

.control
save v(flag)
setplot const
let trial = 0
let low = 0
let high = 1.4
let level = 0
while trial lt 8
  if trial eq 0
    let const.level = 0
  end
  if trial eq 1
    let const.level = 1.4
  end
  if trial gt 1
    let const.level = (low + high) / 2
  end
  alterparam amplitude = $&level
  reset
  tran 20p 98.5n 0 20p
  let flag_end = -1
  meas tran flag_end find v(flag) at=98n
  echo "trial $&trial $&level $&flag_end"
  if trial gt 1
    if flag_end gt (supply / 2)
      let const.high = level
    else
      let const.low = level
    end
  end
  setplot const
  let const.trial = trial + 1
end
.endc
.end
}]
}

# Run decks side by side, one ngspice thread each, and fail if any run fails
proc pass_output {name channel} {
    global logs running failures
    while {[gets $channel line] >= 0} {
        puts $logs($name) $line
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: ngspice exited with an error"
    }
    close $logs($name)
    set text [measure::read_text $name.log]
    foreach pattern {{Timestep too small} {aborted} {^Error} {simulation interrupted}} {
        if {[regexp -line -nocase $pattern $text]} {
            lappend failures "$name: ngspice log matches '$pattern'"
        }
    }
    puts "model: $name finished"
    incr running -1
}

proc run_decks {names} {
    global logs running failures
    if {[auto_execok ngspice] eq ""} {
        error "model: ngspice is not installed"
    }
    set failures {}
    set running 0
    foreach name $names {
        set logs($name) [open $name.log w]
        set channel [open |[list ngspice -b $name.sp 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list pass_output $name $channel]
        incr running
        puts "model: $name started"
    }
    flush stdout
    while {$running > 0} {
        vwait running
    }
    if {[llength $failures] > 0} {
        error "model: [join $failures {; }]"
    }
}

# Transistor runs of the whole macro, one a code
set names {}
foreach code $codes {
    fit::write_text code$code.sp [code_deck $code]
    lappend names code$code
}
puts "model: $corner, [llength $codes] codes from power-down to [format %.0f [expr {$stop * 1e9}]] ns"
run_decks $names

# Measure every plateau
set fit_points {}
set check_points {}
set rows [list "code,vtune_v,role,frequency_hz,raw_frequency_hz,amplitude_v,step_ps"]
foreach code $codes {
    puts "model: reading code$code.txt"
    set data [measure::read_wrdata code$code.txt]
    set times [dict get $data time]
    if {[lindex $times end] < $stop - $step} {
        error "model: code $code ends at [lindex $times end] s, before $stop s"
    }
    set vdiff [dict get $data vdiff]
    set levels [dict get $data vtune_step]
    set en_edge [lindex [measure::crossings $times [dict get $data en_pin] [expr {$vdd / 2.0}] rise] 0]
    if {$en_edge eq ""} {
        error "model: code $code has no en edge"
    }

    set settled ""
    foreach entry [lrange [dict get $plan plateaus] 1 end] {
        lassign $entry role level start end
        set t0 [expr {$end - $window}]
        set t1 [expr {$end - 0.25e-9}]
        set applied [measure::mean_between $times $levels $t0 $t1]
        if {abs($applied - $level) > 1e-3} {
            error "model: code $code reads Vtune $applied V on its $level V plateau"
        }
        set figures [fit::window_figures $times $vdiff $t0 $t1]
        set point [list $code $level [dict get $figures frequency] [dict get $figures amplitude]]
        if {$role eq "fit"} {
            lappend fit_points $point
        } else {
            lappend check_points $point
        }
        if {$level == $wake_level} {
            set settled $figures
            set common($code) [measure::mean_between $times [dict get $data common] $t0 $t1]
        }
        lappend rows [format "%d,%.2f,%s,%.6e,%.6e,%.5f,%.3f" $code $level $role \
            [dict get $figures frequency] [dict get $figures raw] [dict get $figures amplitude] \
            [expr {[dict get $figures step] * 1e12}]]
    }
    if {$settled eq ""} {
        error "model: no later plateau at the wake level $wake_level V"
    }
    set reference($code) $settled

    # Wake-up from the en edge at the pin, judged against the later plateau at the same Vtune
    set wake [fit::wake $times $vdiff $en_edge [expr {$wake_end - $ramp}] \
        [dict get $settled raw] [dict get $settled amplitude]]
    set start_ns($code) [expr {[dict get $wake start] * 1e9}]
    set wake_ns($code) [expr {[dict get $wake wake] * 1e9}]
    puts [format "model: code %d wakes in %.2f ns, carrier from %.2f ns" $code $wake_ns($code) \
        $start_ns($code)]
}
fit::write_text plateaus.csv "[join $rows \n]\n"

# Detector trip at the bench threshold, on the reference code's carrier
fit::write_text detector.sp [detector_deck $common($reference_code) \
    [dict get $reference($reference_code) frequency]]
run_decks detector
set trials {}
foreach {-> trial level flag} [regexp -all -inline -line \
        {^trial (\d+) (\S+) (\S+)$} [measure::read_text detector.log]] {
    foreach value [list $level $flag] {
        if {![measure::is_number $value]} {
            error "model: detector trial $trial reads '$value'"
        }
    }
    if {$flag < -0.5} {
        error "model: detector trial $trial measured no flag"
    }
    lappend trials [list $level [expr {$flag > $vdd / 2.0}]]
}
if {[llength $trials] != 8} {
    error "model: [llength $trials] detector trials in detector.log, expected 8"
}
if {[lindex $trials 0 1] != 0 || [lindex $trials 1 1] != 1} {
    error "model: the detector flag does not bracket its trip point (0 V: [lindex $trials 0 1],\
        1.4 V: [lindex $trials 1 1])"
}
set low 0.0
set high 1.4
foreach trial [lrange $trials 2 end] {
    lassign $trial level tripped
    if {$tripped} {
        set high $level
    } else {
        set low $level
    }
}
set trip [expr {($low + $high) / 2.0}]

# Fit the tank and the amplitude
puts "model: fitting [llength $fit_points] points"
set frequency_points {}
set amplitude_x {}
set amplitude_y {}
foreach point $fit_points {
    lassign $point code level f amplitude
    lappend frequency_points [list $code $level $f]
    lappend amplitude_x [expr {$f - $amplitude_ref}]
    lappend amplitude_y $amplitude
}
set params [fit::tank $frequency_points $inductance]
lassign [fit::line $amplitude_x $amplitude_y] slope intercept
set start_list {}
set wake_list {}
foreach code $codes {
    lappend start_list $start_ns($code)
    lappend wake_list $wake_ns($code)
}
dict set params AMPLITUDE_V $intercept
dict set params AMPLITUDE_SLOPE_V_PER_HZ $slope
dict set params AMPLITUDE_REF_HZ $amplitude_ref
dict set params START_NS [tcl::mathfunc::max {*}$start_list]
dict set params WAKE_NS [tcl::mathfunc::max {*}$wake_list]
dict set params FLAG_TRIP_V $trip

set run_folder [string range $folder [string length $root/] end]
fit::write_text duftank_params.svh [fit::params_text $params [list \
    "Duftank model parameters, corner $corner" \
    "Written by model/fit.tcl from its transistor runs in $run_folder; do not edit." \
    "Rerun the model bench and make model-params to change them." \
    "FLAG_TRIP_V is the detector's trip at vthr = $vthr V, the bench threshold."]]

# Run the model at every plateau of every code
puts "model: compiling the model with Icarus"
fit::compile_model $root $folder model.vvp
set all_points {}
foreach point [concat $check_points $fit_points] {
    lappend all_points [lrange $point 0 1]
}
puts "model: running the model at [llength $all_points] points"
set model_points [fit::run_model model.vvp model_points.txt $all_points]

# Compare with the transistors
set check_count [llength $check_points]
set check_pairs {}
set fit_pairs {}
set amplitude_error 0.0
foreach point [concat $check_points $fit_points] result $model_points {
    lassign $point code level f amplitude
    if {[dict get $result code] != $code || abs([dict get $result vtune] - $level) > 1e-6} {
        error "model: the model bench answered code [dict get $result code] at\
            [dict get $result vtune] V for code $code at $level V"
    }
    set pair [list [dict get $result clock_hz] $f]
    if {[llength $check_pairs] < $check_count} {
        lappend check_pairs $pair
        set amplitude_error [expr {max($amplitude_error, abs([dict get $result amplitude] - $amplitude))}]
    } else {
        lappend fit_pairs $pair
    }
    if {$code == $reference_code && $level == $wake_level} {
        set reference_result $result
    }
}
lassign [fit::worst_error $check_pairs] worst_index worst_check
lassign [fit::worst_error $fit_pairs] -> worst_fit
lassign [lindex $check_points $worst_index] worst_code worst_level
puts "model: largest error at code $worst_code, $worst_level V"

# Count at the wake level for every code
set count_error 0.0
foreach point $check_points result [lrange $model_points 0 [expr {$check_count - 1}]] {
    lassign $point code level
    if {$level == $wake_level} {
        set expected [expr {[dict get $reference($code) frequency] * $window_ns * 1e-9 / 16.0}]
        set count_error [expr {max($count_error, abs([dict get $result count] - $expected))}]
    }
}

set transistor_amplitude [dict get $reference($reference_code) amplitude]
vco::report freq_error_pct [expr {$worst_check * 100.0}] %.4f
vco::report fit_error_pct [expr {$worst_fit * 100.0}] %.4f
vco::report check_points [llength $check_points] %d
vco::report inductance_nh [expr {$inductance * 1e9}] %.4g
vco::report c_fixed_pf [expr {[dict get $params C_FIXED_F] * 1e12}] %.5f
vco::report c_step_pf [expr {[dict get $params C_STEP_F] * 1e12}] %.5f
vco::report c_varactor_pf [expr {[dict get $params C_VARACTOR_F] * 1e12}] %.5f
vco::report v_centre_v [dict get $params V_CENTRE_V] %.4f
vco::report v_width_v [dict get $params V_WIDTH_V] %.4f
vco::report amplitude_model_v [dict get $reference_result amplitude] %.4f
vco::report amplitude_transistor_v $transistor_amplitude %.4f
vco::report amplitude_error_max_v $amplitude_error %.4f
vco::report wake_model_ns [dict get $reference_result wake_ns] %.2f
vco::report wake_transistor_ns [dict get $params WAKE_NS] %.2f
vco::report wake_transistor_ns_code$reference_code $wake_ns($reference_code) %.2f
vco::report start_transistor_ns [dict get $params START_NS] %.2f
vco::report count_model [dict get $reference_result count] %d
vco::report count_expected [expr {[dict get $reference($reference_code) frequency] * $window_ns * 1e-9 / 16.0}] %.3f
vco::report count_error_max $count_error %.3f
vco::report flag_model [dict get $reference_result flag] %d
vco::report flag_trip_v $trip %.4f
vco::print_figures
