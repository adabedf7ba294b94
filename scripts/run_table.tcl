package require Tcl 8.6

namespace eval run_table {}

# "BENCH CORNER [PARAM=VALUE ...]: NAME=VALUE, ..." into the run's label and its figures
proc run_table::parse {line bench} {
    if {![regexp "^$bench (\[^:\]+): (.+)\$" $line -> label rest]} {
        return {}
    }
    set figures {}
    foreach pair [split $rest ,] {
        set pair [string trim $pair]
        # string is double takes nan and inf, which no run should print
        if {![regexp {^(\w+)=([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$} $pair -> name value]} {
            error "run_table: unreadable figure '$pair' in: $line"
        }
        dict set figures $name $value
    }
    return [list [string trim $label] $figures]
}

# markdown table, a row for each figure and a column for each run, in the order printed
proc run_table::table {text bench} {
    set runs {}
    foreach line [split $text \n] {
        set parsed [parse $line $bench]
        if {$parsed ne ""} {
            lappend runs {*}$parsed
        }
    }
    if {[llength $runs] == 0} {
        error "run_table: no run of $bench in the printout"
    }
    set names {}
    foreach {label figures} $runs {
        foreach name [dict keys $figures] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set lines [list "| figure | [join [dict keys $runs] { | }] |"]
    lappend lines "|---[string repeat {|---} [dict size $runs]]|"
    foreach name $names {
        set cells [lmap {label figures} $runs {
            expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}
        }]
        lappend lines "| $name | [join $cells { | }] |"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv path bench
    set handle [open $path r]
    set text [read $handle]
    close $handle
    puts [run_table::table $text $bench]
}
