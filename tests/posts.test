package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pi [expr {acos(-1)}]
set cases [file join $root tests cases]

proc run_post {script folder} {
    set output [exec tclsh [file join $::root scripts $script] $folder 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name {digits 2}} {
    format %.${digits}f [dict get $figures $name]
}

proc write_rows {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
}

# piecewise set level (V), output amplitude (V) and extras against time
proc loop_record {folder levels {bump 1.0} {ripple 0.0}} {
    set rows {}
    set step [expr {1.0 / 900e6 / 16}]
    for {set t 0.0} {$t <= 3.6e-6} {set t [expr {$t + $step}]} {
        set vset 0.0
        set amplitude 0.001
        foreach {start end volts error_db} $levels {
            if {$t >= $start && $t < $end} {
                lassign $error_db first last
                if {$last eq ""} {
                    set last $first
                }
                set error_now [expr {$first + ($last - $first) * ($t - $start) / ($end - $start)}]
                set vset $volts
                set amplitude [expr {$volts * pow(10, $error_now / 20.0)}]
            }
        }
        if {$t >= 3.36e-6 && $t < 3.4e-6} {
            set amplitude [expr {$amplitude * $bump}]
        }
        set txen [expr {$t >= 0.3e-6 && $t < 3.35e-6 ? 1.8 : 0.0}]
        set vctrl [expr {$t < 1.2e-6 ? 1.0 : max(0.4, 1.0 - 2e6 * ($t - 1.2e-6))}]
        set supply [expr {$t >= 0.5e-6 && $t < 1.2e-6 ? 0.06 : 0.02}]
        set vset [expr {$vset + $ripple * cos(2 * $::pi * 900e6 * $t)}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] $vset $txen $vctrl $supply]
    }
    write_rows [file join $folder loop.dat] "time v(rfout) vset v(txen) v(vctrl) supply" $rows
}

test loop-known {level errors, worst, power, drift and TXEN-low output of a known record} -setup {
    set folder [makeDirectory loop_known]
    loop_record $folder {0.5e-6 1.2e-6 1.0 0.3 1.2e-6 1.9e-6 0.31623 -0.2 1.9e-6 2.6e-6 0.1 -0.7 2.6e-6 3.3e-6 0.056234 1.1}
} -body {
    set figures [run_post loop_post.tcl $folder]
    list [figure $figures err_p10_db] [figure $figures err_0_db] [figure $figures err_m10_db] [figure $figures err_m15_db] \
        [figure $figures worst_err_db] [figure $figures power_p10_mw 1] [figure $figures drift_fall_above_v_per_us 1] \
        [figure $figures pout_txen_low_dbm 0] [figure $figures pout_before_ramp_dbm 0] \
        [figure $figures burst_edge_rise_db] [figure $figures level_window_drift_db]
} -cleanup {
    removeDirectory loop_known
} -result {0.30 -0.20 -0.70 1.10 0.70 60.0 2.0 -50 -50 0.00 0.00}

test loop-window-drift {a level still falling by 1 dB/us drifts 0.2 dB across its window} -setup {
    set folder [makeDirectory loop_drift]
    loop_record $folder {0.5e-6 1.2e-6 1.0 0.3 1.2e-6 1.9e-6 0.31623 -0.2 1.9e-6 2.6e-6 0.1 -0.7 2.6e-6 3.3e-6 0.056234 {1.8 1.1}}
} -body {
    set figures [run_post loop_post.tcl $folder]
    list [figure $figures level_window_drift_db 3] [figure $figures err_m15_db]
} -cleanup {
    removeDirectory loop_drift
} -result {0.200 1.25}

test loop-edge-bump {a doubling of the output just after TXEN falls reads 6 dB} -setup {
    set folder [makeDirectory loop_bump]
    loop_record $folder {0.5e-6 1.2e-6 1.0 0.3 1.2e-6 1.9e-6 0.31623 -0.2 1.9e-6 2.6e-6 0.1 -0.7 2.6e-6 3.3e-6 0.056234 1.1} 2.0
} -body {
    figure [run_post loop_post.tcl $folder] burst_edge_rise_db
} -cleanup {
    removeDirectory loop_bump
} -result 6.02

test loop-set-ripple {carrier ripple of 3 mV on the set-level pins leaves the level errors as they are} -setup {
    set folder [makeDirectory loop_ripple]
    loop_record $folder {0.5e-6 1.2e-6 1.0 0.3 1.2e-6 1.9e-6 0.31623 -0.2 1.9e-6 2.6e-6 0.1 -0.7 2.6e-6 3.3e-6 0.056234 1.1} 1.0 3e-3
} -body {
    set figures [run_post loop_post.tcl $folder]
    list [figure $figures err_p10_db] [figure $figures err_0_db] [figure $figures err_m10_db] [figure $figures err_m15_db]
} -cleanup {
    removeDirectory loop_ripple
} -result {0.30 -0.20 -0.70 1.10}

test loop-worst-order {the worst error is the same whichever level holds it} -setup {
    set folder [makeDirectory loop_order]
    loop_record $folder {0.5e-6 1.2e-6 1.0 -0.7 1.2e-6 1.9e-6 0.31623 0.2 1.9e-6 2.6e-6 0.1 0.3 2.6e-6 3.3e-6 0.056234 0.0}
} -body {
    figure [run_post loop_post.tcl $folder] worst_err_db
} -cleanup {
    removeDirectory loop_order
} -result 0.70

test loop-missing-level {a record without the -10 dBm level fails} -setup {
    set folder [makeDirectory loop_missing]
    loop_record $folder {0.5e-6 1.2e-6 1.0 0.3 1.2e-6 1.9e-6 0.31623 -0.2 2.6e-6 3.3e-6 0.056234 1.1}
} -body {
    run_post loop_post.tcl $folder
} -cleanup {
    removeDirectory loop_missing
} -returnCodes error -match glob -result {*-10 dBm*}

# level in dB against time from each step: first order up, damped ring down
proc step_level {t} {
    set tau_up 80e-9
    set tau_down 100e-9
    set omega [expr {2 * $::pi / 400e-9}]
    if {$t < 0.3e-6} {
        return {}
    } elseif {$t < 1.3e-6} {
        return 7.0
    } elseif {$t < 2.3e-6} {
        return [expr {10.0 - 3.0 * exp(-($t - 1.3e-6) / $tau_up)}]
    } elseif {$t < 3.3e-6} {
        return -7.0
    } else {
        set x [expr {$t - 3.3e-6}]
        return [expr {-10.0 + 3.0 * exp(-$x / $tau_down) * cos($omega * $x)}]
    }
}

proc step_record {folder {end 4.3e-6}} {
    set rows {}
    set step [expr {1.0 / 900e6 / 16}]
    for {set t 0.0} {$t <= $end} {set t [expr {$t + $step}]} {
        set level [step_level $t]
        if {$level eq ""} {
            set vset 0.0
            set amplitude 0.001
        } else {
            set amplitude [expr {pow(10, ($level - 10.0) / 20.0)}]
            set vset [expr {$t < 1.3e-6 ? 0.70795 : ($t < 2.3e-6 ? 1.0 : ($t < 3.3e-6 ? 0.14125 : 0.1))}]
        }
        set txen [expr {$t >= 0.2e-6 ? 1.8 : 0.0}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] $vset $txen]
    }
    write_rows [file join $folder step.dat] "time v(rfout) vset v(txen)" $rows
}

test step-known {settling and overshoot of a known rise and a known ringing fall} -setup {
    set folder [makeDirectory step_known]
    step_record $folder
} -body {
    set figures [run_post step_post.tcl $folder]
    # rise: 80 ns ln 6; fall: first entry into the band near 76.7 ns, ring peak 0.491 dB below
    list [expr {abs([dict get $figures settle_max_us] - 0.1433) < 0.003}] [figure $figures overshoot_max_db] \
        [expr {abs([dict get $figures settle_min_us] - 0.0767) < 0.003}] [figure $figures overshoot_min_db]
} -cleanup {
    removeDirectory step_known
} -result {1 0.00 1 0.49}

test step-missing-min {a record that ends before the fall to -10 dBm fails} -setup {
    set folder [makeDirectory step_missing]
    step_record $folder 3.2e-6
} -body {
    run_post step_post.tcl $folder
} -cleanup {
    removeDirectory step_missing
} -returnCodes error -match glob -result {*no step ending at the min level*}

# step response with time constant tau, first order for ring 0, otherwise 1 - exp(-x) cos(ring x)
proc settling {t tau ring} {
    set x [expr {$t / $tau}]
    return [expr {1 - exp(-$x) * cos($ring * $x)}]
}

# small set steps of 0.5 dB from -10 and from +9.5 dBm, each amplitude response given as {tau ring};
# every hold starts one point after an RF period boundary, so the point before the step stays in the old hold
proc smallstep_record {folder {low {80e-9 0}} {high {80e-9 2}} {end 2.9e-6}} {
    set holds {0.3e-6 0.1 0.8e-6 0.105925 1.6e-6 0.944061 2.1e-6 1.0}
    set rows {}
    set step [expr {1.0 / 900e6 / 16}]
    for {set i 0} {$i * $step <= $end} {incr i} {
        set t [expr {$i * $step}]
        set vset 0.0
        set previous 0.0
        foreach {start volts} $holds {
            if {$t > $start + 0.5 * $step} {
                set from $previous
                set vset $volts
                set since [expr {$t - $start}]
            }
            set previous $volts
        }
        set amplitude [expr {$vset > 0 ? $vset : 0.001}]
        if {$vset == 0.105925} {
            set amplitude [expr {$from + ($vset - $from) * [settling $since {*}$low]}]
        } elseif {$vset == 1.0} {
            set amplitude [expr {$from + ($vset - $from) * [settling $since {*}$high]}]
        }
        set txen [expr {$t >= 0.2e-6 ? 1.8 : 0.0}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] $vset $txen]
    }
    write_rows [file join $folder smallstep.dat] "time v(rfout) vset v(txen)" $rows
}

# rise time to 63% read back from a crossover figure
proc crossing_ns {crossover_mhz} {
    expr {1e3 / (2 * $::pi * $crossover_mhz)}
}

test smallstep-known {crossover, overshoot and phase margin of a first-order and a ringing small step} -setup {
    set folder [makeDirectory smallstep_known]
    smallstep_record $folder
} -body {
    set figures [run_post smallstep_post.tcl $folder]
    # 63% is reached at 80 ns for the first order and at 0.4705 tau = 37.64 ns for the ring, and is read
    # at the end of the RF period whose mean passes it, 0.55 to 1.67 ns later;
    # the first order reads a little under 76.3 degrees because its level still rises in the final window
    list [expr {abs([crossing_ns [dict get $figures crossover_m10_mhz]] - 81.1) < 0.6}] \
        [figure $figures overshoot_m10_pct 1] [expr {abs([dict get $figures pm_m10_deg] - 76.3) < 2.0}] \
        [expr {abs([crossing_ns [dict get $figures crossover_p10_mhz]] - 38.75) < 0.6}] \
        [figure $figures overshoot_p10_pct 1] [figure $figures pm_p10_deg 0]
} -cleanup {
    removeDirectory smallstep_known
} -result {1 0.0 1 1 23.4 45}

test smallstep-missing-high {a record that ends before the step from +9.5 dBm fails} -setup {
    set folder [makeDirectory smallstep_missing]
    smallstep_record $folder {80e-9 0} {80e-9 2} 1.6e-6
} -body {
    run_post smallstep_post.tcl $folder
} -cleanup {
    removeDirectory smallstep_missing
} -returnCodes error -match glob -result {*no small step at the p10 end*}

proc startcal_record {folder kept {before 3.9e-3}} {
    # total loop offset before - 0.4 mV (code - 31.5), of which 1.5 mV is the amplifier's
    set neighbour [expr {$kept ^ 1}]
    set rows {}
    for {set i 0} {$i <= 4440} {incr i} {
        set t [expr {$i * 50e-9}]
        set en [expr {$t >= 1e-6 ? 1.8 : 0.0}]
        set caldone [expr {$t >= 209.3e-6 ? 1.8 : 0.0}]
        set txen [expr {($t >= 213e-6 && $t < 216e-6) || $t >= 219e-6 ? 1.8 : 0.0}]
        set override [expr {$t >= 216.5e-6 ? 1.8 : 0.0}]
        set code [expr {$t < 209.3e-6 ? 32 : ($override > 0 ? $neighbour : $kept)}]
        set total [expr {$before - 0.4e-3 * ($code - 31.5)}]
        set vdiff [expr {$total - 1.5e-3}]
        if {$t >= 213e-6 && $t < 216e-6} {
            set vctrl [expr {0.6 + 1e4 * $total * ($t - 213e-6)}]
        } elseif {$t >= 219e-6} {
            set vctrl [expr {0.6 + 1e4 * $total * ($t - 219e-6)}]
        } else {
            set vctrl 0.6
        }
        set row [list $t $en $caldone $txen $override $vctrl $vdiff]
        for {set bit 5} {$bit >= 0} {incr bit -1} {
            lappend row [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows $row
    }
    write_rows [file join $folder startcal.dat] "time en caldone txen trimovr vctrl vdiff t5 t4 t3 t2 t1 t0" $rows
}

test startcal-upper {residual and offset before trim with the neighbour above} -setup {
    set folder [makeDirectory startcal_upper]
    startcal_record $folder 40
} -body {
    set figures [run_post startcal_post.tcl $folder]
    list [figure $figures cal_time_us 1] [figure $figures trim_code 0] [figure $figures residual_mv 3] \
        [figure $figures offset_before_mv 3] [figure $figures trim_step_mv 3]
} -cleanup {
    removeDirectory startcal_upper
} -result {208.3 40 0.500 3.900 0.400}

test startcal-lower {the same loop with the neighbour below} -setup {
    set folder [makeDirectory startcal_lower]
    startcal_record $folder 41
} -body {
    set figures [run_post startcal_post.tcl $folder]
    list [figure $figures trim_code 0] [figure $figures residual_mv 3] [figure $figures offset_before_mv 3] \
        [figure $figures offset_before_signed_mv 3]
} -cleanup {
    removeDirectory startcal_lower
} -result {41 0.100 3.900 3.900}

test startcal-negative {a negative offset keeps its sign in the signed figure only} -setup {
    set folder [makeDirectory startcal_negative]
    startcal_record $folder 19 -5.1e-3
} -body {
    set figures [run_post startcal_post.tcl $folder]
    list [figure $figures trim_code 0] [figure $figures residual_mv 3] [figure $figures offset_before_mv 3] \
        [figure $figures offset_before_signed_mv 3]
} -cleanup {
    removeDirectory startcal_negative
} -result {19 0.100 5.100 -5.100}

proc maxout_record {folder peaks} {
    set rows {}
    set step [expr {1.0 / 900e6 / 64}]
    for {set t 0.0} {$t <= 1e-6} {set t [expr {$t + $step}]} {
        set w [expr {2 * $::pi * 900e6 * $t}]
        set row [list $t [expr {1.1 * sin($w) + 0.05 * sin(2 * $w) + 0.03 * sin(3 * $w)}]]
        foreach peak $peaks {
            lappend row [expr {3.6 + ($peak - 3.6) * sin($w)}]
        }
        lappend rows $row
    }
    write_rows [file join $folder maxout.dat] "time v(rfout) vds..." $rows
}

test maxout-known {power, harmonics and peak drain voltage of a known record} -setup {
    set folder [makeDirectory maxout_known]
    maxout_record $folder {4.1 4.6}
} -body {
    set figures [run_post maxout_post.tcl $folder]
    list [figure $figures pout_dbm] [figure $figures h2_dbc] [figure $figures h3_dbc] [figure $figures vds_peak_v]
} -cleanup {
    removeDirectory maxout_known
} -result {10.84 -26.85 -31.29 4.60}

test maxout-order {the peak does not depend on which device holds it} -setup {
    set folder [makeDirectory maxout_order]
    maxout_record $folder {4.6 4.1 3.9}
} -body {
    figure [run_post maxout_post.tcl $folder] vds_peak_v
} -cleanup {
    removeDirectory maxout_order
} -result 4.60

test trimdac-known {step of a known sweep on both loads} -setup {
    set folder [makeDirectory trimdac_known]
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        lappend rows [list $code [expr {1.45 - 0.21e-3 * ($code - 31.5)}] [expr {1.45 + 0.19e-3 * ($code - 31.5)}]]
    }
    write_rows [file join $folder trimdac.dat] "code vdet vrep" $rows
} -body {
    figure [run_post trimdac_post.tcl $folder] step_mv 3
} -cleanup {
    removeDirectory trimdac_known
} -result 0.400

# replica gate bias with a 10 mV step at 450 ns and a 20 mV step at 850 ns, each given as {tau ring},
# and the output at three levels; the large step between them comes after the window that ends the first
proc biasgen_record {folder {low {10e-9 0}} {high {5e-9 1}}} {
    set rows {}
    set step [expr {1.0 / 900e6 / 32}]
    for {set t 0.0} {$t <= 1450e-9} {set t [expr {$t + $step}]} {
        set bias 1.0
        if {$t > 450e-9} {
            set bias [expr {1.0 + 0.01 * [settling [expr {$t - 450e-9}] {*}$low]}]
        }
        if {$t > 655e-9} {
            set bias 1.2
        }
        if {$t > 850e-9} {
            set bias [expr {1.2 + 0.02 * [settling [expr {$t - 850e-9}] {*}$high]}]
        }
        set amplitude [expr {$t < 650e-9 ? 0.1 : ($t < 1000e-9 ? 1.0 : 0.001)}]
        if {$t > 1252e-9} {
            set amplitude [expr {0.001 + 0.299 * (1 - exp(-($t - 1252e-9) / 10e-9))}]
        }
        set ripple [expr {0.2 * sin(2 * $::pi * 900e6 * $t)}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] \
            [expr {$bias + $ripple}] [expr {$bias - $ripple}] $bias]
    }
    write_rows [file join $folder biasgen.dat] "time v(rfout) v(xbiasa.grp) v(xbiasa.grn) v(gpa)" $rows
}

test biasgen-known {overshoot, bandwidth, output levels and recovery of a known record} -setup {
    set folder [makeDirectory biasgen_known]
    biasgen_record $folder
} -body {
    set figures [run_post biasgen_post.tcl $folder]
    # 10-90% of a 10 ns first order is 22.0 ns, so 15.9 MHz; 1 - exp(-x) cos(x) peaks 6.7% high
    # recovery: 0.3 V less 1 dB is reached 10 ns ln(0.299 / (0.3 - 0.2674)) = 22.2 ns after 1252 ns,
    # so 23.2 ns from 1251 ns, read at the end of the RF period it falls in
    list [figure $figures bandwidth_lo_mhz 1] [figure $figures overshoot_lo_pct 1] \
        [figure $figures overshoot_hi_pct 1] [figure $figures overshoot_pct 1] \
        [figure $figures bandwidth_mhz 1] \
        [figure $figures pout_lo_dbm 0] [figure $figures pout_hi_dbm 0] [figure $figures pout_off_dbm 0] \
        [expr {abs([dict get $figures recovery_ns] - 23.8) < 0.6}]
} -cleanup {
    removeDirectory biasgen_known
} -result {15.9 0.0 6.7 6.7 15.9 -10 10 -50 1}

# 1 - exp(-x) cos(2x) peaks 23.4% high and rises 10-90% in 0.596 tau, so 39.1 MHz at 15 ns;
# 1 - exp(-x) cos(x) takes 1.124 tau, so 62.3 MHz at 5 ns
test biasgen-worse-low {the larger overshoot and the slower rise come from the first step} -setup {
    set folder [makeDirectory biasgen_worse_low]
    biasgen_record $folder {15e-9 2} {5e-9 1}
} -body {
    set figures [run_post biasgen_post.tcl $folder]
    list [figure $figures overshoot_lo_pct 1] [figure $figures overshoot_hi_pct 1] [figure $figures overshoot_pct 1] \
        [figure $figures bandwidth_lo_mhz 0] [figure $figures bandwidth_hi_mhz 0] [figure $figures bandwidth_mhz 0]
} -cleanup {
    removeDirectory biasgen_worse_low
} -result {23.4 6.7 23.4 39 62 39}

test biasgen-worse-high {the larger overshoot and the slower rise come from the second step} -setup {
    set folder [makeDirectory biasgen_worse_high]
    biasgen_record $folder {5e-9 1} {15e-9 2}
} -body {
    set figures [run_post biasgen_post.tcl $folder]
    list [figure $figures overshoot_lo_pct 1] [figure $figures overshoot_hi_pct 1] [figure $figures overshoot_pct 1] \
        [figure $figures bandwidth_lo_mhz 0] [figure $figures bandwidth_hi_mhz 0] [figure $figures bandwidth_mhz 0]
} -cleanup {
    removeDirectory biasgen_worse_high
} -result {6.7 23.4 23.4 62 39 39}

test biasgen-no-step {a bias that never moves fails} -setup {
    set folder [makeDirectory biasgen_still]
    set rows {}
    for {set t 0.0} {$t <= 1450e-9} {set t [expr {$t + 1e-10}]} {
        lappend rows [list $t [expr {0.1 * sin(2 * $::pi * 900e6 * $t)}] 1.0 1.0 1.0]
    }
    write_rows [file join $folder biasgen.dat] "time v(rfout) v(xbiasa.grp) v(xbiasa.grn) v(gpa)" $rows
} -body {
    run_post biasgen_post.tcl $folder
} -cleanup {
    removeDirectory biasgen_still
} -returnCodes error -match glob -result {*moved the bias by only*}

# inputs that must stop every bench's script: no record, a header alone, a garbled record
# set level (V), output level error (dB) and supply currents (A) in held spans, TXEN from 20 ns
proc drive_record {folder levels} {
    set rows {}
    set step [expr {1.0 / 900e6 / 16}]
    for {set t 0.0} {$t <= 3.42e-6} {set t [expr {$t + $step}]} {
        set vset 0.0
        set amplitude 0.001
        set ibat 0.002
        foreach {start end volts error_db} $levels {
            if {$t >= $start && $t < $end} {
                set vset $volts
                set amplitude [expr {$volts * pow(10, $error_db / 20.0)}]
                set ibat [expr {0.015 * $volts}]
            }
        }
        set txen [expr {$t >= 0.02e-6 ? 1.8 : 0.0}]
        set idd [expr {1e-3 + 1e-4 * cos(2 * $::pi * 900e6 * $t)}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] $vset $txen $ibat $idd]
    }
    write_rows [file join $folder drive.dat] "time v(rfout) vset v(txen) ibat idd" $rows
}

test drive-known {level errors, worst, drift and +10 dBm currents of a known record} -setup {
    set folder [makeDirectory drive_known]
    drive_record $folder {0.32e-6 1.27e-6 1.0 -0.4 1.29e-6 2.19e-6 0.316228 0.2 2.21e-6 3.42e-6 0.1 0.9}
} -body {
    set figures [run_post drive_post.tcl $folder]
    list [figure $figures err_p10_db] [figure $figures err_0_db] [figure $figures err_m10_db] \
        [figure $figures worst_err_db] [figure $figures level_window_drift_db] \
        [figure $figures ibat_p10_ma 1] [figure $figures idd_p10_ma 3]
} -cleanup {
    removeDirectory drive_known
} -result {-0.40 0.20 0.90 0.90 0.00 15.0 1.000}

test drive-missing-level {a record without the 0 dBm level fails} -setup {
    set folder [makeDirectory drive_missing]
    drive_record $folder {0.32e-6 1.27e-6 1.0 -0.4 2.21e-6 3.42e-6 0.1 0.9}
} -body {
    run_post drive_post.tcl $folder
} -cleanup {
    removeDirectory drive_missing
} -returnCodes error -match glob -result {*level of 0 dBm*}

# supply currents (A) and a marker held in spans, with a 0.5 V carrier on RFOUT in span 4
proc supplies_record {folder spans {carrier_ripple 0.0} {drift_per_us 0.0}} {
    set rows {}
    set step [expr {1.0 / 900e6 / 13}]
    for {set t 0.0} {$t <= 4.05e-6} {set t [expr {$t + $step}]} {
        set state 0
        set ibat 0.0
        set idd 0.0
        set amplitude 0.0
        foreach {start end marker bat dd} $spans {
            if {$t >= $start && $t < $end} {
                set state $marker
                set ibat [expr {$bat * (1 + $carrier_ripple * sin(2 * $::pi * 900e6 * $t))}]
                if {$marker == 2} {
                    set ibat [expr {$ibat * (1 + $drift_per_us * 1e6 * ($t - $start))}]
                }
                set idd $dd
                if {$marker == 4} {
                    set amplitude 0.5
                }
            }
        }
        set vset [expr {$amplitude > 0 ? 1.0 : 0.0}]
        lappend rows [list $t [expr {$amplitude * sin(2 * $::pi * 900e6 * $t)}] $ibat $idd $state $vset]
    }
    write_rows [file join $folder supplies.dat] "time v(rfout) ibat idd v(state) vset" $rows
}

test supplies-known {mean currents of each state, whole periods of ripple left out} -setup {
    set folder [makeDirectory supplies_known]
    supplies_record $folder {0 0.8e-6 1 1e-5 2e-4 0.801e-6 1.6e-6 2 2e-5 3e-4 1.601e-6 2.1e-6 3 3e-5 4e-4
        2.101e-6 3.35e-6 4 0.012 5e-4 3.551e-6 4.05e-6 5 4e-5 6e-4} 0.5
} -body {
    set figures [run_post supplies_post.tcl $folder]
    list [figure $figures ibat_enlow_ma 4] [figure $figures idd_enlow_ma 3] [figure $figures ibat_txenlow_ma 4] \
        [figure $figures idd_txenlow_rf_ma 3] [figure $figures ibat_p10_ma 3] [figure $figures ibat_enlow_rf_ma 4] \
        [figure $figures idd_enlow_rf_ma 3] [figure $figures window_change_pct 2] [figure $figures pout_p10_dbm 2] \
        [figure $figures err_p10_db 2]
} -cleanup {
    removeDirectory supplies_known
} -result {0.0100 0.200 0.0200 0.400 12.000 0.0400 0.600 0.00 3.98 -6.02}

test supplies-unsettled {a current still rising by 10% a microsecond changes by 1.4% across its window} -setup {
    set folder [makeDirectory supplies_unsettled]
    supplies_record $folder {0 0.8e-6 1 1e-5 2e-4 0.801e-6 1.6e-6 2 2e-5 3e-4 1.601e-6 2.1e-6 3 3e-5 4e-4
        2.101e-6 3.35e-6 4 0.012 5e-4 3.551e-6 4.05e-6 5 4e-5 6e-4} 0.0 0.1
} -body {
    figure [run_post supplies_post.tcl $folder] window_change_pct 2
} -cleanup {
    removeDirectory supplies_unsettled
} -result 1.41

test supplies-missing-state {a record without the +10 dBm state fails} -setup {
    set folder [makeDirectory supplies_missing]
    supplies_record $folder {0 0.8e-6 1 1e-5 2e-4 0.801e-6 1.6e-6 2 2e-5 3e-4 1.601e-6 2.1e-6 3 3e-5 4e-4
        3.551e-6 4.05e-6 5 4e-5 6e-4}
} -body {
    run_post supplies_post.tcl $folder
} -cleanup {
    removeDirectory supplies_missing
} -returnCodes error -match glob -result {*no state 4*}

foreach bench {loop step smallstep biasgen maxout startcal trimdac drive supplies} {
    test $bench-no-file "a $bench run that wrote nothing fails" -setup {
        set folder [makeDirectory ${bench}_empty]
    } -body {
        run_post ${bench}_post.tcl $folder
    } -cleanup {
        removeDirectory ${bench}_empty
    } -returnCodes error -match glob -result {*no file*}

    test $bench-header-only "a $bench record with a header and no rows fails" -setup {
        set folder [makeDirectory ${bench}_header]
        file copy [file join $cases header_only.dat] [file join $folder $bench.dat]
    } -body {
        run_post ${bench}_post.tcl $folder
    } -cleanup {
        removeDirectory ${bench}_header
    } -returnCodes error -match glob -result {*holds no data*}

    test $bench-garbled "a garbled $bench record fails" -setup {
        set folder [makeDirectory ${bench}_garbled]
        file copy [file join $cases garbled.dat] [file join $folder $bench.dat]
    } -body {
        run_post ${bench}_post.tcl $folder
    } -cleanup {
        removeDirectory ${bench}_garbled
    } -returnCodes error -match regexp -result {unreadable number|a line of \d+ columns}
}

test maxout-no-drain {a record without drain-source columns fails} -setup {
    set folder [makeDirectory maxout_no_drain]
    file copy [file join $cases rfout_only.dat] [file join $folder maxout.dat]
} -body {
    run_post maxout_post.tcl $folder
} -cleanup {
    removeDirectory maxout_no_drain
} -returnCodes error -match glob -result {*no drain-source column*}

cleanupTests
