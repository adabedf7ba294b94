package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts lyrdb.tcl]

set cases [file join [file dirname [info script]] cases]

test lyrdb-clean {a report with no item counts zero} -body {
    lyrdb::count [file join $cases drc_clean.lyrdb]
} -result 0

test lyrdb-three {three markers in two rules} -body {
    lyrdb::count [file join $cases drc_three.lyrdb]
} -result 3

test lyrdb-multiplicity {an item standing for two markers counts twice} -body {
    lyrdb::count [file join $cases drc_multiple.lyrdb]
} -result 4

test lyrdb-missing {a missing report fails} -body {
    lyrdb::count [file join $cases no_such.lyrdb]
} -returnCodes error -match glob -result {lyrdb: no report *}

test lyrdb-cut {a report cut short fails} -body {
    lyrdb::count [file join $cases drc_cut.lyrdb]
} -returnCodes error -match glob -result {lyrdb: * is not a whole KLayout report database}

test lyrdb-no-count {an item without its multiplicity fails} -body {
    lyrdb::count [file join $cases drc_no_count.lyrdb]
} -returnCodes error -match glob -result {lyrdb: broken item in *}

test lyrdb-other-file {a file of another kind fails} -body {
    lyrdb::count [file join $cases garbled.dat]
} -returnCodes error -match glob -result {lyrdb: * is not a whole KLayout report database}

cleanupTests
