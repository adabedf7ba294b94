source $::env(SCRIPTS_DIR)/load.tcl
source [file join $::env(PROJECT_ROOT) scripts lyrdb.tcl]

load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# router markers, antennas and the DRC deck
set block [ord::get_db_block]
set router [$block findMarkerCategory DRC]
if {$router eq "NULL"} {
    error "report: the database has no DRC markers from the router"
}
set routing [$router getMarkerCount]
set antennas [check_antennas]
set drc [lyrdb::count [file join $::env(REPORTS_DIR) 6_drc.lyrdb]]
foreach value [list $routing $antennas] {
    if {![string is integer -strict $value]} {
        error "report: violation count '$value' is not a number"
    }
}

# worst slack of either corner
proc worst {min_max} {
    set worst {}
    foreach corner $::env(CORNERS) {
        set slack [worst_slack -$min_max -corner $corner]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "report: no $min_max path timed at $corner"
        }
        puts "$corner $min_max slack $slack ns"
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}
set setup [worst max]
set hold [worst min]

set channel [open $::env(FLOW_FIGURES) w]
puts $channel "violations = [expr {$routing + $antennas + $drc}]"
puts $channel [format "setup_slack_ns = %.3f" $setup]
puts $channel [format "hold_slack_ns = %.3f" $hold]
close $channel
