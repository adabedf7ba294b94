package require Tcl 8.6

# GSM normal-burst power-versus-time template (3GPP TS 45.005, Annex B), with times in us from the
# start of the useful part and levels in dB against the burst level. The -59, -30 and -6 dBc lines,
# their -36, -17 and -54 dBm floors and the corners at 10, 18 and 28 us are typed in from the
# specifications of the Agilent 8922 GSM test set, chapter 5 (TX power/time template). The +4 dB
# allowance on the ramps and the +1 and -1 dB lines over the useful part are the commonly quoted
# template values, and the falling side mirrors the rising side. The -6 dBc line is kept at the low
# power control levels where the template relaxes it.
namespace eval mask {
    variable useful_us 542.8
    variable segments [list \
        {-1e9 -28 -59 -36} \
        {-28 -18 -30 -17} \
        {-18 -10 -6 {}} \
        {-10 0 4 {}} \
        [list 0 $useful_us 1 {}] \
        [list $useful_us [expr {$useful_us + 10}] 4 {}] \
        [list [expr {$useful_us + 10}] [expr {$useful_us + 18}] -6 {}] \
        [list [expr {$useful_us + 18}] [expr {$useful_us + 28}] -30 -17] \
        [list [expr {$useful_us + 28}] 1e9 -59 -54]]
}

# upper limit in dBm at a time; on a corner the stricter side holds
proc mask::upper {t level_dbm} {
    variable segments
    if {![string is double -strict $t] || ![string is double -strict $level_dbm]} {
        error "mask: a time and a level are numbers, not '$t' and '$level_dbm'"
    }
    set limit {}
    foreach segment $segments {
        lassign $segment from to relative floor
        if {$t >= $from && $t <= $to} {
            set value [expr {$level_dbm + $relative}]
            if {$floor ne ""} {
                set value [expr {max($value, $floor)}]
            }
            set limit [expr {$limit eq "" ? $value : min($limit, $value)}]
        }
    }
    return $limit
}

# lower limit in dBm over the useful part, none elsewhere
proc mask::lower {t level_dbm} {
    variable useful_us
    if {![string is double -strict $t] || ![string is double -strict $level_dbm]} {
        error "mask: a time and a level are numbers, not '$t' and '$level_dbm'"
    }
    if {$t >= 0 && $t <= $useful_us} {
        return [expr {$level_dbm - 1.0}]
    }
    return {}
}

proc mask::blocks_checked {blocks} {
    if {[llength $blocks] == 0} {
        error "mask: no trace to check"
    }
    foreach block $blocks {
        if {[llength $block] != 5} {
            error "mask: a block is {start end mean highest lowest}, not '$block'"
        }
        foreach value $block {
            if {![string is double -strict $value] || $value != $value} {
                error "mask: a block holds '$value', which is not a number"
            }
        }
        lassign $block start end mean highest lowest
        if {$end <= $start || $highest < $lowest} {
            error "mask: a block from $start to $end holds $highest above $lowest"
        }
    }
}

# burst level: the mean power of the blocks inside the useful part, in dBm
proc mask::burst_level {blocks} {
    variable useful_us
    blocks_checked $blocks
    set sum 0.0
    set span 0.0
    foreach block $blocks {
        lassign $block start end mean
        if {$start >= 0 && $end <= $useful_us} {
            set sum [expr {$sum + ($end - $start) * 10 ** ($mean / 10.0)}]
            set span [expr {$span + $end - $start}]
        }
    }
    if {$span < 0.9 * $useful_us} {
        error "mask: the trace covers [format %.1f $span] us of the useful part"
    }
    return [expr {10 * log10($sum / $span)}]
}

# smallest margin in dB of a trace of blocks to the template, with the time it occurs; each block is
# held to the upper line at its middle and at any corner of the template within it, and to the
# lower line if it lies wholly within the useful part
proc mask::margin {blocks level_dbm} {
    variable useful_us
    variable segments
    blocks_checked $blocks
    set corners {}
    foreach segment $segments {
        lappend corners [lindex $segment 0]
    }
    set worst {}
    set worst_t {}
    foreach block $blocks {
        lassign $block start end mean highest lowest
        set times [list [expr {($start + $end) / 2}]]
        foreach corner $corners {
            if {$corner > $start && $corner < $end} {
                lappend times $corner
            }
        }
        set inside [expr {$start >= 0 && $end <= $useful_us}]
        foreach t $times {
            set margins [list [expr {[upper $t $level_dbm] - $highest}]]
            if {$inside} {
                lappend margins [expr {$lowest - [lower $t $level_dbm]}]
            }
            foreach value $margins {
                if {$worst eq "" || $value < $worst} {
                    set worst $value
                    set worst_t $t
                }
            }
        }
    }
    return [list $worst $worst_t]
}
