# Tests of the datasheet plots' readers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plot_datasheet.tcl]
configure {*}$argv

set cases [file join $root tests cases datasheet]
set scratch [file join $root build tests datasheet_[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test figures-known "reads the named figures and no others" -body {
    vco::figures_in [file join $cases pnoise_post.log] {fm_varactor_dbc leeson_dbc}
} -result {fm_varactor_dbc -117.9 leeson_dbc -124.1}

test figures-missing-name "a figure that the log lacks fails" -body {
    vco::figures_in [file join $cases pnoise_post.log] {fm_tail_dbc}
} -returnCodes error -match glob -result {*did not report fm_tail_dbc}

test figures-garbled "a figure that is not a number fails" -body {
    vco::figures_in [write_case garbled.log "leeson_dbc = -12x4\n"] {leeson_dbc}
} -returnCodes error -match glob -result {*is not a number*}

test figures-missing-file "a missing log fails" -body {
    vco::figures_in [file join $scratch none.log] {leeson_dbc}
} -returnCodes error -match glob -result {*no file*}

test row-value-corner "reads the row at the asked corner" -body {
    list [datasheet::row_value [file join $cases values.csv] wakeup ff_hot] \
        [datasheet::row_value [file join $cases values.csv] wakeup ss_cold]
} -result {53.0 43.1}

test row-value-missing "a corner that the table lacks fails" -body {
    datasheet::row_value [file join $cases values.csv] tuning ff_hot
} -returnCodes error -match glob -result {*has no row tuning at ff_hot}

test row-value-garbled "a value that is not a number fails" -body {
    datasheet::row_value [write_case values.csv "row,where,value\nwakeup,tt,n/a\n"] wakeup tt
} -returnCodes error -match glob -result {*is not a number*}

test wakeup-worst-corner "the wake-up plot takes the longest wake-up, in either order" -setup {
    file mkdir [file join $scratch order spec]
} -body {
    set picked {}
    foreach text [list "row,where,value\nwakeup,tt,40\nwakeup,ss_cold,60\nwakeup,ff_hot,50\n" \
                       "row,where,value\nwakeup,tt,40\nwakeup,ss_cold,50\nwakeup,ff_hot,60\n"] {
        set channel [open [file join $scratch order spec values.csv] w]
        puts -nonewline $channel $text
        close $channel
        catch {datasheet::wakeup [file join $scratch order] [file join $scratch w.png] $scratch} message
        regexp {no run of wake at (\S+)} $message -> corner
        lappend picked $corner
    }
    set picked
} -result {ss_cold ff_hot}

file delete -force $scratch
cleanupTests
