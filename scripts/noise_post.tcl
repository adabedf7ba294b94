set scripts [file dirname [file normalize [info script]]]
source [file join $scripts measure.tcl]
source [file join $scripts noise.tcl]

set root [file dirname $scripts]
set pi [expr {acos(-1)}]

# +10 dBm into 50 ohm, 30 clocks of 1 MHz, the 208 clocks from enable to CALDONE
set amplitude [expr {sqrt(2 * 50 * 10e-3)}]
set window 30e-6
set calibration 208e-6
set offset 20e6
set block_names {xdet detcore xamp "error amplifier" xcmp comparator xdist distributor xset "set-level source"}

proc spectrum {folder name columns} {
    set rows [measure::read_table [file join $folder $name] $columns]
    return [lmap index [lrange {0 1 2} 0 [expr {$columns - 1}]] {measure::column $rows $index}]
}

proc law_path {arguments} {
    if {[llength $arguments] > 1} {
        return [lindex $arguments 1]
    }
    return [file join $::root build noise law_$::env(SIGNOFF_CORNER).log]
}

# figures that a post printed
proc post_figures {path} {
    set figures [dict create]
    foreach line [split [noise::read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

lassign $argv mode
set arguments [lrange $argv 1 end]
if {[llength $arguments]} {
    set folder [lindex $arguments 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder ""
}

switch -- $mode {
    target {
        lassign [noise::forward_point [noise::forward_law [noise::read_text [lindex $arguments 0]]] $amplitude] current
        puts [format %.4g $current]
    }

    calnoise {
        lassign [spectrum $folder calnoise.dat 3] freqs output input
        set gains [lmap o $output i $input {expr {$o / $i}}]
        set inputs [lmap i $input {expr {$i * $i}}]

        # integrator gain as the drift per volt of vdet - vrep, read where it integrates
        set drift [expr {[noise::value_at $freqs $gains 1e3] * 2 * $pi * 1e3}]
        measure::say integrator_gain_v_per_us [expr {$drift * 1e-6}]
        measure::say decision_gain [expr {$drift * $window}]

        set variance [noise::window_variance $freqs $inputs $window [expr {1 / $calibration}]]
        set variance_1hz [noise::window_variance $freqs $inputs $window 1.0]
        measure::say input_white_nv [expr {1e9 * sqrt([noise::value_at $freqs $inputs 1e6])}]
        measure::say input_1khz_nv [expr {1e9 * sqrt([noise::value_at $freqs $inputs 1e3])}]
        measure::say front_noise_uv [expr {1e6 * sqrt($variance)}]
        measure::say front_noise_from_1hz_uv [expr {1e6 * sqrt($variance_1hz)}]

        # comparator input pair, bounded by a 10 GHz noise bandwidth
        lassign [spectrum $folder comparator_noise.dat 2] cmp_freqs cmp_input
        set cmp_powers [lmap i $cmp_input {expr {$i * $i}}]
        set cmp_variance [noise::integrate $cmp_freqs $cmp_powers [expr {1 / $calibration}] 1e10]
        set cmp_referred [expr {$cmp_variance / pow($drift * $window, 2)}]
        measure::say comparator_noise_uv [expr {1e6 * sqrt($cmp_variance)}]
        measure::say comparator_referred_uv [expr {1e6 * sqrt($cmp_referred)}]

        set sigma [expr {sqrt($variance + $cmp_referred)}]
        measure::say decision_sigma_uv [expr {1e6 * $sigma}]
        measure::say decision_3sigma_mv [expr {3e3 * $sigma}]
        measure::say decision_3sigma_from_1hz_mv [expr {3e3 * sqrt($variance_1hz + $cmp_referred)}]

        # share of each block in the decision variance
        lassign [noise::block_power [noise::read_raw [file join $folder calnoise_parts.raw]]] powers void
        measure::say void_devices [llength $void]
        foreach device $void {
            puts "void: $device"
        }
        set parts 0.0
        set shares {}
        dict for {block values} $powers {
            set referred [lmap p $values g $gains {expr {$p / ($g * $g)}}]
            set part [noise::window_variance $freqs $referred $window [expr {1 / $calibration}]]
            set parts [expr {$parts + $part}]
            lappend shares $block $part
        }
        foreach {block part} $shares {
            if {$part > 1e-3 * $parts} {
                measure::say share_${block}_pct [expr {100 * $part / $parts}]
            }
        }
        measure::say parts_over_total [expr {$parts / $variance}]

        # thermal noise of one res_high_po and one ideal resistor against 4kTR
        foreach {name file} {poly poly_noise.dat ideal ideal_noise.dat} {
            lassign [spectrum $folder $file 3] r_freqs r_output r_input
            set worst 1.0
            foreach o $r_output i $r_input {
                set ratio [expr {$o * $o / [noise::thermal [expr {$o / $i}] $env(SIGNOFF_TEMP)]}]
                if {abs($ratio - 1) >= abs($worst - 1)} {
                    set worst $ratio
                }
            }
            measure::say ${name}_resistor_ohm [expr {[lindex $r_output 0] / [lindex $r_input 0]}]
            measure::say ${name}_noise_over_4ktr $worst
        }
    }

    amnoise {
        set law [noise::forward_law [noise::read_text [law_path $arguments]]]
        lassign [noise::forward_point $law $amplitude] current gain
        if {![regexp -line {^control_ua = (\S+)$} [noise::read_text [file join $folder run.log]] -> held]} {
            error "noise: the run printed no control current"
        }
        if {abs($held * 1e-6 / $current - 1) > 0.01} {
            error "noise: the run held [format %.2f $held] uA, not the law's [format %.2f [expr {1e6 * $current}]] uA"
        }
        measure::say law_current_ua [expr {1e6 * $current}]
        measure::say law_gain_v_per_ma [expr {1e-3 * $gain}]

        lassign [spectrum $folder gate_transfer.dat 2] t_freqs transfer
        set transimpedance [noise::value_at $t_freqs $transfer 1e3]
        measure::say gate_transimpedance_kohm [expr {1e-3 * $transimpedance}]
        measure::say gate_transfer_20mhz_db [expr {20 * log10([noise::value_at $t_freqs $transfer $offset] / $transimpedance)}]

        # the gate noise of the control path, referred to an equal control current in both paths
        lassign [spectrum $folder amnoise.dat 2] freqs output
        lassign [noise::block_power [noise::read_raw [file join $folder amnoise_parts.raw]]] powers void
        measure::say void_devices [llength $void]
        foreach device $void {
            puts "void: $device"
        }
        set control {xamp xdet xset xcmp xdist xbiasa xbiasb}
        set others {}
        foreach block [dict keys $powers] {
            if {$block ni $control} {
                lappend others $block
            }
        }
        set control_power [noise::value_at $freqs [noise::blocks_sum $powers $control] $offset]
        set all_power [noise::value_at $freqs [noise::blocks_sum $powers [dict keys $powers]] $offset]
        set total_power [expr {pow([noise::value_at $freqs $output $offset], 2)}]
        measure::say parts_over_total [expr {$all_power / $total_power}]

        set current_noise [expr {sqrt($control_power) / $transimpedance}]
        measure::say equivalent_control_noise_pa [expr {1e12 * $current_noise}]
        measure::say am_noise_dbc_hz [noise::am_dbc [expr {$gain * $current_noise}] $amplitude]
        if {[llength $others]} {
            set other_power [noise::value_at $freqs [noise::blocks_sum $powers $others] $offset]
            if {$other_power > 0} {
                measure::say other_am_noise_dbc_hz \
                    [noise::am_dbc [expr {$gain * sqrt($other_power) / $transimpedance}] $amplitude]
            }
        }
        foreach block $control {
            set part [noise::value_at $freqs [dict get $powers $block] $offset]
            measure::say share_${block}_pct [expr {100 * $part / $control_power}]
        }

        lassign [spectrum $folder control_noise.dat 2] c_freqs c_output
        measure::say control_current_noise_pa [expr {1e12 * [noise::value_at $c_freqs $c_output $offset]}]
    }

    report {
        lassign $arguments residual_mv commit
        set corners [lrange $arguments 2 end]
        puts "# Noise estimates\n"
        puts "Estimates from .noise at the operating points of a calibration decision and of +10 dBm, with detcore extracted and every other block its schematic, on commit $commit (make noise). ngspice has no periodic noise analysis, so neither figure is a simulation of the clocked or RF-driven circuit.\n"

        puts "## Calibration decision\n"
        puts "| corner | integrator gain over 30 us | vdet - vrep noise at 1 kHz (nV/rtHz) | at 1 MHz (nV/rtHz) | front end, from 4.8 kHz (uV rms) | front end, from 1 Hz (uV rms) | comparator bound over the gain (uV rms) | 3 sigma (mV) | with the $residual_mv mV residual (mV) | limit (mV) |"
        puts "|---|---|---|---|---|---|---|---|---|---|"
        foreach corner $corners {
            set figures [post_figures [file join $root build signoff noise cal_$corner spec calnoise $corner post.log]]
            set sum [expr {$residual_mv + [dict get $figures decision_3sigma_mv]}]
            puts [format "| %s | %.0f | %.0f | %.1f | %.1f | %.1f | %.2f | %.3f | %.3f | 0.5 |" $corner \
                [dict get $figures decision_gain] [dict get $figures input_1khz_nv] [dict get $figures input_white_nv] \
                [dict get $figures front_noise_uv] [dict get $figures front_noise_from_1hz_uv] \
                [dict get $figures comparator_referred_uv] [dict get $figures decision_3sigma_mv] $sum]
            dict set shares $corner [dict filter $figures key share_*]
            dict set resistors $corner [list [dict get $figures poly_noise_over_4ktr] [dict get $figures ideal_noise_over_4ktr]]
        }
        puts ""
        foreach corner $corners {
            set words [lmap {name value} [dict get $shares $corner] {
                set block [string range $name 6 end-4]
                if {[dict exists $::block_names $block]} {
                    set block [dict get $::block_names $block]
                }
                format "%s %.1f%%" $block $value
            }]
            puts "Shares of the decision variance at $corner: [join $words {, }]."
        }

        puts "\n## Output amplitude noise at 20 MHz offset, +10 dBm\n"
        puts "| corner | control current (uA) | forward gain (V/mA) | gate transimpedance (kohm) | equivalent control noise (pA/rtHz) | AM noise (dBc/Hz) | distributor | biasgens | error amplifier and detector |"
        puts "|---|---|---|---|---|---|---|---|---|"
        foreach corner $corners {
            set logs [glob -nocomplain [file join $root build signoff noise am_$corner spec amnoise * post.log]]
            if {[llength $logs] != 1} {
                error "noise: [llength $logs] amplitude runs at $corner, not one"
            }
            set figures [post_figures [lindex $logs 0]]
            set bias [expr {[dict get $figures share_xbiasa_pct] + [dict get $figures share_xbiasb_pct]}]
            set front [expr {[dict get $figures share_xamp_pct] + [dict get $figures share_xdet_pct] + [dict get $figures share_xset_pct]}]
            puts [format "| %s | %.1f | %.2f | %.2f | %.2f | %.1f | %.0f%% | %.0f%% | %.0f%% |" $corner \
                [dict get $figures law_current_ua] [dict get $figures law_gain_v_per_ma] \
                [dict get $figures gate_transimpedance_kohm] [dict get $figures equivalent_control_noise_pa] \
                [dict get $figures am_noise_dbc_hz] [dict get $figures share_xdist_pct] $bias $front]
        }

        puts "\n## Poly resistor noise\n"
        foreach corner $corners {
            lassign [dict get $resistors $corner] poly ideal
            puts [format "At %s, one res_high_po reads %.4f of 4kTR and an ideal resistor %.4f, from 1 kHz to 1 MHz." $corner $poly $ideal]
        }
    }

    default {
        error "usage: noise_post.tcl target LAW | calnoise ?FOLDER? | amnoise ?FOLDER? ?LAW? | report RESIDUAL_MV COMMIT CORNER..."
    }
}
