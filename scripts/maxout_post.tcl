source [file join [file dirname [info script]] measure.tcl]

set folder [expr {$argc ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set rows [measure::read_table [file join $folder maxout.dat]]
set times [measure::column $rows 0]
set rfout [measure::column $rows 1]
set columns [llength [lindex $rows 0]]
if {$columns < 3} {
    error "maxout: no drain-source column in the record"
}

# full power over the last 0.2 us
set end [lindex $times end]
set periods 180
set from [expr {$end - $periods / 900e6}]
set first [lsearch -sorted -real -bisect $times [expr {$from - 10e-9}]]
set times [lrange $times $first end]
set rfout [lrange $rfout $first end]
set series [measure::period_power $times $rfout 900e6]
measure::say pout_dbm [measure::dbm [measure::window_power $series $from $end]]

lassign [measure::harmonics $times $rfout 900e6 $from $periods] first_harmonic second third
measure::say h2_dbc [expr {20 * log10($second / $first_harmonic)}]
measure::say h3_dbc [expr {20 * log10($third / $first_harmonic)}]

# largest drain-source voltage of any driver device
set peaks {}
for {set index 2} {$index < $columns} {incr index} {
    set values [lrange [measure::column $rows $index] $first end]
    lappend peaks [tcl::mathfunc::max {*}$values]
}
measure::say vds_peak_v [measure::worst_magnitude $peaks]
