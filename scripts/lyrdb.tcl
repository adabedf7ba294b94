namespace eval lyrdb {}

# markers in a KLayout report database, counting each item's multiplicity
proc lyrdb::count {path} {
    if {![file readable $path]} {
        error "lyrdb: no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    if {![regexp {^\s*(<\?xml[^>]*\?>)?\s*<report-database>.*</report-database>\s*$} $text]} {
        error "lyrdb: $path is not a whole KLayout report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "lyrdb: no item list in $path"
    }

    set opened [regexp -all {<item>} $items]
    set closed [regexp -all {</item>} $items]
    set counts [regexp -all -inline {<multiplicity>([^<]*)</multiplicity>} $items]
    if {$opened != $closed || [llength $counts] != 2 * $opened} {
        error "lyrdb: broken item in $path"
    }

    set total 0
    foreach {-> multiplicity} $counts {
        if {![string is integer -strict $multiplicity] || $multiplicity < 1} {
            error "lyrdb: multiplicity '$multiplicity' in $path"
        }
        incr total $multiplicity
    }
    return $total
}
