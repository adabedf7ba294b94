package require Tcl 8.6

namespace eval measure {
    variable load_ohm 50.0
}

# table files
proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set header {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![string is double -strict [lindex $line 0]]} {
            if {$header eq "" && [llength $rows] == 0} {
                set header $line
                continue
            }
            error "measure: unreadable line in $path: $line"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "measure: unreadable number '$word' in $path"
            }
        }
        if {$columns == 0} {
            set columns [llength $line]
        } elseif {[llength $line] != $columns} {
            error "measure: $path has a line of [llength $line] columns, not $columns"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds no data"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::dbm {watts} {
    if {$watts <= 0} {
        error "measure: power $watts W has no level in dBm"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

proc measure::set_level_dbm {volts} {
    if {$volts <= 0} {
        error "measure: set level $volts V is not a level"
    }
    return [expr {10.0 + 20.0 * log10($volts / 1.0)}]
}

# mean of v^2/R over each whole period, trapezoidal
proc measure::period_power {times values frequency} {
    variable load_ohm
    return [lmap point [period_average $times $values $frequency 1] {
        lassign $point end mean start
        list $end [expr {$mean / $load_ohm}] $start
    }]
}

# mean of v, or of v^2, over each whole period, trapezoidal
proc measure::period_average {times values frequency {square 0}} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "measure: period averages need equal time and value lists"
    }
    set period [expr {1.0 / $frequency}]
    set first [lindex $times 0]
    set last [lindex $times end]
    set index [expr {int(ceil($first / $period - 1e-9))}]
    set start [expr {$index * $period}]
    set stop [expr {$start + $period}]
    set result {}
    set sum 0.0
    set started 0
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t1 <= $t0} {
            if {$t1 < $t0} {
                error "measure: time runs backwards at $t1"
            }
            continue
        }
        set a $t0
        while {$a < $t1} {
            if {$a >= $stop} {
                break
            }
            set b [expr {min($t1, $stop)}]
            if {$b > $start} {
                set a [expr {max($a, $start)}]
                set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
                set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
                if {$square} {
                    set sum [expr {$sum + 0.5 * ($b - $a) * ($va * $va + $vb * $vb)}]
                } else {
                    set sum [expr {$sum + 0.5 * ($b - $a) * ($va + $vb)}]
                }
                set started 1
            }
            if {$b >= $stop} {
                if {$started} {
                    lappend result [list $stop [expr {$sum / $period}] $start]
                }
                set sum 0.0
                set start $stop
                set stop [expr {$start + $period}]
                set started 1
            }
            set a $b
        }
    }
    if {[llength $result] == 0} {
        error "measure: the record holds no whole period"
    }
    return $result
}

# each sample replaced by the mean of its whole period, so that carrier ripple leaves a held level
proc measure::period_smooth {times values frequency} {
    set means [period_average $times $values $frequency]
    set index 0
    set last [expr {[llength $means] - 1}]
    set result {}
    foreach t $times {
        while {$index < $last && [lindex $means $index 0] < $t} {
            incr index
        }
        lappend result [lindex $means $index 1]
    }
    return $result
}

# a closed-loop record from 0.2 us before TXEN rises, with the per-period output power as series
# and the set level averaged per RF period, because the carrier couples into the set-level pins
proc measure::burst_record {path names {frequency 900e6}} {
    foreach needed {rfout vset txen} {
        if {$needed ni $names} {
            error "measure: a burst record needs a $needed column"
        }
    }
    set rows [read_table $path [expr {[llength $names] + 1}]]
    set record [dict create times [column $rows 0]]
    set index 1
    foreach name $names {
        dict set record $name [column $rows $index]
        incr index
    }

    set burst [rise_time [dict get $record times] [dict get $record txen] 0.9]
    set first [lsearch -sorted -real -bisect [dict get $record times] [expr {$burst - 0.2e-6}]]
    dict for {name values} $record {
        dict set record $name [lrange $values $first end]
    }

    set times [dict get $record times]
    dict set record series [period_power $times [dict get $record rfout] $frequency]
    dict set record vset [period_smooth $times [dict get $record vset] $frequency]
    dict set record burst $burst
    return $record
}

# mean power of the periods that lie wholly within the window
proc measure::window_power {series from to} {
    set sum 0.0
    set count 0
    foreach point $series {
        lassign $point end power start
        if {$start >= $from - 1e-15 && $end <= $to + 1e-15} {
            set sum [expr {$sum + $power}]
            incr count
        }
    }
    if {$count == 0} {
        error "measure: no whole period between $from and $to"
    }
    return [expr {$sum / $count}]
}

# level in dBm over the last 0.3 us before a time
proc measure::tail_dbm {series end} {
    return [dbm [window_power $series [expr {$end - 0.3e-6}] $end]]
}

# levels in dBm of the periods that end after the step, up to a limit
proc measure::after_step {series step_time until} {
    set levels {}
    foreach point $series {
        lassign $point end power
        if {$end > $step_time && $end <= $until} {
            lappend levels [list $end [dbm $power]]
        }
    }
    if {[llength $levels] == 0} {
        error "measure: no period after the step at $step_time"
    }
    return $levels
}

# time after the step until the level stays within the band about its final value
proc measure::settle_time {series step_time final_dbm band_db {until 1e300}} {
    set settled $step_time
    foreach point [after_step $series $step_time $until] {
        lassign $point end level
        if {abs($level - $final_dbm) > $band_db} {
            set settled $end
        }
    }
    return [expr {$settled - $step_time}]
}

# largest excursion past the final level in the step's direction, never below zero
proc measure::overshoot {series step_time final_dbm direction {until 1e300}} {
    if {$direction != 1 && $direction != -1} {
        error "measure: a step direction is 1 or -1"
    }
    set worst 0.0
    foreach point [after_step $series $step_time $until] {
        lassign $point end level
        set worst [expr {max($worst, $direction * ($level - $final_dbm))}]
    }
    return $worst
}

# rise of the per-period level in dB after an edge over the last whole period before it
proc measure::edge_rise {series edge span} {
    set reference {}
    set highest {}
    foreach point $series {
        lassign $point end power
        if {$end <= $edge + 1e-15} {
            set reference $power
        } elseif {$end <= $edge + $span} {
            set highest [expr {$highest eq "" ? $power : max($highest, $power)}]
        }
    }
    if {$reference eq ""} {
        error "measure: no whole period before the edge at $edge"
    }
    if {$highest eq ""} {
        error "measure: no period within $span after the edge at $edge"
    }
    return [expr {max(0.0, [dbm $highest] - [dbm $reference])}]
}

# amplitude response to a small set step: time to 1 - 1/e of the change, and the overshoot as a share of it
proc measure::small_step {series step_time until} {
    set before {}
    foreach point $series {
        lassign $point end power
        if {$end <= $step_time + 1e-15} {
            set before [expr {sqrt($power)}]
        }
    }
    if {$before eq ""} {
        error "measure: no period before the step at $step_time"
    }
    set tail [expr {$until - 0.2 * ($until - $step_time)}]
    set final [expr {sqrt([window_power $series $tail $until])}]
    set change [expr {$final - $before}]
    if {abs($change) < 1e-6 * $final} {
        error "measure: the level did not move at the step at $step_time"
    }
    set crossing {}
    set peak 0.0
    foreach point [after_step $series $step_time $until] {
        lassign $point end level
        set share [expr {(sqrt(1e-3 * pow(10, $level / 10.0)) - $before) / $change}]
        if {$crossing eq "" && $share >= 1 - exp(-1)} {
            set crossing [expr {$end - $step_time}]
        }
        set peak [expr {max($peak, $share)}]
    }
    if {$crossing eq ""} {
        error "measure: the response to the step at $step_time never reached 63%"
    }
    return [list $crossing [expr {max(0.0, $peak - 1.0)}]]
}

# phase margin of the second-order loop with the same overshoot, 76.3 degrees where there is none
proc measure::phase_margin {overshoot} {
    if {$overshoot < 0} {
        error "measure: an overshoot share is not negative"
    }
    if {$overshoot < 1e-9} {
        set zeta 1.0
    } else {
        set logarithm [expr {log($overshoot)}]
        set zeta [expr {-$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}]
    }
    set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    return [expr {atan(2 * $zeta / $root) * 180 / acos(-1)}]
}

# amplitudes of the first harmonics over whole periods from a start time
proc measure::harmonics {times values frequency from periods {highest 3}} {
    set to [expr {$from + $periods / double($frequency)}]
    if {[lindex $times end] < $to * (1 - 1e-12) || [lindex $times 0] > $from} {
        error "measure: the record does not cover $periods periods from $from"
    }
    set pi [expr {acos(-1)}]
    for {set k 1} {$k <= $highest} {incr k} {
        set cosine($k) 0.0
        set sine($k) 0.0
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 <= $t0} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        for {set k 1} {$k <= $highest} {incr k} {
            set w [expr {2 * $pi * $k * $frequency}]
            set cosine($k) [expr {$cosine($k) + 0.5 * ($b - $a) * ($va * cos($w * $a) + $vb * cos($w * $b))}]
            set sine($k) [expr {$sine($k) + 0.5 * ($b - $a) * ($va * sin($w * $a) + $vb * sin($w * $b))}]
        }
    }
    set span [expr {$to - $from}]
    set result {}
    for {set k 1} {$k <= $highest} {incr k} {
        lappend result [expr {2.0 / $span * hypot($cosine($k), $sine($k))}]
    }
    return $result
}

# worst magnitude of a list
proc measure::worst_magnitude {numbers} {
    if {[llength $numbers] == 0} {
        error "measure: no value to take the worst of"
    }
    set worst 0.0
    foreach number $numbers {
        set worst [expr {max($worst, abs($number))}]
    }
    return $worst
}

# trim step on vdet - vrep: one code moves both loads
proc measure::trim_step {vdet vrep} {
    if {[llength $vdet] != 64 || [llength $vrep] != 64} {
        error "measure: a trim sweep has 64 codes, not [llength $vdet] and [llength $vrep]"
    }
    set first [expr {[lindex $vdet 0] - [lindex $vrep 0]}]
    set last [expr {[lindex $vdet 63] - [lindex $vrep 63]}]
    return [expr {($first - $last) / 63.0}]
}

# loop offset at the kept code from the integrator's drift there and at a neighbour
proc measure::residual {drift_kept drift_next diff_kept diff_next code_kept code_next} {
    if {abs($code_next - $code_kept) != 1} {
        error "measure: the neighbour code $code_next is not next to $code_kept"
    }
    if {$drift_kept == $drift_next} {
        error "measure: equal drifts at both codes, so the trim moved nothing"
    }
    set step [expr {($diff_kept - $diff_next) / double($code_next - $code_kept)}]
    if {$step <= 0} {
        error "measure: the trim step is $step V, so a higher code does not lower vdet - vrep"
    }
    if {($drift_kept - $drift_next) * ($code_next - $code_kept) <= 0} {
        error "measure: the drift moves against the trim"
    }
    set offset [expr {$drift_kept * ($diff_kept - $diff_next) / ($drift_kept - $drift_next)}]
    set before [expr {$offset + $step * ($code_kept - 31.5)}]
    return [list $offset $before $step]
}

proc measure::say {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "measure: $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# runs of a held value that last at least min_length
proc measure::segments {times values min_length {tolerance 1e-3}} {
    set result {}
    set start [lindex $times 0]
    set held [lindex $values 0]
    set last $start
    foreach t $times value $values {
        if {abs($value - $held) > $tolerance} {
            if {$last - $start >= $min_length} {
                lappend result [list $start $last $held]
            }
            set start $t
            set held $value
        }
        set last $t
    }
    if {$last - $start >= $min_length} {
        lappend result [list $start $last $held]
    }
    return $result
}

# last window of each run of a held marker value above zero: marker value, from and to
proc measure::marked_windows {times marker window {min_length 0.5e-6}} {
    set result {}
    foreach segment [segments $times $marker $min_length] {
        lassign $segment start end value
        if {$value < 0.5} {
            continue
        }
        if {$end - $start < $window} {
            error "measure: marker $value lasts [expr {$end - $start}] s, shorter than the window"
        }
        set key [expr {round($value)}]
        if {[dict exists $result $key]} {
            error "measure: marker $key is held twice"
        }
        dict set result $key [list [expr {$end - $window}] $end]
    }
    return $result
}

# steps between consecutive held set levels above zero: step time, end of the next hold, from and to in dBm
proc measure::set_steps {times vset min_length} {
    set held [lmap segment [segments $times $vset $min_length] {
        if {[lindex $segment 2] < 0.01} continue
        set segment
    }]
    set steps {}
    foreach before [lrange $held 0 end-1] after [lrange $held 1 end] {
        lappend steps [list [lindex $before 1] [lindex $after 1] \
            [set_level_dbm [lindex $before 2]] [set_level_dbm [lindex $after 2]]]
    }
    return $steps
}

# the nearest named level within half a dB, or an error
proc measure::level_name {level_dbm names} {
    foreach {name nominal} $names {
        if {abs($level_dbm - $nominal) <= 0.5} {
            return $name
        }
    }
    error "measure: a set level of [format %.2f $level_dbm] dBm is none of the bench's levels"
}

# level error of each held set level, from the last window of its segment
proc measure::level_errors {series times vset enabled names window {min_length 0.5e-6}} {
    set result {}
    foreach segment [segments $times $vset $min_length] {
        lassign $segment start end volts
        if {$volts < 0.01} {
            continue
        }
        set middle [expr {($start + $end) / 2}]
        if {[sample_at $times $enabled $middle] < 0.9} {
            continue
        }
        set level [set_level_dbm [mean_between $times $vset [expr {$end - $window}] $end]]
        set name [level_name $level $names]
        set power [window_power $series [expr {$end - $window}] $end]
        dict set result $name [list [expr {[dbm $power] - $level}] [expr {$end - $window}] $end]
    }
    return $result
}

# change of level in dB from the first to the last edge of a window
proc measure::window_drift {series from to edge} {
    set first [window_power $series $from [expr {$from + $edge}]]
    set last [window_power $series [expr {$to - $edge}] $to]
    return [expr {[dbm $last] - [dbm $first]}]
}

# worst drift over the windows that level_errors found, first and last edge of each
proc measure::worst_window_drift {series errors edge} {
    set drifts [lmap {name entry} $errors {
        lassign $entry error from to
        window_drift $series $from $to $edge
    }]
    return [worst_magnitude $drifts]
}

# linear interpolation of a sampled value
proc measure::sample_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "measure: $at lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# mean of a sampled value over a window, trapezoidal
proc measure::mean_between {times values from to} {
    if {$to <= $from} {
        error "measure: an empty window from $from to $to"
    }
    set sum 0.0
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne "" && $t > $from && $previous_t < $to && $t > $previous_t} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            set va [expr {$previous_v + ($value - $previous_v) * ($a - $previous_t) / ($t - $previous_t)}]
            set vb [expr {$previous_v + ($value - $previous_v) * ($b - $previous_t) / ($t - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($b - $a) * ($va + $vb)}]
        }
        set previous_t $t
        set previous_v $value
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: the window from $from to $to leaves the record"
    }
    return [expr {$sum / ($to - $from)}]
}

# least-squares slope over a window
proc measure::slope_between {times values from to} {
    set n 0
    set st 0.0
    set sv 0.0
    set stt 0.0
    set stv 0.0
    foreach t $times value $values {
        if {$t >= $from && $t <= $to} {
            incr n
            set st [expr {$st + $t}]
            set sv [expr {$sv + $value}]
            set stt [expr {$stt + $t * $t}]
            set stv [expr {$stv + $t * $value}]
        }
    }
    if {$n < 3} {
        error "measure: fewer than three points from $from to $to"
    }
    set denominator [expr {$n * $stt - $st * $st}]
    if {$denominator <= 0} {
        error "measure: no spread of time from $from to $to"
    }
    return [expr {($n * $stv - $st * $sv) / $denominator}]
}

# first time a sampled signal crosses a level upwards
proc measure::rise_time {times values level {after -1e300}} {
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne "" && $t > $after && $previous_v < $level && $value >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($value - $previous_v)}]
        }
        set previous_t $t
        set previous_v $value
    }
    error "measure: the signal never rises through $level"
}

# logic levels of bit columns as a number, most significant first
proc measure::code_at {times bit_columns at} {
    return [code_of [lmap bits $bit_columns {sample_at $times $bits $at}]]
}

# logic levels as a number, most significant first
proc measure::code_of {levels} {
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ($level > 0.9)}]
    }
    return $code
}
