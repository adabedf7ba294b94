package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]

proc sine_record {amplitude frequency periods {points 32} {second 0.0} {third 0.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    set count [expr {$periods * $points}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i / double($points) / $frequency}]
        set w [expr {2 * $pi * $frequency * $t}]
        lappend times $t
        lappend values [expr {$amplitude * sin($w) + $second * sin(2 * $w) + $third * sin(3 * $w)}]
    }
    return [list $times $values]
}

# a first-order level series in dBm from before to after at the step
proc level_series {before after step tau {end 3e-6} {period 1e-9}} {
    set series {}
    for {set t $period} {$t <= $end} {set t [expr {$t + $period}]} {
        if {$t <= $step} {
            set level $before
        } else {
            set x [expr {($t - $step) / $tau}]
            set level [expr {$after + ($before - $after) * exp(-$x)}]
        }
        lappend series [list $t [expr {1e-3 * pow(10, $level / 10.0)}]]
    }
    return $series
}

test power-known {a 1 V sine into 50 ohm is 10 mW} -body {
    lassign [sine_record 1.0 900e6 20] times values
    set series [measure::period_power $times $values 900e6]
    format %.3f [measure::dbm [measure::window_power $series 0 1]]
} -result 10.000

test power-count {twenty whole periods give twenty powers} -body {
    lassign [sine_record 0.1 900e6 20] times values
    llength [measure::period_power $times $values 900e6]
} -result 20

test power-coarse {a sine on 12 unequal points a period still reads within 0.1 dB} -body {
    lassign [sine_record 0.316 900e6 10 12] times values
    set level [measure::dbm [measure::window_power [measure::period_power $times $values 900e6] 0 1]]
    expr {abs($level - (10 + 20 * log10(0.316))) < 0.1}
} -result 1

test level-dbm {set levels map to dBm} -body {
    list [format %.2f [measure::set_level_dbm 1.0]] [format %.2f [measure::set_level_dbm 0.1]]
} -result {10.00 -10.00}

test level-zero {a zero set level has no dBm} -body {
    measure::set_level_dbm 0.0
} -returnCodes error -match glob -result {*not a level*}

test settle-up {first-order rise, 0.5 dB band} -body {
    set series [level_series 7.0 10.0 1e-6 100e-9]
    # 3 dB error decays to 0.5 dB after tau ln 6
    set expected [expr {100e-9 * log(6.0)}]
    set measured [measure::settle_time $series 1e-6 10.0 0.5]
    expr {abs($measured - $expected) < 1.5e-9}
} -result 1

test settle-down {the same for a falling step} -body {
    set series [level_series -7.0 -10.0 1e-6 50e-9]
    set measured [measure::settle_time $series 1e-6 -10.0 0.5]
    expr {abs($measured - 50e-9 * log(6.0)) < 1.5e-9}
} -result 1

test settle-edge {the step time counts: a later step edge gives a shorter figure} -body {
    set series [level_series 7.0 10.0 1e-6 100e-9]
    set early [measure::settle_time $series 1e-6 10.0 0.5]
    set late [measure::settle_time $series 1.05e-6 10.0 0.5]
    expr {abs(($early - $late) - 50e-9) < 1.5e-9}
} -result 1

proc listed_series {levels {period 1e-9}} {
    set series {}
    set t 0.0
    foreach level $levels {
        set t [expr {$t + $period}]
        lappend series [list $t [expr {1e-3 * pow(10, $level / 10.0)}]]
    }
    return $series
}

test overshoot-up {a rising step that passes its final level} -body {
    set series [listed_series {7 7 7 9 10.8 10.3 9.9 10 10 10}]
    list [format %.3f [measure::overshoot $series 3.5e-9 10.0 1]] [format %.3f [measure::overshoot $series 3.5e-9 10.0 -1]]
} -result {0.800 1.000}

test overshoot-down {a falling step that passes below its final level counts in its own direction} -body {
    set series [listed_series {-7 -7 -7 -9 -10.6 -10.2 -9.8 -10 -10 -10}]
    list [format %.3f [measure::overshoot $series 3.5e-9 -10.0 -1]] [format %.3f [measure::overshoot $series 3.5e-9 -10.0 1]]
} -result {0.600 1.000}

test overshoot-none {a monotonic step has none} -body {
    format %.3f [measure::overshoot [level_series 7.0 10.0 1e-6 100e-9] 1e-6 10.0 1]
} -result 0.000

test overshoot-direction {a direction is a sign} -body {
    measure::overshoot [level_series 7.0 10.0 1e-6 100e-9] 1e-6 10.0 0
} -returnCodes error -match glob -result {*direction*}

test settle-no-record {a step after the end of the record fails} -body {
    measure::settle_time [level_series 7.0 10.0 1e-6 100e-9] 5e-6 10.0 0.5
} -returnCodes error -match glob -result {*no period after the step*}

test harmonics-known {harmonic amplitudes of a known signal} -body {
    lassign [sine_record 1.0 900e6 12 64 0.05 0.02] times values
    lmap amplitude [measure::harmonics $times $values 900e6 [expr {2 / 900e6}] 10] {format %.3f $amplitude}
} -result {1.000 0.050 0.020}

test harmonics-short {a record shorter than the window fails} -body {
    lassign [sine_record 1.0 900e6 4] times values
    measure::harmonics $times $values 900e6 0 10
} -returnCodes error -match glob -result {*does not cover*}

test worst-order {the worst magnitude does not depend on order} -body {
    list [measure::worst_magnitude {0.3 -1.2 0.5}] [measure::worst_magnitude {0.5 -1.2 0.3}] \
        [measure::worst_magnitude {1.1 0.2 -0.4}] [measure::worst_magnitude {-0.4 0.2 1.1}]
} -result {1.2 1.2 1.1 1.1}

test trim-step {one code moves vdet - vrep by both loads} -body {
    set vdet {}
    set vrep {}
    for {set code 0} {$code < 64} {incr code} {
        # 0.2 mV a code on each load, opposite ways
        lappend vdet [expr {1.45 - 0.2e-3 * ($code - 31.5)}]
        lappend vrep [expr {1.45 + 0.2e-3 * ($code - 31.5)}]
    }
    format %.4f [expr {1e3 * [measure::trim_step $vdet $vrep]}]
} -result 0.4000

test trim-step-sign {a trim that raises vdet - vrep with code gives a negative step} -body {
    set vdet {}
    set vrep {}
    for {set code 0} {$code < 64} {incr code} {
        lappend vdet [expr {1.45 + 0.2e-3 * $code}]
        lappend vrep 1.45
    }
    format %.4f [expr {1e3 * [measure::trim_step $vdet $vrep]}]
} -result -0.2000

test trim-step-short {a sweep that misses codes fails} -body {
    measure::trim_step {1 2 3} {1 2 3}
} -returnCodes error -match glob -result {*64 codes*}

test residual-above {kept code with its upper neighbour} -body {
    # offset(c) = 9.9 mV - 0.4 mV (c - 31.5), drift = 1e7 * offset
    set gain 1e7
    foreach code {56 57} {
        set trimmed($code) [expr {9.9e-3 - 0.4e-3 * ($code - 31.5)}]
    }
    lassign [measure::residual [expr {$gain * $trimmed(56)}] [expr {$gain * $trimmed(57)}] \
                 [expr {$trimmed(56) + 0.01}] [expr {$trimmed(57) + 0.01}] 56 57] offset before step
    list [format %.4f [expr {1e3 * $offset}]] [format %.3f [expr {1e3 * $before}]] [format %.3f [expr {1e3 * $step}]]
} -result {0.1000 9.900 0.400}

test residual-below {kept code with its lower neighbour gives the same offset} -body {
    set gain 3e6
    foreach code {20 21} {
        set trimmed($code) [expr {-4.5e-3 - 0.4e-3 * ($code - 31.5)}]
    }
    lassign [measure::residual [expr {$gain * $trimmed(21)}] [expr {$gain * $trimmed(20)}] \
                 $trimmed(21) $trimmed(20) 21 20] offset before
    list [format %.4f [expr {1e3 * $offset}]] [format %.3f [expr {1e3 * $before}]]
} -result {-0.3000 -4.500}

test residual-flat {equal drifts mean the trim did nothing} -body {
    measure::residual 1.0 1.0 0.0 -0.4e-3 30 31
} -returnCodes error -match glob -result {*equal drifts*}

test residual-far {a neighbour two codes away is refused} -body {
    measure::residual 1.0 2.0 0.0 -0.8e-3 30 32
} -returnCodes error -match glob -result {*not next*}

test residual-against {drift that rises with code is a reversed loop} -body {
    measure::residual 1.0 2.0 0.0 -0.4e-3 30 31
} -returnCodes error -match glob -result {*against*}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no file*}

test table-garbled {a garbled number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*unreadable*}

test table-empty {a header alone fails} -body {
    measure::read_table [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*no data*}

test table-short-row {a cut-off row fails} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*columns*}

test say-nan {a figure that is no number is not printed} -body {
    measure::say settle_max_us nan
} -returnCodes error -match glob -result {*not a number*}

# per-period levels in dBm, one a nanosecond, as {end power}
proc levels_series {levels {period 1e-9}} {
    set series {}
    set end 0.0
    foreach level $levels {
        set end [expr {$end + $period}]
        lappend series [list $end [expr {1e-3 * pow(10, $level / 10.0)}]]
    }
    return $series
}

test edge-rise-known {a 6 dB bump after the edge reads 6 dB} -body {
    set series [levels_series {-17 -17 -17 -11 -14 -20 -25}]
    format %.3f [measure::edge_rise $series 3.0e-9 4e-9]
} -result 6.000

test edge-rise-monotonic {a falling level has no rise} -body {
    set series [levels_series {-17 -17 -17 -18 -20 -24 -30}]
    format %.3f [measure::edge_rise $series 3.0e-9 4e-9]
} -result 0.000

test edge-rise-order {the higher of two bumps is taken in either order} -body {
    set first [levels_series {-20 -20 -15 -18 -12 -20}]
    set second [levels_series {-20 -20 -12 -18 -15 -20}]
    list [format %.1f [measure::edge_rise $first 2.0e-9 4e-9]] \
        [format %.1f [measure::edge_rise $second 2.0e-9 4e-9]]
} -result {8.0 8.0}

test edge-rise-span {a bump after the span is not the edge's} -body {
    set series [levels_series {-20 -20 -21 -22 -23 -10}]
    format %.1f [measure::edge_rise $series 2.0e-9 3e-9]
} -result 0.0

test edge-rise-no-reference {an edge before the first period fails} -body {
    measure::edge_rise [levels_series {-20 -20 -20}] 0.5e-9 2e-9
} -returnCodes error -match glob -result {*no whole period before*}

test edge-rise-no-after {an edge at the end of the record fails} -body {
    measure::edge_rise [levels_series {-20 -20 -20}] 3.0e-9 2e-9
} -returnCodes error -match glob -result {*no period within*}

# first-order amplitude step, with an optional damped ring, as per-period levels
proc amplitude_series {before after step tau {ring 0.0} {end 2e-6} {period 1e-9}} {
    set series {}
    for {set t $period} {$t <= $end} {set t [expr {$t + $period}]} {
        if {$t <= $step} {
            set amplitude $before
        } else {
            set x [expr {($t - $step) / $tau}]
            set amplitude [expr {$after + ($before - $after) * exp(-$x) * cos($ring * $x)}]
        }
        lappend series [list $t [expr {$amplitude * $amplitude / 100.0}] [expr {$t - $period}]]
    }
    return $series
}

test small-step-tau {a first-order amplitude step reads its time constant both ways} -body {
    set up [measure::small_step [amplitude_series 0.1 0.106 0.5e-6 150e-9] 0.5e-6 2e-6]
    set down [measure::small_step [amplitude_series 1.0 0.944 0.5e-6 60e-9] 0.5e-6 2e-6]
    list [format %.0f [expr {1e9 * [lindex $up 0]}]] [format %.3f [lindex $up 1]] \
        [format %.0f [expr {1e9 * [lindex $down 0]}]] [format %.3f [lindex $down 1]]
} -result {150 0.000 60 0.000}

test small-step-ring {a ringing step reads its overshoot share} -body {
    # 1 - exp(-x) cos(x) peaks at x = 3 pi / 4, exp(-3 pi / 4) / sqrt(2) above one
    set result [measure::small_step [amplitude_series 0.1 0.106 0.5e-6 100e-9 1.0] 0.5e-6 2e-6]
    format %.3f [lindex $result 1]
} -result 0.067

test small-step-still {a level that never moved fails} -body {
    measure::small_step [amplitude_series 0.1 0.1 0.5e-6 100e-9] 0.5e-6 2e-6
} -returnCodes error -match glob -result {*did not move*}

test phase-margin-known {overshoot shares map to second-order phase margins} -body {
    list [format %.1f [measure::phase_margin 0.163]] [format %.1f [measure::phase_margin 0.0]] \
        [format %.1f [measure::phase_margin 0.046]]
} -result {51.8 76.3 65.2}

test phase-margin-negative {a negative overshoot share fails} -body {
    measure::phase_margin -0.1
} -returnCodes error -match glob -result {*not negative*}

# a burst record on disk: 0.1 V carrier, TXEN from 1 us, set level with 2 mV of carrier on it
proc write_burst {path {columns {rfout vset txen}}} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    puts $handle "time $columns"
    set step [expr {1.0 / 900e6 / 32}]
    for {set i 0} {$i <= 2 * 900 * 32} {incr i} {
        set t [expr {$i * $step}]
        set row [list $t [expr {0.1 * sin(2 * $pi * 900e6 * $t)}] \
            [expr {0.5 + 0.002 * cos(2 * $pi * 900e6 * $t)}] [expr {$t >= 1e-6 ? 1.8 : 0.0}]]
        foreach extra [lrange $columns 3 end] {
            lappend row 1.0
        }
        puts $handle $row
    }
    close $handle
}

test burst-record-trim {the record starts 0.2 us before TXEN rises} -setup {
    set path [makeFile {} burst.dat]
    write_burst $path
} -body {
    set record [measure::burst_record $path {rfout vset txen}]
    list [format %.2f [expr {1e6 * [lindex [dict get $record times] 0]}]] \
        [format %.2f [expr {1e6 * [dict get $record burst]}]] \
        [expr {[llength [dict get $record times]] == [llength [dict get $record rfout]]}]
} -cleanup {
    removeFile burst.dat
} -result {0.80 1.00 1}

test burst-record-levels {per-period power and a set level cleared of the carrier} -setup {
    set path [makeFile {} burst.dat]
    write_burst $path
} -body {
    set record [measure::burst_record $path {rfout vset txen}]
    set vset [dict get $record vset]
    set spread [expr {[tcl::mathfunc::max {*}[lrange $vset 100 end-100]] - [tcl::mathfunc::min {*}[lrange $vset 100 end-100]]}]
    list [format %.2f [measure::dbm [measure::window_power [dict get $record series] 1e-6 1.5e-6]]] \
        [expr {$spread < 1e-5}]
} -cleanup {
    removeFile burst.dat
} -result {-10.00 1}

test burst-record-extra {extra columns come trimmed under their names} -setup {
    set path [makeFile {} burst.dat]
    write_burst $path {rfout vset txen vctrl}
} -body {
    set record [measure::burst_record $path {rfout vset txen vctrl}]
    expr {[llength [dict get $record vctrl]] == [llength [dict get $record times]]}
} -cleanup {
    removeFile burst.dat
} -result 1

test burst-record-no-txen {a record without TXEN fails} -setup {
    set path [makeFile {} burst.dat]
    write_burst $path
} -body {
    measure::burst_record $path {rfout vset}
} -cleanup {
    removeFile burst.dat
} -returnCodes error -match glob -result {*needs a txen column*}

test burst-record-columns {a file with fewer columns than names fails} -setup {
    set path [makeFile {} burst.dat]
    write_burst $path
} -body {
    measure::burst_record $path {rfout vset txen vctrl}
} -cleanup {
    removeFile burst.dat
} -returnCodes error -match glob -result {*columns*}

# held set levels at +10 dBm from 0.2 to 1 us and -10 dBm from 1 to 1.8 us, on a 1 ns grid, with
# the output level error ramped linearly over each hold from its first to its last value in dB
proc ramped_holds {high low} {
    set times {}
    set vset {}
    set enabled {}
    set series {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend vset [expr {$t >= 0.2e-6 && $t < 1.0e-6 ? 1.0 : ($t >= 1.0e-6 && $t < 1.8e-6 ? 0.1 : 0.0)}]
        lappend enabled [expr {$t >= 0.1e-6 && $t < 1.9e-6 ? 1.8 : 0.0}]
        if {$i == 0} {
            continue
        }
        set middle [expr {$t - 0.5e-9}]
        set level -30.0
        foreach {start end nominal ramp} [list 0.2e-6 1.0e-6 10.0 $high 1.0e-6 1.8e-6 -10.0 $low] {
            if {$middle >= $start && $middle < $end} {
                lassign $ramp first last
                set level [expr {$nominal + $first + ($last - $first) * ($middle - $start) / ($end - $start)}]
            }
        }
        lappend series [list $t [expr {1e-3 * pow(10, $level / 10.0)}] [expr {$t - 1e-9}]]
    }
    return [list $series $times $vset $enabled]
}

test level-errors-window {each level error is read over the last window of its hold} -body {
    lassign [ramped_holds {1.26 0.3} {-0.8 0.0}] series times vset enabled
    set errors [measure::level_errors $series $times $vset $enabled {high 10 low -10} 0.3e-6]
    # the last 0.3 us of each hold sit at 0.48 and -0.15 dB on average; the first 0.3 us at 1.08 and -0.65 dB
    lmap name {high low} {
        lassign [dict get $errors $name] error from to
        list [format %.2f $error] [format %.2f [expr {1e6 * $from}]] [format %.2f [expr {1e6 * $to}]]
    }
} -result {{0.48 0.70 1.00} {-0.15 1.50 1.80}}

test worst-window-drift {the worst drift over the windows that level_errors found} -body {
    lassign [ramped_holds {1.26 0.3} {-0.8 0.0}] series times vset enabled
    set errors [measure::level_errors $series $times $vset $enabled {high 10 low -10} 0.3e-6]
    # slopes of -1.2 and +1.0 dB/us, window edges 0.2 us apart, magnitude of the larger
    format %.2f [measure::worst_window_drift $series $errors 0.1e-6]
} -result 0.24

test level-errors-disabled {a hold with TXEN low has no level error} -body {
    lassign [ramped_holds {0.3 0.3} {0.0 0.0}] series times vset enabled
    set enabled [lmap t $times {expr {$t >= 0.1e-6 && $t < 0.95e-6 ? 1.8 : 0.0}}]
    dict keys [measure::level_errors $series $times $vset $enabled {high 10 low -10} 0.3e-6]
} -result high

test marked-windows-known {the last window of each held marker, gaps and short runs left out} -body {
    set times {}
    set marker {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 10e-9}]
        lappend times $t
        lappend marker [expr {$t < 1.0e-6 ? 1 : $t < 1.2e-6 ? 0 : $t < 1.4e-6 ? 3 : 2}]
    }
    set windows [measure::marked_windows $times $marker 0.3e-6]
    lmap key [lsort [dict keys $windows]] {
        lassign [dict get $windows $key] from to
        list $key [format %.2f [expr {1e6 * $from}]] [format %.2f [expr {1e6 * $to}]]
    }
} -result {{1 0.69 0.99} {2 2.70 3.00}}

test marked-windows-short {a marker held for less than the window fails} -body {
    set times {0 0.2e-6 0.4e-6 0.6e-6}
    measure::marked_windows $times {1 1 1 1} 0.7e-6 0.5e-6
} -returnCodes error -match glob -result {*shorter than the window*}

test marked-windows-twice {a marker held twice fails} -body {
    set times {}
    set marker {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend times [expr {$i * 10e-9}]
        lappend marker [expr {$i < 70 ? 1 : $i < 130 ? 2 : 1}]
    }
    measure::marked_windows $times $marker 0.3e-6
} -returnCodes error -match glob -result {*held twice*}

test code-of-order {logic levels read most significant first, with 0.9 V as the threshold} -body {
    list [measure::code_of {1.8 0.0 1.8}] [measure::code_of {0.0 1.8}] [measure::code_of {1.8 0.0}] [measure::code_of {0.91 0.89}]
} -result {5 1 2 2}

test code-at-known {bits sampled between points} -body {
    measure::code_at {0 1 2} {{0 0 1.8} {0 1.8 1.8} {1.8 1.8 0}} 1.25
} -result 3

cleanupTests
