package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_setinput {folder} {
    set output [exec tclsh [file join $::root scripts setinput_post.tcl] $folder 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# pins of the given resistances to a midpoint, with a common current at zero set voltage, driven
# from an ideal source and then through 100 ohm a side
proc setinput_record {folder ohm_p ohm_n {halves {0 0.05 0.158114 0.5}}} {
    set handle [open [file join $folder setinput.dat] w]
    puts $handle "half current_p current_n pins"
    foreach half $halves {
        set pins [expr {$half * ($ohm_p / ($ohm_p + 100.0) + $ohm_n / ($ohm_n + 100.0))}]
        puts $handle [list $half [expr {2e-6 + $half / $ohm_p}] [expr {2e-6 - $half / $ohm_n}] $pins]
    }
    close $handle
}

test setinput-known {resistance and loss of 4.7 kohm pins} -setup {
    set folder [makeDirectory setinput_known]
    setinput_record $folder 4700.0 4700.0
} -body {
    set figures [run_setinput $folder]
    list [format %.3f [dict get $figures rin_m10_kohm]] [format %.3f [dict get $figures rin_0_kohm]] \
        [format %.3f [dict get $figures rin_p10_kohm]] [format %.4f [dict get $figures loss_max_db]]
} -cleanup {
    removeDirectory setinput_known
} -result {4.700 4.700 4.700 0.1829}

test setinput-lower-pin {the lower of two unequal pins is the port's} -setup {
    set folder [makeDirectory setinput_lower]
    setinput_record $folder 5200.0 4300.0
} -body {
    format %.3f [dict get [run_setinput $folder] rin_min_kohm]
} -cleanup {
    removeDirectory setinput_lower
} -result 4.300

test setinput-no-zero {a record without its zero row fails} -setup {
    set folder [makeDirectory setinput_no_zero]
    setinput_record $folder 4700.0 4700.0 {0.05 0.158114 0.5}
} -body {
    run_setinput $folder
} -cleanup {
    removeDirectory setinput_no_zero
} -returnCodes error -match glob -result {*not at zero set voltage*}

test setinput-missing {no record fails} -setup {
    set folder [makeDirectory setinput_missing]
} -body {
    run_setinput $folder
} -cleanup {
    removeDirectory setinput_missing
} -returnCodes error -match glob -result {*no file*}

source [file join $root scripts conditions_table.tcl]

set ramp_log {startup_ramp ff_cold bat_ramp=100n vdd_first=0.0: gate_peak_mv=514.12, gate_peak_us=0.19582
startup_ramp ff_cold bat_ramp=100n vdd_first=1.0: gate_peak_mv=216.8, gate_peak_us=5.155
Not a sign-off. Schematic of distributor; runs in build/spec}

test conditions-table-known {a swept log becomes one table with its settings} -body {
    conditions::table $ramp_log startup_ramp
} -result {| bench | corner | bat_ramp | vdd_first | gate_peak_mv | gate_peak_us |
|---|---|---|---|---|---|
| startup_ramp | ff_cold | 100n | 0.0 | 514.12 | 0.19582 |
| startup_ramp | ff_cold | 100n | 1.0 | 216.8 | 5.155 |
}

test conditions-table-rows {verdict lines of rows are passed over} -body {
    conditions::table "step ff_cold: settle_max_us=0.061\nrow step_max_settle, met on the schematic: 0.061 us" step
} -result {| bench | corner | settle_max_us |
|---|---|---|
| step | ff_cold | 0.061 |
}

test conditions-table-failed-post {a run whose post failed stops the table} -body {
    conditions::table "setinput ff_cold: the post of bench setinput exited with 1: \"error\"" setinput
} -returnCodes error -match glob -result {*gave no figures*}

test conditions-table-unread {an error line of signoff stops the table} -body {
    conditions::table "$ramp_log\nSIGNOFF ERROR: the deck never uses it" startup_ramp
} -returnCodes error -match glob -result {*unread line*}

test conditions-table-missing {a bench with no result stops the table} -body {
    conditions::table $ramp_log {startup_ramp setinput}
} -returnCodes error -match glob -result {*no result of setinput*}

cleanupTests
