source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set rows [measure::read_table [file join $folder startcal.dat] 13]
foreach {index name} {0 times 1 en 2 caldone 3 txen 4 trimovr 5 vctrl 6 vdiff} {
    set $name [measure::column $rows $index]
}
set trim [lmap index {7 8 9 10 11 12} {measure::column $rows $index}]

# calibration
set enabled [measure::rise_time $times $en 0.9]
set done [measure::rise_time $times $caldone 0.9]
measure::say cal_time_us [expr {1e6 * ($done - $enabled)}]

# drift at the kept code, then at its neighbour through the override
set first_burst [measure::rise_time $times $txen 0.9 $done]
set kept [measure::code_at $times $trim [expr {$first_burst - 0.1e-6}]]
set override [measure::rise_time $times $trimovr 0.9 $first_burst]
set second_burst [measure::rise_time $times $txen 0.9 $override]
set neighbour [measure::code_at $times $trim [expr {$second_burst - 0.1e-6}]]

set drift_kept [measure::slope_between $times $vctrl [expr {$first_burst + 0.5e-6}] [expr {$first_burst + 2.5e-6}]]
set drift_next [measure::slope_between $times $vctrl [expr {$second_burst + 0.5e-6}] [expr {$second_burst + 2.5e-6}]]
set diff_kept [measure::mean_between $times $vdiff [expr {$first_burst - 2e-6}] [expr {$first_burst - 0.2e-6}]]
set diff_next [measure::mean_between $times $vdiff [expr {$second_burst - 2e-6}] [expr {$second_burst - 0.2e-6}]]

lassign [measure::residual $drift_kept $drift_next $diff_kept $diff_next $kept $neighbour] offset before step
measure::say residual_mv [expr {1e3 * abs($offset)}]
measure::say offset_before_mv [expr {1e3 * abs($before)}]
measure::say offset_before_signed_mv [expr {1e3 * $before}]
measure::say trim_code $kept
measure::say trim_step_mv [expr {1e3 * $step}]
