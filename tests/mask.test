package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts mask.tcl]

# a burst of blocks: flat at the level with a ripple over the useful part, a floor elsewhere
proc flat_burst {level ripple floor {span 0.2}} {
    set blocks {}
    for {set k 0} {$k < 3100} {incr k} {
        set t [expr {-40.0 + $k * $span}]
        set end [expr {$t + $span}]
        if {$t >= 0 && $end <= $mask::useful_us} {
            lappend blocks [list $t $end $level [expr {$level + $ripple}] [expr {$level - $ripple}]]
        } else {
            lappend blocks [list $t $end $floor $floor $floor]
        }
    }
    return $blocks
}

test upper-rising {the rising side at +10 dBm, floors where they are greater} -body {
    lmap t {-30 -20 -15 -5} {format %.1f [mask::upper $t 10.0]}
} -result {-36.0 -17.0 4.0 14.0}

test upper-useful {+1 dB over the useful part} -body {
    mask::upper 100 10.0
} -result 11.0

test upper-falling {the falling side at +10 dBm} -body {
    set end $mask::useful_us
    lmap dt {2 12 22 32} {format %.1f [mask::upper [expr {$end + $dt}] 10.0]}
} -result {14.0 4.0 -17.0 -49.0}

test upper-relative {at +30 dBm the relative lines are greater than the floors} -body {
    lmap t [list -30 -20 [expr {$mask::useful_us + 32}]] {format %.1f [mask::upper $t 30.0]}
} -result {-29.0 0.0 -29.0}

test upper-corner {on a corner the stricter side holds} -body {
    lmap t {-10 0} {format %.1f [mask::upper $t 0.0]}
} -result {-6.0 1.0}

test lower-useful {-1 dB over the useful part and nothing outside it} -body {
    list [mask::lower 100 10.0] [mask::lower -5 10.0] [mask::lower [expr {$mask::useful_us + 1}] 10.0]
} -result {9.0 {} {}}

test upper-garbled {a time that is not a number} -body {
    mask::upper ten 10.0
} -returnCodes error -match glob -result {*numbers*}

test margin-ripple {a flat burst with 0.4 dB of ripple keeps 0.6 dB} -body {
    lassign [mask::margin [flat_burst 0.0 0.4 -60.0] 0.0] margin
    format %.3f $margin
} -result 0.600

test margin-floor {a floor 0.5 dB under the last line is the smallest margin} -body {
    lassign [mask::margin [flat_burst 0.0 0.1 -54.5] 0.0] margin at
    list [format %.3f $margin] [expr {$at >= $mask::useful_us + 28 - 1e-9}]
} -result {0.500 1}

test margin-excursion {a bump to +5 dBm at -15 us breaks the -6 dBc line by 11 dB} -body {
    set blocks [flat_burst 0.0 0.1 -60.0]
    set blocks [lmap block $blocks {
        if {abs([lindex $block 0] + 15.0) < 1e-9} {
            set block {-15.0 -14.8 5.0 5.0 5.0}
        }
        set block
    }]
    lassign [mask::margin $blocks 0.0] margin at
    list [format %.3f $margin] $at
} -result {-11.000 -14.9}

test margin-order {the blocks in reverse order give the same margin} -body {
    set blocks [flat_burst 0.0 0.3 -50.0]
    expr {[lindex [mask::margin $blocks 0.0] 0] == [lindex [mask::margin [lreverse $blocks] 0.0] 0]}
} -result 1

test margin-low {a dip of 1.5 dB in the useful part is 0.5 dB under the lower line} -body {
    set blocks [flat_burst 0.0 0.1 -60.0]
    set blocks [lmap block $blocks {
        if {abs([lindex $block 0] - 200.0) < 1e-9} {
            set block {200.0 200.2 -1.0 0.0 -1.5}
        }
        set block
    }]
    format %.3f [lindex [mask::margin $blocks 0.0] 0]
} -result -0.500

test margin-straddle {a block across a corner is held to the stricter side} -body {
    set blocks [list {-10.5 -9.5 -3.0 -3.0 -3.0}]
    format %.3f [lindex [mask::margin $blocks 0.0] 0]
} -result -3.000

test margin-lower-edge {the lower line holds only for blocks wholly inside the useful part} -body {
    set blocks [list [list [expr {$mask::useful_us - 0.1}] [expr {$mask::useful_us + 0.1}] -20.0 0.5 -40.0]]
    format %.3f [lindex [mask::margin $blocks 0.0] 0]
} -result 0.500

test burst-level-known {0 and 3.0103 dBm in equal halves average to 1.761 dBm} -body {
    set half [expr {$mask::useful_us / 2}]
    set blocks [list [list 0 $half 0.0 0.0 0.0] [list $half $mask::useful_us 3.0103 3.0103 3.0103]]
    format %.3f [mask::burst_level $blocks]
} -result 1.761

test burst-level-short {a trace that misses most of the useful part} -body {
    mask::burst_level {{0 100 0.0 0.0 0.0}}
} -returnCodes error -match glob -result {*covers*}

test margin-empty {no trace} -body {
    mask::margin {} 0.0
} -returnCodes error -match glob -result {*no trace*}

test margin-garbled {a block with a word in it} -body {
    mask::margin {{0 1 0.0 high 0.0}} 0.0
} -returnCodes error -match glob -result {*not a number*}

test margin-short-block {a block of four values} -body {
    mask::margin {{0 1 0.0 0.0}} 0.0
} -returnCodes error -match glob -result {*start end mean highest lowest*}

test margin-inverted {a block whose highest lies under its lowest} -body {
    mask::margin {{0 1 0.0 -1.0 1.0}} 0.0
} -returnCodes error -match glob -result {*holds*}

cleanupTests
