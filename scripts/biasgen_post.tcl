source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set rows [measure::read_table [file join $folder biasgen.dat] 5]
foreach {index name} {0 times 1 rfout 2 grp 3 grn} {
    set $name [measure::column $rows $index]
}
set carrier 900e6
set period [expr {1.0 / $carrier}]

# replica gate bias: the carrier cancels between the two gates, and a half-period mean removes the second harmonic
proc bias_track {times grp grn period} {
    set step [expr {$period / 64.0}]
    set width 32
    set count [llength $times]
    set index 1
    set values {}
    set grid {}
    for {set t [lindex $times 0]} {$t <= [lindex $times end]} {set t [expr {$t + $step}]} {
        while {$index < $count - 1 && [lindex $times $index] < $t} {
            incr index
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set f [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
        set p [expr {[lindex $grp [expr {$index - 1}]] * (1 - $f) + [lindex $grp $index] * $f}]
        set n [expr {[lindex $grn [expr {$index - 1}]] * (1 - $f) + [lindex $grn $index] * $f}]
        lappend grid $t
        lappend values [expr {0.5 * ($p + $n)}]
    }
    set sum 0.0
    set track {}
    for {set i 0} {$i < [llength $values]} {incr i} {
        set sum [expr {$sum + [lindex $values $i]}]
        if {$i >= $width} {
            set sum [expr {$sum - [lindex $values [expr {$i - $width}]]}]
            lappend track [list [expr {[lindex $grid $i] - 0.5 * $width * $step}] [expr {$sum / $width}]]
        }
    }
    return $track
}

proc track_mean {track from to} {
    set sum 0.0
    set count 0
    foreach point $track {
        lassign $point t v
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "biasgen: no bias sample between $from and $to"
    }
    return [expr {$sum / $count}]
}

# overshoot in percent and 10-90% rise time of a small step
proc step_response {track edge end} {
    set before [track_mean $track [expr {$edge - 50e-9}] $edge]
    set after [track_mean $track [expr {$end - 40e-9}] $end]
    set change [expr {$after - $before}]
    if {abs($change) < 1e-4} {
        error "biasgen: the step at $edge moved the bias by only $change V"
    }
    set peak 0.0
    set t10 {}
    set t90 {}
    set last_t $edge
    set last_x 0.0
    foreach point $track {
        lassign $point t v
        if {$t <= $edge || $t > $end} {
            continue
        }
        set x [expr {($v - $before) / $change}]
        set peak [expr {max($peak, $x)}]
        foreach {level name} {0.1 t10 0.9 t90} {
            if {[set $name] eq "" && $x >= $level} {
                set $name [expr {$last_t + ($t - $last_t) * ($level - $last_x) / max($x - $last_x, 1e-12)}]
            }
        }
        set last_t $t
        set last_x $x
    }
    if {$t90 eq ""} {
        error "biasgen: the bias never reached 90% after the step at $edge"
    }
    return [list [expr {100.0 * max(0.0, $peak - 1.0)}] [expr {$t90 - $t10}]]
}

set track [bias_track $times $grp $grn $period]
lassign [step_response $track 450e-9 650e-9] overshoot_lo rise_lo
lassign [step_response $track 850e-9 1000e-9] overshoot_hi rise_hi
measure::say overshoot_lo_pct $overshoot_lo
measure::say overshoot_hi_pct $overshoot_hi
measure::say bandwidth_lo_mhz [expr {0.35 / $rise_lo / 1e6}]
measure::say bandwidth_hi_mhz [expr {0.35 / $rise_hi / 1e6}]
measure::say overshoot_pct [expr {max($overshoot_lo, $overshoot_hi)}]
measure::say bandwidth_mhz [expr {0.35 / max($rise_lo, $rise_hi) / 1e6}]

# output at both currents, with fwd_en low, and back
set series [measure::period_power $times $rfout $carrier]
measure::say pout_lo_dbm [measure::dbm [measure::window_power $series 350e-9 450e-9]]
measure::say pout_hi_dbm [measure::dbm [measure::window_power $series 750e-9 850e-9]]
measure::say pout_off_dbm [measure::dbm [measure::window_power $series 1150e-9 1250e-9]]
set final [measure::dbm [measure::window_power $series 1400e-9 1450e-9]]
measure::say recovery_ns [expr {1e9 * [measure::settle_time $series 1251e-9 $final 1.0 1450e-9]}]
