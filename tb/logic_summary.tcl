# Logic bench output reader

# Read the logic bench's output and return its figures as a dict
# Any line that looks like a case or a figure but does not parse is an error, and so is
# a summary that disagrees with the case lines above it.
proc logic_summary {text} {
    set cases 0
    set fails 0
    set figures [dict create]
    set cases_run ""

    foreach line [split $text \n] {
        set line [string trimright $line]

        # Tool errors
        if {[regexp {^(ERROR|FATAL|error:)} $line]} {
            error "bench reported an error: $line"
        }

        # Case lines
        if {[string match "case *" $line]} {
            if {![regexp {^case (.+): (pass|fail), (.+)$} $line -> name verdict detail]} {
                error "unparsed case line: $line"
            }
            incr cases
            if {$verdict eq "fail"} {
                incr fails
            }
            continue
        }

        # Case total
        if {[string match "cases run*" $line]} {
            if {![regexp {^cases run: (\d+)$} $line -> cases_run]} {
                error "unparsed case total: $line"
            }
            continue
        }

        # Figures
        if {[regexp {^(failures|reset_unknowns)\s*=} $line -> name]} {
            if {![regexp {^(failures|reset_unknowns) = (\d+)$} $line -> name value]} {
                error "unparsed figure: $line"
            }
            if {[dict exists $figures $name]} {
                error "$name printed twice"
            }
            dict set figures $name $value
        }
    }

    # Check the summary against the case lines
    foreach name {failures reset_unknowns} {
        if {![dict exists $figures $name]} {
            error "no $name figure"
        }
    }
    if {$cases_run eq ""} {
        error "no case total"
    }
    if {$cases == 0 || $cases_run == 0} {
        error "no case ran"
    }
    if {$cases_run != $cases} {
        error "case total $cases_run against $cases case lines"
    }
    if {[dict get $figures failures] != $fails} {
        error "failures [dict get $figures failures] against $fails failed case lines"
    }
    dict set figures cases $cases
    return $figures
}
