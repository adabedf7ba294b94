source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set record [measure::burst_record [file join $folder step.dat] {rfout vset txen}]
dict with record {}

# each step between held set levels, named by where it ends
set found {}
foreach step [measure::set_steps $times $vset 0.5e-6] {
    lassign $step step_time end from_dbm to_dbm
    if {abs($to_dbm - 10) <= 0.5} {
        set suffix max
    } elseif {abs($to_dbm + 10) <= 0.5} {
        set suffix min
    } else {
        continue
    }
    set final [measure::tail_dbm $series $end]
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
