package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts run_table.tcl]

test run-table-known {figures by run, in the order printed, with a gap where a run lacks one} -body {
    set handle [open [file join $root tests cases drive_printout.txt] r]
    set text [read $handle]
    close $handle
    run_table::table $text drive
} -result {| figure | tt drive_dbm=-3.0 | tt drive_dbm=3.0 |
|---|---|---|
| err_p10_db | 0.30886 | 0.31104 |
| worst_err_db | 0.30886 | 0.31104 |
| ibat_p10_ma |  | 11.883 |}

test run-table-other-bench {lines of another bench are not runs} -body {
    run_table::table "maxout tt: pout_dbm=13.8\nrow max_output, met" drive
} -returnCodes error -match glob -result {*no run of drive*}

test run-table-garbled {a figure that is no number fails} -body {
    run_table::table "drive tt: err_p10_db=0.3, worst_err_db=nan" drive
} -returnCodes error -match glob -result {*unreadable figure 'worst_err_db=nan'*}

cleanupTests
