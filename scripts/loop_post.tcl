source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set record [measure::burst_record [file join $folder loop.dat] {rfout vset txen vctrl supply}]
dict with record {}

# level errors
set levels {err_p10_db 10 err_0_db 0 err_m10_db -10 err_m15_db -15}
set errors [measure::level_errors $series $times $vset $txen $levels 0.3e-6]
foreach {name nominal} $levels {
    if {![dict exists $errors $name]} {
        error "loop: no held set level of $nominal dBm in the record"
    }
    measure::say $name [lindex [dict get $errors $name] 0]
}
set main {}
foreach name {err_p10_db err_0_db err_m10_db} {
    lappend main [lindex [dict get $errors $name] 0]
}
measure::say worst_err_db [measure::worst_magnitude $main]

# settled windows: first and last 0.1 us of each window
measure::say level_window_drift_db [measure::worst_window_drift $series $errors 0.1e-6]

# supply power while holding +10 dBm
lassign [dict get $errors err_p10_db] error from to
measure::say power_p10_mw [expr {1e3 * [measure::mean_between $times $supply $from $to]}]

# integrator drift just after the set level falls below the output: it must fall
set drift_from [expr {$to + 20e-9}]
set drift [measure::slope_between $times $vctrl $drift_from [expr {$drift_from + 100e-9}]]
measure::say drift_fall_above_v_per_us [expr {-1e-6 * $drift}]

# output between the TXEN edge and the start of the set-level ramp
set ramp [measure::rise_time $times $vset 0.01 $burst]
measure::say pout_before_ramp_dbm [measure::dbm [measure::window_power $series $burst $ramp]]

# output with TXEN low
set end [lindex $times end]
measure::say pout_txen_low_dbm [measure::tail_dbm $series $end]

# ramp-down through the TXEN falling edge: no rise over the level just before it
set fall [measure::rise_time $times [lmap value $txen {expr {-$value}}] -0.9 $burst]
measure::say burst_edge_rise_db [measure::edge_rise $series $fall 0.2e-6]

# time points per RF period in the +10 dBm window
set points [expr {[lsearch -sorted -real -bisect $times $to] - [lsearch -sorted -real -bisect $times $from]}]
measure::say rf_points_per_period [expr {$points / (($to - $from) * 900e6)}]
