source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set rows [measure::read_table [file join $folder supplies.dat] 6]
set times [measure::column $rows 0]
set rfout [measure::column $rows 1]
set ibat [measure::column $rows 2]
set idd [measure::column $rows 3]
set state [measure::column $rows 4]
set vset [measure::column $rows 5]

# 0.3 us is 270 RF periods, and each half a whole number of them
set window 0.3e-6
set windows [measure::marked_windows $times $state $window 0.4e-6]
set states {1 enlow 2 txenlow 3 txenlow_rf 4 p10 5 enlow_rf}
set changes {}
foreach {marker name} $states {
    if {![dict exists $windows $marker]} {
        error "supplies: no state $marker ($name) in the record"
    }
    lassign [dict get $windows $marker] from to
    set middle [expr {($from + $to) / 2}]
    foreach supply {ibat idd} {
        set values [set $supply]
        set mean [measure::mean_between $times $values $from $to]
        measure::say ${supply}_${name}_ma [expr {1e3 * $mean}]
        set first [measure::mean_between $times $values $from $middle]
        set last [measure::mean_between $times $values $middle $to]
        lappend changes [expr {100.0 * ($last - $first) / $mean}]
    }
}

# settled states: change of each mean from the first to the second half of its window
measure::say window_change_pct [measure::worst_magnitude $changes]

# the held +10 dBm level against the set level at the pins, and the step density that read it
lassign [dict get $windows 4] from to
set series [measure::period_power $times $rfout 900e6]
set pout [measure::dbm [measure::window_power $series $from $to]]
measure::say pout_p10_dbm $pout
measure::say err_p10_db [expr {$pout - [measure::set_level_dbm [measure::mean_between $times $vset $from $to]]}]
set points [expr {[lsearch -sorted -real -bisect $times $to] - [lsearch -sorted -real -bisect $times $from]}]
measure::say rf_points_per_period [expr {$points / (($to - $from) * 900e6)}]
