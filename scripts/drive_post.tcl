source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set record [measure::burst_record [file join $folder drive.dat] {rfout vset txen ibat idd}]
dict with record {}

# level errors
set levels {err_p10_db 10 err_0_db 0 err_m10_db -10}
set errors [measure::level_errors $series $times $vset $txen $levels 0.3e-6]
set found {}
foreach {name nominal} $levels {
    if {![dict exists $errors $name]} {
        error "drive: no held set level of $nominal dBm in the record"
    }
    set error [lindex [dict get $errors $name] 0]
    measure::say $name $error
    lappend found $error
}
measure::say worst_err_db [measure::worst_magnitude $found]

# settled windows: first and last 0.1 us of each window
measure::say level_window_drift_db [measure::worst_window_drift $series $errors 0.1e-6]

# supply currents while holding +10 dBm
lassign [dict get $errors err_p10_db] error from to
measure::say ibat_p10_ma [expr {1e3 * [measure::mean_between $times $ibat $from $to]}]
measure::say idd_p10_ma [expr {1e3 * [measure::mean_between $times $idd $from $to]}]
