package require Tcl 8.6

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}

proc noise::read_text {path} {
    if {![file readable $path]} {
        error "noise: no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice ASCII raw file of one plot, as a dict of vector name to values; -nan reads as nan
proc noise::read_raw {path} {
    set lines [split [read_text $path] \n]
    set count -1
    set points -1
    set names {}
    set index 0
    set start -1
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {[string match Variables:* $line]} {
            for {set k 0} {$k < $count} {incr k} {
                set fields [lindex $lines $index]
                incr index
                if {[lindex $fields 0] ne $k} {
                    error "noise: $path lacks variable $k"
                }
                lappend names [lindex $fields 1]
            }
            continue
        }
        if {[string match Values:* $line]} {
            set start $index
            break
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count || $start < 0} {
        error "noise: $path has no raw header"
    }

    set tokens [join [lrange $lines $start end] " "]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $tokens] != $expected} {
        error "noise: $path holds [llength $tokens] words, not $expected"
    }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $tokens $position] ne $p} {
            error "noise: $path has point [lindex $tokens $position] where $p belongs"
        }
        incr position
        for {set k 0} {$k < $count} {incr k} {
            set word [lindex $tokens $position]
            incr position
            if {[string tolower [string trimleft $word -+]] eq "nan"} {
                lappend column($k) nan
            } elseif {[string is double -strict $word]} {
                lappend column($k) $word
            } else {
                error "noise: unreadable number '$word' in $path"
            }
        }
    }
    set raw [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set raw [lindex $names $k] $column($k)
    }
    return $raw
}

# block of a device's output noise vector: the first instance on its path, or the element itself
proc noise::device_block {name} {
    if {![regexp {^onoise[._](.+)$} $name -> path]} {
        error "noise: $name is not an output noise vector"
    }
    set parts [split $path .]
    if {[llength $parts] == 1} {
        return [lindex $parts 0]
    }
    return [lindex $parts 1]
}

# device totals only: a vector whose name another name extends by its last segment is a generator
proc noise::device_vectors {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set devices {}
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set generator 0
        foreach separator {. _} {
            set cut [string last $separator $name]
            if {$cut > 0 && [dict exists $known [string range $name 0 [expr {$cut - 1}]]]} {
                set generator 1
            }
        }
        if {!$generator} {
            lappend devices $name
        }
    }
    return $devices
}

# output noise power density of each block, summed over its devices; devices that read nan are
# left out and listed, because the kit's fully-on g5v0d10v5 switches give negative thermal noise
proc noise::block_power {raw} {
    set powers [dict create]
    set void {}
    set points [llength [dict get $raw frequency]]
    foreach device [device_vectors [dict keys $raw]] {
        set values [dict get $raw $device]
        if {"nan" in $values} {
            lappend void $device
            continue
        }
        set block [device_block $device]
        if {![dict exists $powers $block]} {
            dict set powers $block [lrepeat $points 0.0]
        }
        set sum [dict get $powers $block]
        set index 0
        foreach value $values {
            lset sum $index [expr {[lindex $sum $index] + $value * $value}]
            incr index
        }
        dict set powers $block $sum
    }
    return [list $powers $void]
}

# sum of the power densities of some blocks; a block that is not in the run is an error
proc noise::blocks_sum {powers blocks} {
    set total {}
    foreach block $blocks {
        if {![dict exists $powers $block]} {
            error "noise: no block $block in the run"
        }
        set values [dict get $powers $block]
        if {$total eq ""} {
            set total $values
            continue
        }
        set total [lmap a $total b $values {expr {$a + $b}}]
    }
    return $total
}

proc noise::check_grid {freqs values} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $values]} {
        error "noise: a spectrum needs two or more points and one value a frequency"
    }
    set last 0.0
    foreach f $freqs value $values {
        if {$f <= $last} {
            error "noise: frequencies must rise, not $f after $last"
        }
        if {$value < 0} {
            error "noise: negative power density $value at $f Hz"
        }
        set last $f
    }
}

# power-law segment through (a, sa) and (b, sb), as its value at a and its exponent
proc noise::segment {a sa b sb} {
    if {$sa <= 0 || $sb <= 0} {
        return [list [expr {0.5 * ($sa + $sb)}] 0.0]
    }
    return [list $sa [expr {log($sb / $sa) / log($b / $a)}]]
}

# integral of s (f/a)^n from x1 to x2
proc noise::power_law_integral {a s n x1 x2} {
    if {abs($n + 1) < 1e-9} {
        return [expr {$s * $a * log($x2 / $x1)}]
    }
    return [expr {$s * $a / ($n + 1) * (pow($x2 / $a, $n + 1) - pow($x1 / $a, $n + 1))}]
}

# a spectrum's value at one frequency, power law between points
proc noise::value_at {freqs values f} {
    check_grid $freqs $values
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "noise: $f Hz lies outside the spectrum"
    }
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set b [lindex $freqs $k]
        if {$f <= $b} {
            set a [lindex $freqs [expr {$k - 1}]]
            lassign [segment $a [lindex $values [expr {$k - 1}]] $b [lindex $values $k]] s n
            return [expr {$s * pow($f / $a, $n)}]
        }
    }
}

# integral of a power density from f1 to f2
proc noise::integrate {freqs powers f1 f2} {
    check_grid $freqs $powers
    if {$f1 < [lindex $freqs 0] || $f2 > [lindex $freqs end] || $f2 <= $f1} {
        error "noise: $f1 to $f2 Hz is not within the spectrum"
    }
    set sum 0.0
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set a [lindex $freqs [expr {$k - 1}]]
        set b [lindex $freqs $k]
        set x1 [expr {max($a, $f1)}]
        set x2 [expr {min($b, $f2)}]
        if {$x2 <= $x1} {
            continue
        }
        lassign [segment $a [lindex $powers [expr {$k - 1}]] $b [lindex $powers $k]] s n
        set sum [expr {$sum + [power_law_integral $a $s $n $x1 $x2]}]
    }
    return $sum
}

# variance of the mean over a window of the given length: the power density weighted with
# |sinc(pi f T)|^2 from f_low to the end of the spectrum. Above 50/T the weight is taken as its
# mean over the ripple, 1/(2 (pi f T)^2), because the grid no longer resolves the ripple.
proc noise::window_variance {freqs powers window f_low} {
    variable pi
    check_grid $freqs $powers
    if {$f_low < [lindex $freqs 0] || $f_low >= [lindex $freqs end]} {
        error "noise: the low bound $f_low Hz is not within the spectrum"
    }
    set sum 0.0
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set a [lindex $freqs [expr {$k - 1}]]
        set b [lindex $freqs $k]
        set x1 [expr {max($a, $f_low)}]
        set x2 $b
        if {$x2 <= $x1} {
            continue
        }
        lassign [segment $a [lindex $powers [expr {$k - 1}]] $b [lindex $powers $k]] s n
        if {$x1 * $window >= 50} {
            set scale [expr {$s / (2 * pow($pi * $window * $a, 2))}]
            set sum [expr {$sum + [power_law_integral $a $scale [expr {$n - 2}] $x1 $x2]}]
            continue
        }
        set steps [expr {max(16, int(ceil(32 * ($x2 - $x1) * $window)))}]
        set h [expr {($x2 - $x1) / $steps}]
        for {set i 0} {$i <= $steps} {incr i} {
            set f [expr {$x1 + $i * $h}]
            set x [expr {$pi * $f * $window}]
            set weight [expr {$x < 1e-6 ? 1.0 : pow(sin($x) / $x, 2)}]
            set term [expr {$s * pow($f / $a, $n) * $weight}]
            if {$i == 0 || $i == $steps} {
                set term [expr {0.5 * $term}]
            }
            set sum [expr {$sum + $h * $term}]
        }
    }
    return $sum
}

# the forward law that the model bench prints, as {current amplitude} pairs in rising current
proc noise::forward_law {text} {
    if {![regexp -line {forward law \(A, V\):\s*(.*)$} $text -> words]} {
        error "noise: no forward law in the model log"
    }
    set law {}
    foreach word $words {
        lassign [split $word /] current amplitude
        if {![string is double -strict $current] || ![string is double -strict $amplitude]} {
            error "noise: unreadable forward law point '$word'"
        }
        lappend law [list $current $amplitude]
    }
    if {[llength $law] < 2} {
        error "noise: the forward law holds fewer than two points"
    }
    return [lsort -real -index 0 $law]
}

# control current and small-signal gain of the forward law at an amplitude, from the segment that
# spans it
proc noise::forward_point {law amplitude} {
    for {set k 1} {$k < [llength $law]} {incr k} {
        lassign [lindex $law [expr {$k - 1}]] i1 a1
        lassign [lindex $law $k] i2 a2
        if {$a2 <= $a1 || $i2 <= $i1} {
            error "noise: the forward law does not rise between $i1 and $i2 A"
        }
        if {$amplitude >= $a1 && $amplitude <= $a2} {
            set gain [expr {($a2 - $a1) / ($i2 - $i1)}]
            return [list [expr {$i1 + ($amplitude - $a1) / $gain}] $gain]
        }
    }
    error "noise: the forward law does not reach $amplitude V"
}

# single-sideband AM noise in dBc/Hz from an amplitude noise density and the carrier amplitude
proc noise::am_dbc {density amplitude} {
    if {$density <= 0 || $amplitude <= 0} {
        error "noise: AM noise needs a positive density and amplitude"
    }
    return [expr {20 * log10($density / $amplitude) - 10 * log10(2)}]
}

# thermal noise power density 4kTR at a temperature in Celsius
proc noise::thermal {ohms celsius} {
    variable boltzmann
    return [expr {4 * $boltzmann * ($celsius + 273.15) * $ohms}]
}
