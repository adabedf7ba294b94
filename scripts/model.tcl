set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
source [file join $scripts fit.tcl]
source [file join $scripts mask.tcl]

set root [file dirname $scripts]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model: $name is not set; the bench runs under signoff"
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
cd $folder
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        error "model: no $tool on the path"
    }
}

set carrier 900e6
set period [expr {1.0 / $carrier}]

# the kit's inverter, which the core's front end uses, taken from the standard-cell library
proc kit_inverter {path} {
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open $library r]
    set text [read $handle]
    close $handle
    if {![regexp {(?w)^\.subckt sky130_fd_sc_hd__inv_2 .*?^\.ends} $text cell]} {
        error "model: no sky130_fd_sc_hd__inv_2 in $library"
    }
    set handle [open $path w]
    puts $handle $cell
    close $handle
}

# one deck from its template, run in the bench's folder
proc run_deck {name outputs {tokens {}}} {
    global root folder env
    set handle [open [file join $root benches model $name.sp] r]
    set text [read $handle]
    close $handle
    set map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @SOURCES@ [file join $root benches sources.spice] @TOP@ [file join $root spice andpowerloop.spice] \
        @KIT@ [file join $folder kit.spice]]
    set text [string map [concat $map $tokens] $text]
    if {[regexp {@[A-Z]+@} $text token]} {
        error "model: $name.sp leaves $token unset"
    }
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    foreach output $outputs {
        file delete [file join $folder $output]
    }

    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "model: ngspice failed on $name.sp ($message), see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^.*(error|aborted|timestep too small).*$} $text line]} {
        error "model: $name.sp: $line"
    }
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "model: $name.sp wrote no $output"
        }
    }
    return $text
}

proc log_value {text name} {
    if {![regexp -line "^model: $name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "model: no value of $name in the log"
    }
    return $value
}

proc table {name columns} {
    return [measure::read_table [file join $::folder $name] $columns]
}

# normalised per-period response after a step, from the level before to the level after
proc step_response {series start stop before after} {
    set ends {}
    set values {}
    foreach point $series {
        lassign $point end value
        if {$end > $start && $end <= $stop} {
            lappend ends $end
            lappend values [expr {($value - $before) / ($after - $before)}]
        }
    }
    return [list $start $ends $values]
}

# the value of the period that holds a time
proc period_at {series t} {
    foreach point $series {
        lassign $point end value start
        if {$t > $start && $t <= $end} {
            return $value
        }
    }
    error "model: no period holds [format %.4g $t] s"
}

# a fitted square law must hold its points within 3%
proc law_checked {name xs fs} {
    set law [fit::square_law $xs $fs]
    set worst 0.0
    foreach x $xs f $fs {
        set worst [expr {max($worst, abs([fit::square_law_value $law $x] / $f - 1))}]
    }
    if {$worst > 0.03} {
        error "model: the $name law misses a point by [format %.1f [expr {100 * $worst}]]%"
    }
    puts [format "%s law within %.2f%% of its %d points" $name [expr {100 * $worst}] [llength $xs]]
    return $law
}

proc amplitudes {series} {
    return [lmap point $series {
        lassign $point end power start
        list $end [expr {sqrt(2 * $measure::load_ohm * $power)}] $start
    }]
}

file delete [file join $folder kit.spice]
kit_inverter [file join $folder kit.spice]
set parameters {}

# replica law, integrator gains and the offset at the reset code
set text [run_deck front {replica.dat integrator.dat}]
dict set parameters PARK_V [log_value $text park_v]
set rows [table replica.dat 3]
set quiescent [lindex $rows 0 2]
set halves [measure::column $rows 0]
set ws [measure::column $rows 1]
set replica [lmap row [lrange $rows 1 end] {expr {[lindex $row 2] - $quiescent}}]
set law [law_checked replica [lrange $ws 1 end] $replica]
foreach index {0 1 2} coefficient $law {
    dict set parameters REPLICA_LAW_$index $coefficient
}
lassign [fit::polynomial [lmap half $halves {expr {2 * $half}}] $ws 1] -> pin_ratio

set rows [table integrator.dat 3]
set times [measure::column $rows 0]
set vctrl [measure::column $rows 1]
set difference [measure::column $rows 2]
set integration {offset 200e-9 500e-9 low 600e-9 800e-9 mid 900e-9 1100e-9 top 1200e-9 1400e-9}
foreach {name from to} $integration {
    set slope($name) [measure::slope_between $times $vctrl $from $to]
    set input($name) [measure::mean_between $times $difference $from $to]
}
set gain_low [expr {($slope(low) - $slope(offset)) / ($input(low) - $input(offset))}]
if {$gain_low <= 0} {
    error "model: the integrator falls as vdet - vrep rises"
}
set offset [expr {$slope(offset) / $gain_low}]
set amplifier_offset [expr {$offset - $input(offset)}]
dict set parameters GAIN_LOW $gain_low
dict set parameters GAIN_MID [expr {$slope(mid) / ($input(mid) + $amplifier_offset)}]
dict set parameters GAIN_TOP [expr {$slope(top) / ($input(top) + $amplifier_offset)}]

# range thresholds and rails of the integrator, about the front end's operating point
set operating {}
foreach {token name} {@IBAMP@ ibamp_a @VCM@ vcm_v @PARK@ park_v @VDET@ vdet_v @VREP@ vrep_v} {
    lappend operating $token [format %.6g [log_value $text $name]]
}
if {[dict get $operating @IBAMP@] <= 0} {
    error "model: the error amplifier draws no bias current at the operating point"
}
run_deck ranges {ranges.dat rails.dat} $operating
set rows [table ranges.dat 4]
set ws [measure::column $rows 1]
dict set parameters RANGE_LOW_V [fit::crossing $ws [measure::column $rows 2] [expr {$env(SIGNOFF_VDD) / 2}]]
dict set parameters RANGE_HIGH_V [fit::crossing $ws [measure::column $rows 3] [expr {$env(SIGNOFF_VDD) / 2}]]
set rows [table rails.dat 2]
set times [measure::column $rows 0]
set vctrl [measure::column $rows 1]
dict set parameters RAIL_HIGH_V [measure::mean_between $times $vctrl 400e-9 500e-9]
dict set parameters RAIL_LOW_V [measure::mean_between $times $vctrl 900e-9 1000e-9]
if {[dict get $parameters RAIL_HIGH_V] - [dict get $parameters RAIL_LOW_V] < 1.0} {
    error "model: the integrator rails lie less than 1 V apart, so it did not reach them"
}

# detector law and filter, 14 levels of 50 ns from 20 ns
run_deck detector {detector.dat}
set rows [table detector.dat 3]
set times [measure::column $rows 0]
set power [amplitudes [measure::period_power $times [measure::column $rows 1] $carrier]]
set detector [measure::period_average $times [measure::column $rows 2] $carrier]
set quiet [measure::window_power $detector 5e-9 20e-9]
set levels {}
set outputs {}
set steps {}
for {set level 0} {$level < 14} {incr level} {
    set edge [expr {20.5e-9 + 50e-9 * $level}]
    lappend levels [measure::window_power $power [expr {$edge + 38e-9}] [expr {$edge + 49.5e-9}]]
    lappend outputs [measure::window_power $detector [expr {$edge + 38e-9}] [expr {$edge + 49.5e-9}]]
    set before [expr {$level == 0 ? $quiet : [lindex $outputs end-1]}]
    lappend steps [step_response $detector $edge [expr {$edge + 20e-9}] $before [lindex $outputs end]]
}
set law [law_checked detector $levels [lmap output $outputs {expr {$quiet - $output}}]]
foreach index {0 1 2} coefficient $law {
    dict set parameters DETECTOR_LAW_$index $coefficient
}
dict set parameters DETECTOR_TAU [fit::pole $steps $period]

# V-to-I, forward law, gate and envelope poles, output with fwd_en low
run_deck forward {vtoi.dat forward.dat}
set rows [table vtoi.dat 3]
lassign [fit::clamp_law [measure::column $rows 1] [measure::column $rows 2]] threshold vi_gain full sharpness
dict set parameters THRESHOLD_V $threshold
dict set parameters VI_GAIN $vi_gain
dict set parameters FULL_SCALE_A $full
dict set parameters CLAMP_SHARPNESS $sharpness

set rows [table forward.dat 4]
set times [measure::column $rows 0]
set amplitude [amplitudes [measure::period_power $times [measure::column $rows 1] $carrier]]
set current [measure::period_average $times [measure::column $rows 2] $carrier]
set gate [measure::period_average $times [measure::column $rows 3] $carrier]
set ends {150e-9 250e-9}
for {set level 1} {$level <= 12} {incr level} {
    lappend ends [expr {250e-9 + 50e-9 * $level}]
}
set currents {}
set drives {}
set gates {}
foreach end $ends {
    lappend currents [measure::window_power $current [expr {$end - 12e-9}] $end]
    lappend drives [measure::window_power $amplitude [expr {$end - 12e-9}] $end]
    lappend gates [measure::window_power $gate [expr {$end - 12e-9}] $end]
}
set forward_law [lsort -real -index 0 [lmap i $currents a $drives {list $i $a}]]
for {set k 1} {$k < [llength $forward_law]} {incr k} {
    if {[lindex $forward_law $k 1] <= [lindex $forward_law [expr {$k - 1}] 1]} {
        error "model: the output falls as the control current rises to [lindex $forward_law $k 0] A"
    }
}
dict set parameters OFF_AMPLITUDE [measure::window_power $amplitude 1070e-9 1100e-9]

# poles from the steps down from full scale that stay clear of the threshold and the clamp
set gate_steps {}
set envelope_steps {}
for {set level 2} {$level < [llength $ends]} {incr level} {
    set high [lindex $currents [expr {$level - 1}]]
    set low [lindex $currents $level]
    if {$low < 0.05 * $full || $high > 0.9 * $full} {
        continue
    }
    set edge [expr {[lindex $ends [expr {$level - 1}]] + 0.5e-9}]
    lappend gate_steps [step_response $gate $edge [expr {$edge + 30e-9}] \
        [lindex $gates [expr {$level - 1}]] [lindex $gates $level]]
    lappend envelope_steps [step_response $amplitude $edge [expr {$edge + 30e-9}] \
        [lindex $drives [expr {$level - 1}]] [lindex $drives $level]]
}
if {[llength $gate_steps] < 3} {
    error "model: fewer than three control steps between threshold and clamp"
}
dict set parameters GATE_TAU [fit::pole $gate_steps $period]
dict set parameters ENVELOPE_TAU [fit::pole $envelope_steps $period [dict get $parameters GATE_TAU]]

# the model with these parameters
set handle [open [file join $folder andpowerloop_params.svh] w]
dict for {name value} $parameters {
    puts $handle [format "localparam real %s = %.9g;" $name $value]
}
puts $handle "\ntask automatic load_forward_law;"
puts $handle "  forward_points = [llength $forward_law];"
set k 0
foreach point $forward_law {
    puts $handle [format "  forward_current\[%d\] = %.9g;" $k [lindex $point 0]]
    puts $handle [format "  forward_amplitude\[%d\] = %.9g;" $k [lindex $point 1]]
    incr k
}
puts $handle "endtask"
close $handle
set binary [file join $folder andpowerloop_model]
file delete $binary
if {[catch {exec iverilog -g2012 -I $folder -o $binary [file join $root model andpowerloop.sv] \
        [file join $root model andpowerloop_tb.sv] 2>@1} message]} {
    error "model: iverilog failed: $message"
}

# stimulus rows are ns, V at the set-level pins and TXEN
proc run_model {name stimulus block offset_v} {
    global folder binary
    set path [file join $folder $name.stimulus]
    set handle [open $path w]
    foreach row $stimulus {
        puts $handle [format "%.4f %.6f %d" {*}$row]
    }
    close $handle
    set trace [file join $folder $name.trace]
    file delete $trace
    set offset_uv [expr {round(1e6 * $offset_v)}]
    if {[catch {exec vvp -n $binary +stimulus=$path +trace=$trace +block=$block +offset_uv=$offset_uv} message]} {
        error "model: $name failed in the model: $message"
    }
    set rows [measure::read_table $trace 5]
    if {[lindex $rows end 1] < [lindex $stimulus end 0] - 1e3 * $block / $::carrier * 1e6} {
        error "model: the trace of $name stops at [lindex $rows end 1] ns"
    }
    return $rows
}

# the same set-level sequence on transistors and in the model: +10 dBm, then 0, -7 and -10 dBm
set sequence {0 0 60 0 260 0.5 650 0.5 660 0.158114 1100 0.158114 1110 0.070627 1500 0.070627 1510 0.05 2000 0.05}
set txen_ns 50
set windows {p10 500e-9 650e-9 0 950e-9 1100e-9 m10 1850e-9 2000e-9}
set step_ns 1500

set pwl {}
foreach {t half} $sequence {
    lappend pwl ${t}n $half
}
run_deck agreement {agreement.dat} [list @SETLEVEL@ [join $pwl] @TXEN@ ${txen_ns}n \
    @TXENHIGH@ [expr {$txen_ns + 2}]n @STOP@ [lindex $sequence end-1]n]
set rows [table agreement.dat 4]
set transistors [measure::period_power [measure::column $rows 0] [measure::column $rows 1] $carrier]

set stimulus [list {0 0.0 0} [list [expr {$txen_ns + 1}] 0.0 1]]
foreach {t half} $sequence {
    if {$t > $txen_ns + 1} {
        lappend stimulus [list $t [expr {2 * $half * $pin_ratio}] 1]
    }
}
set model [lmap row [run_model agreement $stimulus 1 $offset] {
    lassign $row start end mean
    list [expr {1e-9 * $end}] [expr {1e-3 * 10 ** ($mean / 10)}] [expr {1e-9 * $start}]
}]

set differences {}
foreach {name from to} $windows {
    set model_level($name) [measure::dbm [measure::window_power $model $from $to]]
    set transistor_level($name) [measure::dbm [measure::window_power $transistors $from $to]]
    lappend differences [expr {$model_level($name) - $transistor_level($name)}]
}
set step_worst 0.0
for {set t [expr {1e-9 * $step_ns}]} {$t < [lindex $windows end] - 1e-12} {set t [expr {$t + 50e-9}]} {
    set difference [expr {[measure::dbm [period_at $model $t]] - [measure::dbm [period_at $transistors $t]]}]
    lappend differences $difference
    if {abs($difference) >= abs($step_worst)} {
        set step_worst $difference
        set step_worst_t $t
    }
}
set agreement [measure::worst_magnitude $differences]

# GSM bursts. TXEN rises 20 us ahead of the useful part with the set level at zero, raised-cosine
# ramps of 8 us end 3 us before it and start 3 us after it, and TXEN falls 16 us after it. The
# offset sits at both signs of its limit after calibration.
proc burst_stimulus {w} {
    set useful [expr {1e3 * $mask::useful_us}]
    set start 40000.0
    set end [expr {$start + $useful}]
    set rows [list {0 0 0} [list [expr {$start - 20000}] 0 1]]
    for {set k 0} {$k <= 64} {incr k} {
        set x [expr {$k / 64.0}]
        lappend rows [list [expr {$start - 11000 + 8000 * $x}] [expr {$w * (1 - cos(acos(-1) * $x)) / 2}] 1]
    }
    for {set k 0} {$k <= 64} {incr k} {
        set x [expr {$k / 64.0}]
        lappend rows [list [expr {$end + 3000 + 8000 * $x}] [expr {$w * (1 + cos(acos(-1) * $x)) / 2}] 1]
    }
    lappend rows [list [expr {$end + 16000}] 0 0] [list [expr {$end + 40000}] 0 0]
    return $rows
}

set residual_limit 0.5e-3
set mask_margin {}
set burst_lines {}
foreach level {10 0 -10} {
    set w [expr {10 ** (($level - 10) / 20.0)}]
    foreach sign {1 -1} {
        set name burst_[string map {- m} $level]_[expr {$sign > 0 ? "plus" : "minus"}]
        set blocks [lmap row [run_model $name [burst_stimulus $w] 18 [expr {$sign * $residual_limit}]] {
            lassign $row start end mean highest lowest
            list [expr {1e-3 * $start - 40.0}] [expr {1e-3 * $end - 40.0}] $mean $highest $lowest
        }]
        set burst_level [mask::burst_level $blocks]
        lassign [mask::margin $blocks $burst_level] margin at
        set edges [lmap block $blocks {
            if {[lindex $block 1] > 0 && [lindex $block 0] < $mask::useful_us} continue
            set block
        }]
        lassign [mask::margin $edges $burst_level] edge_margin edge_at
        lappend burst_lines [format "burst at %s dBm, offset %+.1f mV: level %.2f dBm, margin %.2f dB at %.2f us, outside the useful part %.2f dB at %.2f us" \
            [string map {+0 0} [format %+d $level]] [expr {1e3 * $sign * $residual_limit}] $burst_level $margin $at $edge_margin $edge_at]
        if {$mask_margin eq "" || $margin < $mask_margin} {
            set mask_margin $margin
        }
        if {$level == 10 && $sign > 0} {
            set handle [open [file join $folder model_burst.dat] w]
            puts $handle "time_us power_dbm upper_dbm lower_dbm"
            foreach block $blocks {
                lassign $block start end mean
                set t [expr {($start + $end) / 2}]
                set lower [mask::lower $t $burst_level]
                if {$lower eq ""} {
                    set lower nan
                } else {
                    set lower [format %.3f $lower]
                }
                puts $handle [format "%.3f %.3f %.3f %s" $t $mean [mask::upper $t $burst_level] $lower]
            }
            close $handle
        }
    }
}

puts "model parameters: [file join $folder andpowerloop_params.svh]"
dict for {name value} $parameters {
    puts [format "  %-16s %.6g" $name $value]
}
puts [format "  %-16s %.6g" offset_v $offset]
puts "front end operating point: [join [lmap {token value} $operating {format "%s %s" [string tolower [string trim $token @]] $value}] {, }]"
puts "  forward law (A, V): [join [lmap point $forward_law {format %.3g/%.3g {*}$point}]]"
foreach {name from to} $windows {
    puts [format "level at %s dBm: model %.3f dBm, transistors %.3f dBm" [string map {p + m -} $name] $model_level($name) $transistor_level($name)]
}
puts [format "step to -10 dBm: worst sample %.3f dB at %.3f us" $step_worst [expr {1e6 * $step_worst_t}]]
puts [join $burst_lines \n]
foreach name {p10 0 m10} {
    measure::say model_${name}_dbm $model_level($name)
    measure::say transistor_${name}_dbm $transistor_level($name)
}
measure::say step_worst_db $step_worst
measure::say agree_db $agreement
measure::say mask_margin_db $mask_margin
