source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set rows [measure::read_table [file join $folder trimdac.dat] 3]
measure::say step_mv [expr {1e3 * [measure::trim_step [measure::column $rows 1] [measure::column $rows 2]]}]
