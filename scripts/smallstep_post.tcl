source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set record [measure::burst_record [file join $folder smallstep.dat] {rfout vset txen}]
dict with record {}

# each small step, named by the level it starts from
set found {}
set held [measure::segments $times $vset 0.4e-6]
foreach before [lrange $held 0 end-1] after [lrange $held 1 end] {
    if {[lindex $before 2] < 0.01 || [lindex $after 2] < 0.01} continue
    set from_dbm [measure::set_level_dbm [lindex $before 2]]
    set to_dbm [measure::set_level_dbm [lindex $after 2]]
    if {abs($to_dbm - $from_dbm - 0.5) > 0.2} continue
    if {abs($from_dbm + 10) <= 0.5} {
        set suffix m10
    } elseif {abs($from_dbm - 9.5) <= 0.5} {
        set suffix p10
    } else {
        continue
    }
    lassign [measure::small_step $series [lindex $before 1] [lindex $after 1]] tau overshoot
    measure::say crossover_${suffix}_mhz [expr {1e-6 / (2 * acos(-1) * $tau)}]
    measure::say overshoot_${suffix}_pct [expr {100 * $overshoot}]
    measure::say pm_${suffix}_deg [measure::phase_margin $overshoot]
    lappend found $suffix
}
foreach suffix {m10 p10} {
    if {$suffix ni $found} {
        error "smallstep: no small step at the $suffix end in the record"
    }
}
