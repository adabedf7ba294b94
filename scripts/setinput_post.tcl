source [file join [file dirname [info script]] measure.tcl]

# resistance from each set pin to the midpoint against the same pins at zero set voltage, and the
# level that the 100 ohm source of the last column takes off
proc set_input {rows} {
    set zero [lindex $rows 0]
    if {[lindex $zero 0] != 0} {
        error "setinput: the first row is not at zero set voltage"
    }
    set results {}
    foreach row [lrange $rows 1 end] {
        lassign $row half current_p current_n pins
        set into_p [expr {[lindex $row 1] - [lindex $zero 1]}]
        set into_n [expr {[lindex $zero 2] - [lindex $row 2]}]
        if {$into_p <= 0 || $into_n <= 0} {
            error "setinput: no current into the pins at $half V a side"
        }
        set pin_ohm [expr {min($half / $into_p, $half / $into_n)}]
        set loss_db [expr {-20.0 * log10($pins / (2.0 * $half))}]
        lappend results [list [measure::set_level_dbm [expr {2.0 * $half}]] $pin_ohm $loss_db]
    }
    return $results
}

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set rows [measure::read_table [file join $folder setinput.dat] 4]
set lowest 1e300
set worst 0.0
foreach result [set_input $rows] {
    lassign $result level_dbm pin_ohm loss_db
    set rounded [expr {round($level_dbm)}]
    set name [expr {$rounded < 0 ? "m[expr {-$rounded}]" : ($rounded > 0 ? "p$rounded" : "0")}]
    measure::say rin_${name}_kohm [expr {1e-3 * $pin_ohm}]
    measure::say loss_${name}_db $loss_db
    set lowest [expr {min($lowest, $pin_ohm)}]
    set worst [expr {max($worst, $loss_db)}]
}
measure::say rin_min_kohm [expr {1e-3 * $lowest}]
measure::say loss_max_db $worst
