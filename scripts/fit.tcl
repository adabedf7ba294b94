package require Tcl 8.6

namespace eval fit {}

proc fit::numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "fit: $name needs at least $least values, not [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "fit: $name holds '$value', which is not a number"
        }
    }
}

# gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit: the equations are singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# weighted least squares of y = c0 + c1 x + ... + cn x^n
proc fit::polynomial {xs ys order {weights {}}} {
    numbers x $xs [expr {$order + 1}]
    numbers y $ys [expr {$order + 1}]
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$weights eq ""} {
        set weights [lrepeat [llength $xs] 1.0]
    }
    numbers weight $weights [llength $xs]
    set size [expr {$order + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys weight $weights {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + $weight * $y * $x ** $i}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight * $x ** ($i + $j)}]
            }
        }
    }
    return [solve $matrix $vector]
}

proc fit::evaluate {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $x + $c}]
    }
    return $sum
}

# f(x) = x^2 (c0 + c1 x + c2 x^2), fitted for equal relative error, zero inputs left out
proc fit::square_law {xs fs} {
    numbers x $xs
    numbers f $fs
    set us {}
    set ratios {}
    foreach x $xs f $fs {
        if {$x == 0} {
            continue
        }
        if {$f <= 0} {
            error "fit: a square law is positive, not f($x) = $f"
        }
        lappend us $x
        lappend ratios [expr {$f / ($x * $x)}]
    }
    return [polynomial $us $ratios 2]
}

proc fit::square_law_value {coefficients x} {
    return [expr {$x * $x * [evaluate $coefficients $x]}]
}

# V-to-I with a threshold, a gain and a soft full-scale clamp:
# i = g x / (1 + (g x / full)^n)^(1/n), x = v - threshold
proc fit::clamp_value {parameters v} {
    lassign $parameters threshold gain full sharpness
    set x [expr {$gain * ($v - $threshold)}]
    if {$x <= 0} {
        return 0.0
    }
    return [expr {$x / (1.0 + ($x / $full) ** $sharpness) ** (1.0 / $sharpness)}]
}

proc fit::clamp_law {vs currents} {
    numbers v $vs 6
    numbers current $currents 6
    if {[llength $vs] != [llength $currents]} {
        error "fit: [llength $vs] voltages against [llength $currents] currents"
    }
    set full [tcl::mathfunc::max {*}$currents]
    if {$full <= 0} {
        error "fit: the current never rises above zero"
    }

    # gain and threshold from the straight part, sharpness from the knee
    set line_v {}
    set line_i {}
    foreach v $vs current $currents {
        if {$current > 0.1 * $full && $current < 0.5 * $full} {
            lappend line_v $v
            lappend line_i $current
        }
    }
    if {[llength $line_v] < 3} {
        error "fit: fewer than three points on the straight part of the V-to-I law"
    }
    lassign [polynomial $line_v $line_i 1] intercept slope
    if {$slope <= 0} {
        error "fit: the V-to-I law falls with the voltage"
    }
    set threshold [expr {-$intercept / $slope}]
    set knee_v {}
    set knee_i {}
    foreach v $vs current $currents {
        if {$current >= 0.5 * $full} {
            lappend knee_v $v
            lappend knee_i $current
        }
    }
    set cost [list apply {{knee_v knee_i threshold slope full n} {
        set sum 0.0
        foreach v $knee_v current $knee_i {
            set model [fit::clamp_value [list $threshold $slope $full $n] $v]
            set sum [expr {$sum + ($model - $current) ** 2}]
        }
        return $sum
    }} $knee_v $knee_i $threshold $slope $full]
    set sharpness [golden $cost 1.0 30.0]
    return [list $threshold $slope $full $sharpness]
}

# minimum of a one-parameter cost on [low, high]
proc fit::golden {cost low high {tolerance 1e-5}} {
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$cost $c]
    set fd [{*}$cost $d]
    while {abs($b - $a) > $tolerance * (abs($a) + abs($b))} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$cost $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$cost $d]
        }
    }
    return [expr {($a + $b) / 2}]
}

# mean over [a, b] of the unit step response of poles with time constants taus, step at zero
proc fit::step_mean {taus a b} {
    if {$b <= 0} {
        return 0.0
    }
    set a [expr {max($a, 0.0)}]
    set span [expr {$b - $a}]
    set integral $span
    set count [llength $taus]
    if {$count == 1} {
        set tau [lindex $taus 0]
        set integral [expr {$span - $tau * (exp(-$a / $tau) - exp(-$b / $tau))}]
    } elseif {$count == 2} {
        lassign $taus first second
        if {abs($first - $second) < 1e-6 * $first} {
            set second [expr {$first * (1 + 1e-6)}]
        }
        set c1 [expr {$first / ($first - $second)}]
        set c2 [expr {-$second / ($first - $second)}]
        set integral [expr {$span - $c1 * $first * (exp(-$a / $first) - exp(-$b / $first))
            - $c2 * $second * (exp(-$a / $second) - exp(-$b / $second))}]
    } else {
        error "fit: one or two poles, not $count"
    }
    return [expr {$integral / ($b - $a)}]
}

# each step is {step_time ends values}, per-period means normalised from 0 before the step to 1
# once settled. The fitted time constant is that of the free pole, after any known ones.
proc fit::pole {steps period {known {}}} {
    if {[llength $steps] == 0} {
        error "fit: no step to fit a pole to"
    }
    foreach step $steps {
        if {[llength $step] != 3} {
            error "fit: a step is {step_time ends values}, not '$step'"
        }
        lassign $step start ends values
        numbers "step time" [list $start]
        numbers "period end" $ends 3
        numbers "normalised value" $values 3
        if {[llength $ends] != [llength $values]} {
            error "fit: [llength $ends] period ends against [llength $values] values"
        }
    }
    set cost [list apply {{steps period known log_tau} {
        set taus [concat $known [list [expr {exp($log_tau)}]]]
        set sum 0.0
        foreach step $steps {
            lassign $step start ends values
            foreach end $ends value $values {
                set b [expr {$end - $start}]
                set model [fit::step_mean $taus [expr {$b - $period}] $b]
                set sum [expr {$sum + ($model - $value) ** 2}]
            }
        }
        return $sum
    }} $steps $period $known]
    return [expr {exp([golden $cost [expr {log($period / 100.0)}] [expr {log($period * 200.0)}] 1e-7])}]
}

# the first crossing of a level, in either direction, by linear interpolation
proc fit::crossing {xs ys level} {
    numbers x $xs 2
    numbers y $ys 2
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] x values against [llength $ys] y values"
    }
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne "" && ($previous_y - $level) * ($y - $level) <= 0 && $previous_y != $y} {
            return [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "fit: the values never cross $level"
}
