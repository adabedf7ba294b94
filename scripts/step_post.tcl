source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set record [measure::burst_record [file join $folder step.dat] {rfout vset txen}]
dict with record {}

# each step between held set levels, named by where it ends
set found {}
set held [lmap segment [measure::segments $times $vset 0.5e-6] {
    if {[lindex $segment 2] < 0.01} continue
    set segment
}]
foreach before [lrange $held 0 end-1] after [lrange $held 1 end] {
    set from_dbm [measure::set_level_dbm [lindex $before 2]]
    set to_dbm [measure::set_level_dbm [lindex $after 2]]
    if {abs($to_dbm - 10) <= 0.5} {
        set suffix max
    } elseif {abs($to_dbm + 10) <= 0.5} {
        set suffix min
    } else {
        continue
    }
    set step_time [lindex $before 1]
    set end [lindex $after 1]
    set final [measure::dbm [measure::window_power $series [expr {$end - 0.3e-6}] $end]]
    set direction [expr {$to_dbm > $from_dbm ? 1 : -1}]
    measure::say settle_${suffix}_us [expr {1e6 * [measure::settle_time $series $step_time $final 0.5 $end]}]
    measure::say overshoot_${suffix}_db [measure::overshoot $series $step_time $final $direction $end]
    lappend found $suffix
}
foreach suffix {max min} {
    if {$suffix ni $found} {
        error "step: no step ending at the $suffix level in the record"
    }
}
