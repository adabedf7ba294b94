package require Tcl 8.6

namespace eval conditions {}

# one result line of signoff sim: bench, corner, swept parameters and figures
proc conditions::parse_line {line} {
    if {![regexp {^(\w+) (\w+)((?: [\w.]+=\S+)*): (.+)$} $line -> bench corner swept figures]} {
        return {}
    }
    set settings {}
    foreach pair [string trim $swept] {
        lassign [split $pair =] name value
        lappend settings $name $value
    }
    set values {}
    foreach item [split $figures ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
            error "conditions: $bench at $corner gave no figures: $figures"
        }
        lappend values $name $value
    }
    return [list $bench $corner $settings $values]
}

# a markdown table of every result of the named benches in a log; any other line than a result, a
# row's verdict or the closing summary stops it
proc conditions::table {text benches} {
    set results {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "row *" $line] || [string match "Not a sign-off.*" $line]} {
            continue
        }
        if {[lindex [split $line] 0] ni $benches} {
            error "conditions: unread line: $line"
        }
        set parsed [parse_line $line]
        if {$parsed eq ""} {
            error "conditions: unread line: $line"
        }
        lappend results $parsed
    }
    set output {}
    foreach bench $benches {
        set rows [lsearch -all -inline -index 0 $results $bench]
        if {![llength $rows]} {
            error "conditions: no result of $bench"
        }
        lassign [lindex $rows 0] -> -> settings values
        set header [list bench corner {*}[dict keys $settings] {*}[dict keys $values]]
        lappend output "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
        foreach row $rows {
            lassign $row -> corner settings values
            lappend output "| [join [list $bench $corner {*}[dict values $settings] {*}[dict values $values]] { | }] |"
        }
        lappend output ""
    }
    return [join $output \n]
}

if {[info script] eq $argv0} {
    lassign $argv path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    puts [conditions::table $text [lrange $argv 1 end]]
}
