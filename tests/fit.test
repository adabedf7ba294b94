package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts fit.tcl]

set period [expr {1.0 / 900e6}]

# per-period means after a step at step_time through the given poles
proc step_record {taus step_time {periods 30} {from 0.0} {to 1.0}} {
    set ends {}
    set values {}
    for {set k 1} {$k <= $periods} {incr k} {
        set end [expr {$step_time + 0.3e-9 + $k * $::period}]
        set share [fit::step_mean $taus [expr {$end - $::period - $step_time}] [expr {$end - $step_time}]]
        lappend ends $end
        lappend values [expr {$from + ($to - $from) * $share}]
    }
    return [list $step_time $ends $values]
}

test polynomial-known {a quadratic through five points is found exactly} -body {
    lmap c [fit::polynomial {0 1 2 3 4} {1 3 9 19 33} 2] {format %.6f [expr {$c + 0.0}]}
} -result {1.000000 0.000000 2.000000}

test polynomial-weights {a heavy weight pulls the line through its point} -body {
    lassign [fit::polynomial {0 1 2} {0 0 3} 1 {1 1 1e6}] intercept slope
    format %.3f [expr {$intercept + 2 * $slope}]
} -result 3.000

test polynomial-few {fewer points than coefficients} -body {
    fit::polynomial {0 1} {0 1} 2
} -returnCodes error -match glob -result {*at least 3*}

test polynomial-garbled {a word among the values} -body {
    fit::polynomial {0 1 2} {0 one 2} 1
} -returnCodes error -match glob -result {*not a number*}

test polynomial-lengths {unequal lists} -body {
    fit::polynomial {0 1 2 3} {0 1 2} 1
} -returnCodes error -match glob -result {*4 x values against 3*}

test square-law-known {a square law with a falling top is recovered} -body {
    set xs {0.03 0.05 0.1 0.2 0.5 1.0 1.4}
    set fs [lmap x $xs {expr {$x * $x * (0.42 + 0.01 * $x - 0.02 * $x * $x)}}]
    lmap c [fit::square_law $xs $fs] {format %.4f $c}
} -result {0.4200 0.0100 -0.0200}

test square-law-value {the law evaluates as x^2 (c0 + c1 x + c2 x^2)} -body {
    format %.6f [fit::square_law_value {0.4 0.1 -0.05} 0.5]
} -result 0.109375

test square-law-zero {a zero input carries no law and is left out} -body {
    set xs {0 0.1 0.2 0.4}
    set fs [lmap x $xs {expr {0.5 * $x * $x}}]
    format %.4f [lindex [fit::square_law $xs $fs] 0]
} -result 0.5000

test square-law-sign {a law that does not rise from zero} -body {
    fit::square_law {0.1 0.2 0.3} {1e-3 -1e-3 2e-3}
} -returnCodes error -match glob -result {*positive*}

# V-to-I points of a law with a threshold of 0.5 V, 120 uA/V and a 100 uA clamp
proc clamp_points {} {
    set vs {}
    set currents {}
    for {set v 0.40} {$v <= 1.80} {set v [expr {$v + 0.02}]} {
        lappend vs $v
        lappend currents [fit::clamp_value {0.5 120e-6 100e-6 6.0} $v]
    }
    return [list $vs $currents]
}

test clamp-known {threshold and gain of the straight part} -body {
    lassign [clamp_points] vs currents
    lassign [fit::clamp_law $vs $currents] threshold gain
    list [format %.3f $threshold] [format %.0f [expr {1e6 * $gain}]]
} -result {0.500 120}

test clamp-reproduces {the fitted law stays within 1 uA of every point} -body {
    lassign [clamp_points] vs currents
    set parameters [fit::clamp_law $vs $currents]
    set worst 0.0
    foreach v $vs current $currents {
        set worst [expr {max($worst, abs([fit::clamp_value $parameters $v] - $current))}]
    }
    expr {$worst < 1e-6}
} -result 1

test clamp-zero {no current below the threshold} -body {
    fit::clamp_value {0.5 120e-6 100e-6 6.0} 0.45
} -result 0.0

test clamp-falling {a law that falls with the voltage} -body {
    lassign [clamp_points] vs currents
    fit::clamp_law $vs [lreverse $currents]
} -returnCodes error -match glob -result {*falls*}

test clamp-garbled {a word among the currents} -body {
    lassign [clamp_points] vs currents
    fit::clamp_law $vs [lreplace $currents 10 10 n/a]
} -returnCodes error -match glob -result {*not a number*}

test step-mean-known {the mean of 1 - exp(-t/tau) over the first period} -body {
    set tau 3e-9
    set expected [expr {1 - $tau / $period * (1 - exp(-$period / $tau))}]
    expr {abs([fit::step_mean [list $tau] 0 $period] - $expected) < 1e-12}
} -result 1

test step-mean-before {a period before the step holds nothing} -body {
    fit::step_mean {3e-9} -2e-9 -1e-9
} -result 0.0

test pole-known {a 3 ns pole is recovered from per-period means} -body {
    format %.3f [expr {1e9 * [fit::pole [list [step_record {3e-9} 10e-9]] $period]}]
} -result 3.000

test pole-factor {a 6 ns pole reads twice the 3 ns one} -body {
    set slow [fit::pole [list [step_record {6e-9} 10e-9]] $period]
    set fast [fit::pole [list [step_record {3e-9} 10e-9]] $period]
    format %.3f [expr {$slow / $fast}]
} -result 2.000

test pole-falling {a falling step gives the same pole once normalised} -body {
    set step [step_record {3e-9} 10e-9 30 1.0 0.4]
    lassign $step start ends values
    set normalised [lmap value $values {expr {($value - 1.0) / (0.4 - 1.0)}}]
    format %.3f [expr {1e9 * [fit::pole [list [list $start $ends $normalised]] $period]}]
} -result 3.000

test pole-second {the second of two poles, the first known} -body {
    set steps [list [step_record {5e-9 1.5e-9} 10e-9] [step_record {5e-9 1.5e-9} 60e-9]]
    format %.3f [expr {1e9 * [fit::pole $steps $period 5e-9]}]
} -result 1.500

test pole-none {no step to fit} -body {
    fit::pole {} $period
} -returnCodes error -match glob -result {*no step*}

test pole-garbled {a step without its values} -body {
    fit::pole [list [list 10e-9 {11e-9 12e-9 13e-9}]] $period
} -returnCodes error -match glob -result {*step_time ends values*}

test crossing-falling {a falling signal crosses half way} -body {
    format %.3f [fit::crossing {0.1 0.2 0.3 0.4} {1.8 1.8 0.0 0.0} 0.9]
} -result 0.250

test crossing-rising {and a rising one} -body {
    format %.3f [fit::crossing {0.1 0.2 0.3 0.4} {0.0 0.0 1.2 1.8} 0.9]
} -result 0.275

test crossing-none {a signal that never crosses} -body {
    fit::crossing {0.1 0.2 0.3} {1.8 1.8 1.7} 0.9
} -returnCodes error -match glob -result {*never cross*}

cleanupTests
