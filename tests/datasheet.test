package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts datasheet.tcl]
set pi [expr {acos(-1)}]

proc write_rows {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

test values-known {values by row, with the comma inside a quoted place} -body {
    set values [datasheet::read_values [file join $cases values.csv]]
    list [dict get $values max_output] [dict get $values comparator_offset]
} -result {{{ss_hot 12.14 layout} {tt 13.82 layout} {ff_cold 14.87 layout}} {{{tt, sigma of 20 samples} 3.59 schematic}}}

test values-short {a line with a field missing fails} -body {
    datasheet::read_values [file join $cases values_short.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test values-text {a value that is not a number fails} -body {
    datasheet::read_values [file join $cases values_text.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test values-missing {a run that left no values fails} -body {
    datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {*no file*}

test values-header {a file that is not a values table fails} -body {
    datasheet::read_values [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*header*}

test summary-order {least and greatest are the same in either order, typical is tt} -body {
    list [datasheet::summary {min 10} {{ss_hot 12.14} {tt 13.82} {ff_cold 14.87}}] \
        [datasheet::summary {min 10} {{ff_cold 14.87} {tt 13.82} {ss_hot 12.14}}]
} -result {{12.14 13.82 14.87} {12.14 13.82 14.87}}

test summary-no-tt {a row not run at tt has no typical value} -body {
    datasheet::summary {max 5} {{ss_hot -3} {ff_cold 2}}
} -result {-3 {} 2}

test summary-two-at-tt {of two values at tt, typical is the one nearer the limit, in either order} -body {
    list [datasheet::summary {min 60} {{tt 74.4} {tt 80.0} {ss_hot 78.2}}] \
        [datasheet::summary {min 60} {{tt 80.0} {tt 74.4} {ss_hot 78.2}}] \
        [datasheet::summary {max 5} {{{tt vbat=4.2} 4.2} {{tt vbat=4.2} 4.5}}] \
        [datasheet::summary {min -1.5 max 1.5} {{tt 0.2} {tt -1.1} {tt 0.9}}]
} -result {{74.4 74.4 80.0} {74.4 74.4 80.0} {4.2 4.5 4.5} {-1.1 -1.1 0.9}}

test tables-known {corners and rows, and no other tables} -body {
    set path [file join $cases limits.toml]
    set specs [datasheet::read_tables $path spec]
    set corners [datasheet::read_tables $path corner]
    list [llength $specs] [lmap corner $corners {dict get $corner name}] \
        [dict get [lindex $specs 0] min] [dict get [lindex $specs 1] statistic] [dict get [lindex $corners 1] params]
} -result {3 {tt ss_hot} 10 sigma {{vbat = 3.0}}}

test tables-garbled {a line without a value fails} -body {
    datasheet::read_tables [file join $cases limits_garbled.toml] spec
} -returnCodes error -match glob -result {*unreadable line 3*}

test limit-forms {a floor, a ceiling, a range, a statistic and a stretch row} -body {
    lmap spec {{min 10} {max 5} {min -1.5 max 1.5} {max 5 statistic sigma} {max -25 stretch true}} {
        datasheet::limit_text $spec
    }
} -result {{>= 10} {<= 5} {-1.5 to 1.5} {sigma <= 5} {<= -25, stretch}}

test characteristic-corners {min, typ and max of a row over corners} -body {
    datasheet::characteristic {name max_output min 10} {{ss_hot 12.144 layout} {tt 13.82 layout} {ff_cold 14.87 layout}} 2
} -result {12.14 13.82 14.87 {ff_cold, ss_hot, tt}}

test characteristic-typical-only {a row run at tt alone has its typical value only} -body {
    datasheet::characteristic {name total_power max 70} {{tt 46.38 layout}} 1
} -result {{} 46.4 {} tt}

test characteristic-sigma {a sigma goes in the typical column} -body {
    datasheet::characteristic {name comparator_offset samples 20 statistic sigma} {{{tt, sigma of 20 samples} 3.591 schematic}} 2
} -result {{} 3.59 {} {tt, sigma of 20 samples}}

test characteristic-worst {the range of a mismatch set judged on its worst sample} -body {
    set entries {}
    foreach value {0.12 0.1854 0.02} number {1 2 3} {
        lappend entries [list "tt sample $number" $value layout]
    }
    datasheet::characteristic {name loop_offset samples 3 max 0.5} $entries 3
} -result {0.020 {} 0.185 {3 samples at tt}}

test characteristic-short-set {a mismatch set with a sample missing fails} -body {
    datasheet::characteristic {name loop_offset samples 20 max 0.5} {{{tt sample 1} 0.1 layout} {{tt sample 2} 0.2 layout}} 3
} -returnCodes error -match glob -result {*not its mismatch set*}

test characteristic-two-statistics {a row judged on a statistic with two values fails} -body {
    datasheet::characteristic {name comparator_offset samples 20 statistic sigma} {{tt 0.1 layout} {ss_hot 0.2 layout}} 3
} -returnCodes error -match glob -result {*not one statistic*}

test characteristics-unlisted {a row of the configuration without a line in the datasheet fails} -body {
    set specs [dict create extra_row {name extra_row figure loop.extra max 1}]
    foreach line $datasheet::lines {
        if {[llength $line] > 1} {
            dict set specs [lindex $line 0] [list name [lindex $line 0] figure maxout.x max 1]
        }
    }
    set values [dict map {name spec} $specs {list [list tt 0.5 layout]}]
    set status [dict map {name spec} $specs {list pass ""}]
    datasheet::characteristics $specs $values $status {tt}
} -returnCodes error -match glob -result {*extra_row has no line*}

test number-negative-zero {a value that rounds to zero prints without a sign} -body {
    list [datasheet::number -0.001 2] [datasheet::number -0.02 2] [datasheet::number "" 2]
} -result {0.00 -0.02 {}}

test fill-known {marks take their text} -body {
    datasheet::fill "a @one@ b @two@" {one 1 two 2}
} -result {a 1 b 2}

test fill-left-over {a mark without text fails} -body {
    datasheet::fill "a @one@ b @three@" {one 1}
} -returnCodes error -match glob -result {*@three@*}

test pending-no-reason {a pending line without a reason fails} -body {
    datasheet::read_pending [file join $cases pending_no_reason]
} -returnCodes error -match glob -result {*unreadable line*ci_cpu_budget*}

test model-known {levels, step and bursts of the model bench's log} -body {
    lassign [datasheet::model_table [file join $cases model_command.log]] levels bursts
    list [llength [split $levels \n]] [llength [split $bursts \n]] \
        [string match {*| level at -10 dBm (dBm) | -10.113 | -10.186 |*} $levels] \
        [string match {*| -10 | +0.5 | -10.11 | 1.00 | 12.00 | 5.20 | -18.00 |*} $bursts]
} -result {6 8 1 1}

test model-short {a log without the six bursts fails} -body {
    datasheet::model_table [file join $cases model_command_short.log]
} -returnCodes error -match glob -result {*six modelled bursts*}

# set level 0.3 to 1.3 us at +7 dBm, then +10 dBm with a first-order rise of 80 ns,
# then -7 dBm and a first-order fall to -10 dBm
proc step_record {path} {
    set rows {}
    set step [expr {1.0 / 900e6 / 16}]
    for {set t 0.0} {$t <= 4.3e-6} {set t [expr {$t + $step}]} {
        if {$t < 0.3e-6} {
            set level {}
        } elseif {$t < 1.3e-6} {
            set level 7.0
        } elseif {$t < 2.3e-6} {
            set level [expr {10.0 - 3.0 * exp(-($t - 1.3e-6) / 80e-9)}]
        } elseif {$t < 3.3e-6} {
            set level -7.0
        } else {
            set level [expr {-10.0 + 3.0 * exp(-($t - 3.3e-6) / 80e-9)}]
        }
        if {$level eq ""} {
            set vset 0.0
            set amplitude 0.001
        } else {
            set vset [expr {pow(10, (($t < 1.3e-6 ? 7.0 : $t < 2.3e-6 ? 10.0 : $t < 3.3e-6 ? -7.0 : -10.0) - 10.0) / 20.0)}]
            set amplitude [expr {sqrt(2 * 50 * 1e-3 * pow(10, $level / 10.0))}]
        }
        set txen [expr {$t >= 0.2e-6 ? 1.8 : 0.0}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] $vset $txen]
    }
    write_rows $path "time v(rfout) vset v(txen)" $rows
}

# level of the trace at a time after the step
proc trace_at {points t} {
    foreach point $points {
        if {[lindex $point 0] >= $t} {
            return [datasheet::number [lindex $point 1] 2]
        }
    }
    error "no point at $t us"
}

test steps-known {both steps, in order, with the level against the final value} -setup {
    set folder [makeDirectory datasheet_steps]
    step_record [file join $folder step.dat]
} -body {
    set traces [datasheet::step_traces [file join $folder step.dat]]
    lmap trace $traces {
        lassign $trace to points
        list $to [trace_at $points 0.16]
    }
} -cleanup {
    removeDirectory datasheet_steps
} -result {{10 -0.41} {-7 0.00} {-10 0.41}}

# EN at 1 us, the code rising by one each 32 us from 16 us to 38, CALDONE at 209 us
proc calibration_record {path} {
    set rows {}
    for {set k 0} {$k <= 2200} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set en [expr {$k >= 10 ? 1.8 : 0.0}]
        set caldone [expr {$k >= 2090 ? 1.8 : 0.0}]
        set code [expr {$t < 16e-6 ? 32 : min(38, 32 + int(($t - 16e-6) / 32e-6))}]
        set bits [lmap shift {5 4 3 2 1 0} {expr {($code >> $shift) & 1 ? 1.8 : 0.0}}]
        lappend rows [concat $t $en $caldone 0 0 [expr {0.6 + 0.001 * $k}] 0 $bits]
    }
    write_rows $path "time en caldone txen trimovr vctrl vdiff t5 t4 t3 t2 t1 t0" $rows
}

test calibration-known {duration from EN to CALDONE and the code along the search} -setup {
    set folder [makeDirectory datasheet_calibration]
    calibration_record [file join $folder startcal.dat]
} -body {
    lassign [datasheet::calibration_trace [file join $folder startcal.dat]] duration kept points
    set codes [lmap at {0.5 20.5 100.5} {
        foreach point $points {
            if {[lindex $point 0] >= $at} break
        }
        lindex $point 2
    }]
    list [format %.1f $duration] $kept [format %.2f [lindex $points 0 0]] $codes
} -cleanup {
    removeDirectory datasheet_calibration
} -result {208.0 38 -0.95 {32 32 34}}

test calibration-missing {a run that wrote nothing fails} -body {
    datasheet::calibration_trace [file join $cases no_such_startcal.dat]
} -returnCodes error -match glob -result {*no file*}

cleanupTests
