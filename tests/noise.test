package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts noise.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# a power density a f^n on a log grid of 20 points a decade
proc power_grid {first last a n} {
    set freqs {}
    set powers {}
    set steps [expr {int(round(20 * log10($last / $first)))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$first * pow(10, $k / 20.0)}]
        lappend freqs $f
        lappend powers [expr {$a * pow($f, $n)}]
    }
    return [list $freqs $powers]
}

proc relative {value expected {digits 4}} {
    format %.${digits}f [expr {$value / $expected}]
}

# spectra
test integrate-white {white noise integrates to its density times the band} -body {
    lassign [power_grid 1e3 1e7 4e-16 0] freqs powers
    relative [noise::integrate $freqs $powers 2e3 5e6] [expr {4e-16 * (5e6 - 2e3)}]
} -result 1.0000

test integrate-flicker {1/f noise integrates to its constant times ln(f2/f1)} -body {
    lassign [power_grid 1 1e6 1e-10 -1] freqs powers
    relative [noise::integrate $freqs $powers 10 1e5] [expr {1e-10 * log(1e4)}]
} -result 1.0000

test integrate-outside {a band beyond the spectrum is an error} -body {
    lassign [power_grid 1e3 1e7 4e-16 0] freqs powers
    noise::integrate $freqs $powers 1e2 1e6
} -returnCodes error -match glob -result {*not within the spectrum*}

test value-power-law {between points a spectrum follows a power law} -body {
    relative [noise::value_at {1e3 1e4} {1e-12 1e-13} [expr {sqrt(1e7)}]] [expr {1e-12 / sqrt(10)}]
} -result 1.0000

test grid-falling {frequencies that do not rise are an error} -body {
    noise::value_at {1e3 1e3} {1 1} 1e3
} -returnCodes error -match glob -result {*must rise*}

test grid-negative {a negative power density is an error} -body {
    noise::integrate {1e3 1e4} {1e-12 -1e-13} 1e3 1e4
} -returnCodes error -match glob -result {*negative power density*}

# window of an integrate-and-dump decision
test window-white {white noise averaged over T has variance S/(2T)} -body {
    set window 30e-6
    lassign [power_grid [expr {1e-4 / $window}] [expr {1e5 / $window}] 1e-15 0] freqs powers
    set low [lindex $freqs 0]
    relative [noise::window_variance $freqs $powers $window $low] [expr {1e-15 * (1 / (2 * $window) - $low)}]
} -result 1.0000

test window-first-null {white noise above the first null of the sinc keeps 0.1526/(pi T) of it} -body {
    set window 30e-6
    lassign [power_grid 1e3 [expr {1e5 / $window}] 1e-15 0] freqs powers
    set expected [expr {1e-15 * ($pi / 2 - 1.4181515761) / ($pi * $window)}]
    relative [noise::window_variance $freqs $powers $window [expr {1 / $window}]] $expected 3
} -result 1.000

test window-tail {far above 1/T the weight is the mean 1/(2 (pi f T)^2)} -body {
    set window 30e-6
    lassign [power_grid 1e7 1e9 1e-15 0] freqs powers
    set expected [expr {1e-15 / (2 * pow($pi * $window, 2)) * (1 / 1e7 - 1 / 1e9)}]
    relative [noise::window_variance $freqs $powers $window 1e7] $expected
} -result 1.0000

test window-flicker-octave {an octave of 1/f noise far below 1/T adds its constant times ln 2} -body {
    set window 30e-6
    lassign [power_grid 0.1 [expr {1e5 / $window}] 2e-10 -1] freqs powers
    set low [noise::window_variance $freqs $powers $window 1.0]
    set high [noise::window_variance $freqs $powers $window 2.0]
    relative [expr {$low - $high}] [expr {2e-10 * log(2)}]
} -result 1.0000

test window-bound-outside {a low bound below the spectrum is an error} -body {
    noise::window_variance {1e3 1e4} {1e-12 1e-12} 30e-6 10
} -returnCodes error -match glob -result {*low bound*}

# raw files and blocks
test raw-read {a raw file reads as one list a vector, -nan as nan} -body {
    set raw [noise::read_raw [file join $cases noise_parts_ascii.txt]]
    list [llength [dict keys $raw]] [dict get $raw frequency] \
        [dict get $raw onoise.m.xb.xsw.msky130_fd_pr__nfet_g5v0d10v5]
} -result {13 {1.000000000000000e+03 1.000000000000000e+04} {nan nan}}

test raw-cut {a raw file with values missing is an error} -body {
    noise::read_raw [file join $cases noise_parts_cut_ascii.txt]
} -returnCodes error -match glob -result {*holds * words, not 28*}

test raw-missing {a missing raw file is an error} -body {
    noise::read_raw [file join $cases no_such_ascii.txt]
} -returnCodes error -match glob -result {*no file*}

test devices-not-generators {device totals are kept and their generators dropped} -body {
    lsort [noise::device_vectors [dict keys [noise::read_raw [file join $cases noise_parts_ascii.txt]]]]
} -result {onoise.m.xa.x1.msky130_fd_pr__nfet_01v8 onoise.m.xb.xsw.msky130_fd_pr__nfet_g5v0d10v5 onoise_r.xb.xr1.rbody onoise_rload}

test device-block {a device's block is the first instance on its path} -body {
    list [noise::device_block onoise.m.xdist.xm32.msky130_fd_pr__nfet_g5v0d10v5] \
        [noise::device_block onoise_r.xamp.xrc.xra1.rbody] [noise::device_block onoise_rload]
} -result {xdist xamp rload}

test blocks-power {blocks sum their devices' power and list the devices that read nan} -body {
    lassign [noise::block_power [noise::read_raw [file join $cases noise_parts_ascii.txt]]] powers void
    list [lmap p [dict get $powers xa] {format %.3g $p}] [lmap p [dict get $powers xb] {format %.3g $p}] \
        [lmap p [dict get $powers rload] {format %.3g $p}] $void
} -result {{9e-16 1.6e-15} {1.6e-15 4e-16} {1e-18 1e-18} onoise.m.xb.xsw.msky130_fd_pr__nfet_g5v0d10v5}

test blocks-sum {a sum of blocks adds their densities point by point} -body {
    noise::blocks_sum {a {1 2} b {10 20}} {a b}
} -result {11 22}

test blocks-sum-missing {a block that is not in the run is an error} -body {
    noise::blocks_sum {a {1 2}} {a xdist}
} -returnCodes error -match glob -result {*no block xdist*}

# forward law and conversions
test law-read {the model's forward law reads as pairs in rising current} -body {
    noise::forward_law "front end\n  forward law (A, V): 4e-06/0.5 1e-06/0.1 2e-06/0.3\nlevel at"
} -result {{1e-06 0.1} {2e-06 0.3} {4e-06 0.5}}

test law-missing {a log without the forward law is an error} -body {
    noise::forward_law "level at +10 dBm: model 10.172 dBm"
} -returnCodes error -match glob -result {*no forward law*}

test law-point {current and gain come from the segment that spans the amplitude} -body {
    lassign [noise::forward_point {{1e-6 0.1} {2e-6 0.3} {4e-6 0.5}} 0.4] current gain
    list [format %.3g $current] [format %.3g $gain]
} -result {3e-06 1e+05}

test law-short {an amplitude beyond the law is an error} -body {
    noise::forward_point {{1e-6 0.1} {2e-6 0.3}} 0.6
} -returnCodes error -match glob -result {*does not reach*}

test law-falling {a law that falls is an error} -body {
    noise::forward_point {{1e-6 0.3} {2e-6 0.1} {3e-6 0.5}} 0.4
} -returnCodes error -match glob -result {*does not rise*}

test am-sideband {amplitude noise of 1e-7 of the carrier a root hertz is -143.01 dBc/Hz a sideband} -body {
    format %.2f [noise::am_dbc 1e-7 1.0]
} -result -143.01

test thermal-known {4kTR of 1 kohm at 27 C} -body {
    format %.4e [noise::thermal 1e3 27]
} -result 1.6576e-17

# post script inputs
proc post {args} {
    exec tclsh [file join $::root scripts noise_post.tcl] {*}$args 2>@1
}

test post-cal-missing {the decision post fails on a folder without its spectra} -body {
    post calnoise [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no file*calnoise.dat*}

test post-am-missing {the amplitude post fails without the model's forward law} -body {
    post amnoise [file join $cases no_such_run] [file join $cases no_such_law.log]
} -returnCodes error -match glob -result {*no file*no_such_law.log*}

test post-target {the control current for +10 dBm is where the law reaches 1 V} -body {
    post target [file join $cases noise_law.log]
} -result 5.495e-05

test post-target-missing {a model log without the law gives no target} -body {
    post target [file join $cases model_command.log]
} -returnCodes error -match glob -result {*no forward law*}

test post-report-missing {the report fails for a corner that has no runs} -body {
    post report 0.188 test no_such_corner
} -returnCodes error -match glob -result {*no file*cal_no_such_corner*}

cleanupTests
