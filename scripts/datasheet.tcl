package require Tcl 8.6
package require json
package require csv

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
namespace eval datasheet {}

proc datasheet::read_text {path} {
    if {![file readable $path]} {
        error "datasheet: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# [[corner]] and [[spec]] tables of a limits or configuration file, one dict a table
proc datasheet::read_tables {path kind} {
    set tables {}
    set current {}
    set inside 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$name eq $kind}]
            set current {}
            continue
        }
        if {![regexp {^([\w.]+)\s*=\s*(.+)$} $line -> key value]} {
            error "datasheet: unreadable line $number of $path: $line"
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value] && $value ni {true false}
                && ![regexp {^[\[\{].*[\]\}]$} $value]} {
            error "datasheet: unreadable value on line $number of $path: $value"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# the rows' values of a sign-off run, by row, each a list of {where value netlist}
proc datasheet::read_values {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header of a values table"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split [string trim $line]} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]]} {
            error "datasheet: unreadable line in $path: $line"
        }
        lassign $fields row where value unit netlist
        dict lappend values $row [list $where $value $netlist]
    }
    if {[dict size $values] == 0} {
        error "datasheet: $path holds no values"
    }
    return $values
}

# the value nearest its limit: the least under a floor, the greatest under a ceiling
proc datasheet::worst {spec numbers} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && !$has_max} {
        return [tcl::mathfunc::min {*}$numbers]
    }
    if {$has_max && !$has_min} {
        return [tcl::mathfunc::max {*}$numbers]
    }
    set worst [lindex $numbers 0]
    foreach number $numbers {
        if {$has_min} {
            set margin [expr {min($number - [dict get $spec min], [dict get $spec max] - $number)}]
            set worst_margin [expr {min($worst - [dict get $spec min], [dict get $spec max] - $worst)}]
        } else {
            set margin [expr {-abs($number)}]
            set worst_margin [expr {-abs($worst)}]
        }
        if {$margin < $worst_margin} {
            set worst $number
        }
    }
    return $worst
}

proc datasheet::corner_of {where} {
    lindex [split $where " ,"] 0
}

# least, typical and greatest of a row over corners; typical is the worst value at tt
proc datasheet::summary {spec entries} {
    set numbers [lmap entry $entries {lindex $entry 1}]
    if {[llength $numbers] == 0} {
        error "datasheet: a row without values"
    }
    set typical [lmap entry $entries {
        if {[corner_of [lindex $entry 0]] ne "tt"} continue
        lindex $entry 1
    }]
    if {[llength $typical]} {
        set typical [worst $spec $typical]
    }
    return [list [tcl::mathfunc::min {*}$numbers] $typical [tcl::mathfunc::max {*}$numbers]]
}

# a limit as a datasheet writes it
proc datasheet::limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {$has_min} {
        set text ">= [dict get $spec min]"
    } elseif {$has_max} {
        set text "<= [dict get $spec max]"
    } else {
        set text reported
    }
    if {[dict exists $spec statistic]} {
        set text "[dict get $spec statistic] $text"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text ", stretch"
    }
    return $text
}

proc datasheet::number {value digits} {
    if {$value eq ""} {
        return ""
    }
    set text [format %.${digits}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# sign-off verdict, each spec item's status and the whole report of a run
proc datasheet::read_report {path} {
    set report [json::json2dict [read_text $path]]
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "datasheet: $path has no $key"
        }
    }
    set status {}
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            dict set status [dict get $item name] [list [dict get $item status] [dict get $item text]]
        }
    }
    # stretch rows gate nothing and stand only in the notes
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\w+), (met|missed|measured) (.*)$} $note -> name state text]} {
                dict set status $name [list [dict get {met pass missed fail measured reported} $state] $text]
            }
        }
    }
    return [list [dict get $report verdict] $status $report]
}

# keyed lines of the pending list
proc datasheet::read_pending {path} {
    set items {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "datasheet: unreadable line in $path: $line"
        }
        lappend items $key [string trim $reason]
    }
    return $items
}

# fills @name@ marks of a template; a mark left over is an error
proc datasheet::fill {template parts} {
    set map {}
    dict for {name text} $parts {
        lappend map @$name@ $text
    }
    set text [string map $map $template]
    if {[regexp {@[a-z_]+@} $text mark]} {
        error "datasheet: the template's $mark has no text"
    }
    return $text
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# per-period level in dB against the final level, from each held set level's start
proc datasheet::step_traces {path} {
    set record [measure::burst_record $path {rfout vset txen}]
    set traces {}
    foreach step [measure::set_steps [dict get $record times] [dict get $record vset] 0.5e-6] {
        lassign $step step_time end from_dbm to_dbm
        set final [measure::tail_dbm [dict get $record series] $end]
        set points [lmap point [measure::after_step [dict get $record series] $step_time $end] {
            lassign $point t level
            list [expr {1e6 * ($t - $step_time)}] [expr {$level - $final}]
        }]
        lappend traces [list [expr {round($to_dbm)}] $points]
    }
    return $traces
}

# vctrl and the trim code from enable to a little after calibration ends, with the kept code
proc datasheet::calibration_trace {path} {
    set rows [measure::read_table $path 13]
    set times [measure::column $rows 0]
    set enabled [measure::rise_time $times [measure::column $rows 1] 0.9]
    set done [measure::rise_time $times [measure::column $rows 2] 0.9]
    set kept [measure::code_at $times [lmap index {7 8 9 10 11 12} {measure::column $rows $index}] $done]
    set points {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $enabled - 2e-6 || $t > $done + 3e-6} {
            continue
        }
        lappend points [list [expr {1e6 * ($t - $enabled)}] [lindex $row 5] [measure::code_of [lrange $row 7 12]]]
    }
    return [list [expr {1e6 * ($done - $enabled)}] $kept $points]
}

proc datasheet::write_points {path points} {
    write_text $path [join [lmap point $points {join $point " "}] \n]\n
}

proc datasheet::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: no gnuplot on the path"
    }
    exec gnuplot $script 2>@1
}

proc datasheet::bench_of {spec} {
    lindex [split [dict get $spec figure] .] 0
}

# the bench of a row and what it simulates
proc datasheet::source_of {spec} {
    set bench [bench_of $spec]
    switch -- $bench {
        loop - step - maxout - startcal - detector - trimdac - startup {
            return "$bench, extracted"
        }
        erramp - comparator - biasgen {
            return "$bench, schematic"
        }
        model {
            if {[dict get $spec name] eq "model_agreement"} {
                return "model bench, model and extracted"
            }
            return "model bench, model"
        }
        logic {
            return "logic bench, RTL in Icarus"
        }
        flow {
            return "OpenROAD flow"
        }
    }
    error "datasheet: no source is known for the bench of [dict get $spec figure]"
}

proc datasheet::sampled {spec} {
    return [expr {[dict exists $spec samples] && [dict get $spec samples] > 0}]
}

# the datasheet's lines: a group title, or a row with its parameter, conditions and decimals
namespace eval datasheet {
    variable lines {
        {{Output and level}}
        {max_output {maximum output} {set level above full scale} 2}
        {driver_vds_peak {peak driver drain-source voltage} {VBAT 4.2 V, full power} 2}
        {harmonic_2 {second harmonic} {full power} 1}
        {harmonic_3 {third harmonic} {full power} 1}
        {level_error_p10 {level error} {+10 dBm, after calibration} 2}
        {level_error_0 {level error} {0 dBm, after calibration} 2}
        {level_error_m10 {level error} {-10 dBm, after calibration} 2}
        {level_error_m15 {level error} {-15 dBm, after calibration} 2}
        {function_corners {worst level error} {+10, 0 and -10 dBm} 2}
        {level_window_drift {level drift across a reading window} {first and last 0.1 us, every level} 3}
        {total_power {total power, VBAT and VDD} {+10 dBm} 1}
        {{Loop dynamics}}
        {step_max_settle {settling to 0.5 dB} {3 dB step to +10 dBm} 2}
        {step_max_overshoot {overshoot} {3 dB step to +10 dBm} 2}
        {step_min_settle {settling to 0.5 dB} {3 dB step to -10 dBm} 2}
        {step_min_overshoot {overshoot} {3 dB step to -10 dBm} 2}
        {loop_sign {integrator fall rate} {output above the set level} 1}
        {erramp_phase_margin {error amplifier phase margin} {integrator connection, input at 0.6 and 1.5 V} 1}
        {biasgen_overshoot {bias generator overshoot} {10% control step, RF on} 1}
        {biasgen_bandwidth {bias generator loop bandwidth} {10% control step, RF on} 1}
        {{Calibration and offset}}
        {calibration_time {calibration time} {1 MHz clock} 1}
        {loop_offset {loop offset after calibration} {at vdet - vrep} 3}
        {offset_before_trim {loop offset before trim} {at vdet - vrep} 2}
        {offset_before_sigma {loop offset before trim} {at vdet - vrep} 2}
        {trim_step {trim step} {at vdet - vrep} 3}
        {comparator_offset {comparator offset} {} 2}
        {detector_sensitivity {detector output} {-10 dBm at RFOUT, vdet - vrep} 2}
        {set_common_mode {set-level common-mode rejection} {10 mV common-mode error} 3}
        {{Burst control}}
        {output_txen_low {output with TXEN low} {clock stopped} 1}
        {output_before_ramp {output before the set-level ramp} {TXEN high, set level zero} 1}
        {burst_edge_rise {rise after TXEN falls} {within 200 ns} 2}
        {forward_off_output {forward path output, fwd_en low} {zero control current} 1}
        {forward_recovery {forward path recovery} {fwd_en rising, 10 uA control} 1}
        {{Start-up from zero supplies}}
        {startup_bias {detector bias at the end over its operating point} {} 3}
        {startup_bias_design {detector bias at the end over its 3.5 uA design value} {} 2}
        {startup_bias_time {detector bias settling} {3 us VDD ramp} 2}
        {startup_comparator {wrong first decisions} {20 mV either side} 0}
        {startup_driver_gate {driver gate peak} {VBAT before VDD} 0}
        {{Model and logic}}
        {model_agreement {model against transistors} {+10, 0, -10 dBm and a 3 dB step} 3}
        {model_time_mask {GSM time-mask margin} {six modelled bursts} 2}
        {logic_bench {failed checks of the logic's testbench} {} 0}
        {logic_reset {outputs unknown after reset} {} 0}
        {flow_routed {routing and DRC violations} {OpenROAD flow} 0}
        {flow_setup {worst setup slack} {slow and fast, 5% derate} 2}
        {flow_hold {worst hold slack} {slow and fast, 5% derate} 2}
    }
    # function_typical is function_corners at tt alone
    variable left_out {function_typical}
}

proc datasheet::source_name {netlist} {
    switch -- $netlist {
        layout {return extracted}
        schematic {return schematic}
    }
    return $netlist
}

# one line of the characteristics: min, typ and max over the corners, the range of a mismatch set,
# or the statistic that the set is judged on
proc datasheet::characteristic {spec entries digits} {
    if {[sampled $spec] && [dict exists $spec statistic]} {
        if {[llength $entries] != 1} {
            error "datasheet: [dict get $spec name] has [llength $entries] values, not one statistic"
        }
        lassign [lindex $entries 0] where value
        return [list "" [number $value $digits] "" $where]
    }
    set places [lsort -unique [lmap entry $entries {corner_of [lindex $entry 0]}]]
    if {[sampled $spec]} {
        if {$places ne "tt" || [llength $entries] != [dict get $spec samples]} {
            error "datasheet: [dict get $spec name] has [llength $entries] values at $places, not its mismatch set at tt"
        }
        set numbers [lmap entry $entries {lindex $entry 1}]
        return [list [number [tcl::mathfunc::min {*}$numbers] $digits] "" \
            [number [tcl::mathfunc::max {*}$numbers] $digits] "[llength $entries] samples at tt"]
    }
    lassign [summary $spec $entries] least typical greatest
    if {$places eq "tt"} {
        return [list "" [number $typical $digits] "" tt]
    }
    return [list [number $least $digits] [number $typical $digits] [number $greatest $digits] [join $places {, }]]
}

proc datasheet::status_text {status stretch} {
    switch -- $status {
        pass {return met}
        fail {return [expr {$stretch ? "stretch, not met" : "not met"}]}
    }
    return $status
}

proc datasheet::joined {conditions extra} {
    join [lsearch -all -inline -not -exact [list $conditions $extra] ""] {, }
}

# the characteristics table and the table at each corner
proc datasheet::characteristics {specs values status corners} {
    variable lines
    variable left_out
    set known $left_out
    set rows {}
    set per_corner {}
    foreach line $lines {
        if {[llength $line] == 1} {
            lappend rows [list "**[lindex $line 0]**" "" "" "" "" "" "" "" ""]
            continue
        }
        lassign $line name parameter conditions digits
        lappend known $name
        if {![dict exists $specs $name]} {
            error "datasheet: no row $name in the sign-off configuration"
        }
        if {![dict exists $values $name]} {
            error "datasheet: the sign-off run has no value of $name"
        }
        if {![dict exists $status $name]} {
            error "datasheet: the sign-off report has no status of $name"
        }
        set spec [dict get $specs $name]
        set entries [dict get $values $name]
        lassign [characteristic $spec $entries $digits] least typical greatest where
        if {[sampled $spec]} {
            set conditions [joined $conditions $where]
        } elseif {$where eq "tt" && [bench_of $spec] ni {logic flow}} {
            set conditions [joined $conditions "tt only"]
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend rows [list $parameter $conditions $least $typical $greatest $unit [limit_text $spec] \
            [status_text [lindex [dict get $status $name] 0] $stretch] \
            [source_of $spec]]

        if {![sampled $spec] && [llength $entries] > 1} {
            set cells [list "$parameter[expr {$conditions eq "" ? "" : ", $conditions"}]" $unit]
            foreach corner $corners {
                lappend cells [join [lmap entry $entries {
                    if {[corner_of [lindex $entry 0]] ne $corner} continue
                    number [lindex $entry 1] $digits
                }] {, }]
            }
            lappend per_corner $cells
        }
    }
    foreach name [dict keys $specs] {
        if {$name ni $known} {
            error "datasheet: the row $name has no line in the datasheet"
        }
    }
    return [list \
        [table {parameter conditions min typ max unit limit status source} $rows] \
        [table [concat {parameter unit} $corners] $per_corner]]
}

proc datasheet::corner_table {tables} {
    set rows {}
    foreach corner $tables {
        set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        regexp {vbat\s*=\s*([0-9.]+)} [dict get $corner params] -> vbat
        lappend rows [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
            $passives [dict get $corner vdd] $vbat]
    }
    table {corner process {temperature (C)} {resistors and capacitors} {VDD (V)} {VBAT (V)}} $rows
}

# model and transistor levels, the step and the bursts from the model bench's log
proc datasheet::model_table {path} {
    set text [read_text $path]
    set rows {}
    foreach {- level model transistors} [regexp -all -inline {level at (\S+) dBm: model (\S+) dBm, transistors (\S+) dBm} $text] {
        lappend rows [list "level at $level dBm (dBm)" $model $transistors]
    }
    if {[llength $rows] != 3} {
        error "datasheet: $path does not hold the model's three levels"
    }
    if {![regexp {step to -10 dBm: worst sample (\S+) dB at (\S+) us} $text -> worst at]} {
        error "datasheet: $path does not hold the model's step"
    }
    lappend rows [list "largest difference in the step to -10 dBm, worst sample at $at us of the run (dB)" $worst ""]
    set bursts {}
    foreach {- level offset burst margin at edge edge_at} [regexp -all -inline \
            {burst at (\S+) dBm, offset (\S+) mV: level (\S+) dBm, margin (\S+) dB at (\S+) us, outside the useful part (\S+) dB at (\S+) us} $text] {
        lappend bursts [list $level $offset $burst $margin $at $edge $edge_at]
    }
    if {[llength $bursts] != 6} {
        error "datasheet: $path does not hold the six modelled bursts"
    }
    return [list [table {figure model transistors} $rows] \
        [table {{set level (dBm)} {offset (mV)} {burst level (dBm)} {margin (dB)} {at (us)} {margin outside the useful part (dB)} {at (us)}} $bursts]]
}

variable datasheet::terminal {set terminal pngcairo noenhanced size 640,480 font "DejaVu Sans,9"}
variable datasheet::colours {tt "#1f77b4" ss_cold "#2ca02c" ss_hot "#d62728" ff_cold "#9467bd"}

proc datasheet::plot_level {work png values corners} {
    variable terminal
    variable colours
    set curves {}
    set errors {}
    foreach corner $corners {
        set points {}
        foreach {name level} {level_error_m15 -15 level_error_m10 -10 level_error_0 0 level_error_p10 10} {
            foreach entry [dict get $values $name] {
                if {[lindex $entry 0] eq $corner} {
                    lappend points [list $level [expr {$level + [lindex $entry 1]}] [lindex $entry 1]]
                }
            }
        }
        if {[llength $points] != 4} {
            error "datasheet: the loop's four levels are not all there at $corner"
        }
        set data [file join $work level_$corner.dat]
        write_points $data $points
        lappend curves "'$data' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title '$corner'"
        lappend errors "'$data' using 1:3 with linespoints pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    set script [file join $work level.gp]
    write_text $script [join [list $terminal "set output '$png'" \
        "set multiplot layout 2,1" "set grid" "set key top left" "set xrange \[-16:11\]" \
        "set ylabel 'output (dBm)'" \
        "plot x with lines lc rgb 'gray' title 'set level', [join $curves {, }]" \
        "set xlabel 'set level (dBm)'" "set ylabel 'level error (dB)'" "set yrange \[-2.5:2.5\]" "set key bottom left" \
        "plot 1.5 with lines lc rgb 'gray' dt 2 notitle, -1.5 with lines lc rgb 'gray' dt 2 notitle, [join $errors {, }]" \
        "unset multiplot"] \n]\n
    gnuplot $script
}

proc datasheet::plot_steps {work png folders} {
    variable terminal
    variable colours
    set curves {10 {} -10 {}}
    dict for {corner folder} $folders {
        foreach trace [step_traces [file join $folder step.dat]] {
            lassign $trace to points
            if {$to ni {10 -10}} {
                continue
            }
            set data [file join $work step_${corner}_$to.dat]
            write_points $data $points
            dict lappend curves $to "'$data' using 1:2 with lines lw 1.5 lc rgb '[dict get $colours $corner]' title '$corner'"
        }
    }
    set commands [list $terminal "set output '$png'" "set multiplot layout 2,1" "set grid" \
        "set xrange \[0:0.7\]" "set ylabel 'level against final (dB)'"]
    foreach to {10 -10} title {{3 dB step from +7 to +10 dBm} {3 dB step from -7 to -10 dBm}} {
        if {[llength [dict get $curves $to]] != [dict size $folders]} {
            error "datasheet: not every corner's step record has its step to $to dBm"
        }
        if {$to == -10} {
            lappend commands "set xlabel 'time after the step (us)'"
        }
        lappend commands "set title '$title'" \
            "plot 0.5 with lines lc rgb 'gray' dt 2 notitle, -0.5 with lines lc rgb 'gray' dt 2 notitle, [join [dict get $curves $to] {, }]"
    }
    lappend commands "unset multiplot"
    set script [file join $work step.gp]
    write_text $script [join $commands \n]\n
    gnuplot $script
}

proc datasheet::plot_calibration {work png path} {
    variable terminal
    lassign [calibration_trace $path] duration kept points
    set data [file join $work calibration.dat]
    write_points $data $points
    set script [file join $work calibration.gp]
    write_text $script [join [list $terminal "set output '$png'" "set multiplot layout 2,1" "set grid" \
        "set xrange \[-2:[expr {ceil($duration) + 3}]\]" "set xtics 32" "set key off" \
        "set ylabel 'vctrl (V)'" "plot '$data' using 1:2 with lines lc rgb '#1f77b4'" \
        "set xlabel 'time after EN (us)'" "set ylabel 'trim code'" "set yrange \[-2:65\]" "set ytics 16" \
        "plot '$data' using 1:3 with steps lc rgb '#d62728'" "unset multiplot"] \n]\n
    gnuplot $script
    return [list $duration $kept]
}

proc datasheet::plot_burst {work png path} {
    variable terminal
    set rows [measure::read_table $path 4]
    set script [file join $work burst.gp]
    write_text $script [join [list $terminal "set output '$png'" "set grid" "set key center center" \
        "set xlabel 'time from the start of the useful part (us)'" "set ylabel 'output (dBm)'" \
        "set yrange \[-70:20\]" "set xrange \[-50:600\]" \
        "plot '$path' skip 1 using 1:2 with lines lw 1.5 lc rgb '#1f77b4' title 'model', '' skip 1 using 1:3 with lines lc rgb 'gray' title 'template, upper', '' skip 1 using 1:4 with lines lc rgb 'gray' dt 2 title 'template, lower'"] \n]\n
    gnuplot $script
}

proc datasheet::run_folder {run bench where} {
    set folder [file join $run spec $bench $where]
    if {![file isdirectory $folder]} {
        error "datasheet: no run folder $folder; run the sign-off first (make check)"
    }
    return $folder
}

# the commit of the work tree, marked where files outside doc/ differ from it
proc datasheet::revision {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "datasheet: $root is not a git work tree"
    }
    set changes [exec git -C $root status --porcelain -- . :!doc]
    return [expr {$changes eq "" ? $commit : "$commit with uncommitted changes"}]
}

proc datasheet::main {root run core_run out} {
    # make check writes the revision before the sign-off runs
    set stamp [file join [file dirname $run] revision]
    set revision [string trim [read_text $stamp]]
    if {$revision eq "" || [file mtime $stamp] > [file mtime [file join $run report.json]]} {
        error "datasheet: $stamp does not name the revision of the last sign-off run; run make check"
    }

    set work [file join $root build datasheet]
    file mkdir $work [file join $out datasheet]
    set config [file join $root signoff andpowerloop.toml]
    set limits [file join $root signoff andpowerloop.limits.toml]

    set specs {}
    foreach path [list $limits $config] {
        foreach spec [read_tables $path spec] {
            dict set specs [dict get $spec name] $spec
        }
    }
    set corner_tables [read_tables $limits corner]
    set corners [lmap corner $corner_tables {dict get $corner name}]
    set values [read_values [file join $run spec values.csv]]
    lassign [read_report [file join $run report.json]] verdict status
    lassign [read_report [file join $core_run report.json]] core_verdict - core_report
    set core_figures [dict get $core_report figures]
    set pending [read_pending [file join $root signoff pending]]
    set parts {}

    lassign [characteristics $specs $values $status $corners] main per_corner
    dict set parts characteristics $main
    dict set parts per_corner $per_corner
    dict set parts corners [corner_table $corner_tables]

    # plots
    set plots [file join $out datasheet]
    plot_level $work [file join $plots level.png] $values $corners
    set steps {}
    foreach corner $corners {
        dict set steps $corner [run_folder $run step $corner]
    }
    plot_steps $work [file join $plots step.png] $steps
    set calibration [file join [run_folder $run startcal tt_sample_1] startcal.dat]
    lassign [plot_calibration $work [file join $plots calibration.png] $calibration] duration kept
    dict set parts calibration [format "The integrator output vctrl and the trim code from EN to CALDONE, from the startcal bench at tt with mismatch sample 1 (extracted). CALDONE rises %.1f us after EN with code %d kept." $duration $kept]
    set model [run_folder $run model tt]
    plot_burst $work [file join $plots burst.png] [file join $model model_burst.dat]
    lassign [model_table [file join $model command.log]] levels bursts
    dict set parts model "$levels\n\n$bursts"

    # layout
    foreach figure {detcore.area_um2 detcore.wiring_fF} {
        if {![dict exists $core_figures $figure]} {
            error "datasheet: the detcore report has no $figure"
        }
    }
    set checks {}
    foreach name {drc lvs} {
        foreach item [dict get $core_report checks $name items] {
            lappend checks [list $name [dict get $item status] [dict get $item text]]
        }
    }
    dict set parts layout [join [list \
        [format "detcore measures %.0f um2 and carries %.0f fF of extracted wiring capacitance. Its sign-off configuration ended with %s." \
            [dict get $core_figures detcore.area_um2] [dict get $core_figures detcore.wiring_fF] $core_verdict] \
        "" [table {check status result} $checks]] \n]

    # open items
    set unmet {}
    dict for {name item} $status {
        lassign $item state text
        if {$state eq "fail"} {
            regsub {^on the \w+: } $text "" text
            lappend unmet [list $name $text]
        }
    }
    set open [list "The sign-off of andpowerloop ended with $verdict and that of detcore with $core_verdict."]
    if {[llength $unmet]} {
        lappend open "" "Rows not met in that run:" "" [table {row result} $unmet]
    }
    lappend open "" "Items that stay open, with their reasons:" ""
    foreach {key reason} $pending {
        lappend open "- $key: $reason"
    }
    dict set parts unmet [join $open \n]

    set date [clock format [file mtime [file join $run report.json]] -format %Y-%m-%d -gmt 1]
    dict set parts generated "This file is generated by `make datasheet` (scripts/datasheet.tcl from doc/datasheet.md.in) from the sign-off run of $revision of $date, left in build/signoff. Every figure names its bench."
    write_text [file join $out datasheet.md] [fill [read_text [file join $root doc datasheet.md.in]] $parts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 2 && [lindex $argv 0] eq "revision"} {
        puts [datasheet::revision [lindex $argv 1]]
    } elseif {$argc == 4} {
        datasheet::main {*}$argv
    } else {
        puts stderr "usage: tclsh scripts/datasheet.tcl ROOT RUN CORE_RUN OUT, or revision ROOT"
        exit 2
    }
}
