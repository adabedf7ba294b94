namespace eval gate {
    # GDS layers of the kit (sky130A.tech, cifoutput calma numbers)
    variable layers {diff {65 20} poly {66 20} licon {66 44} li {67 20} mcon {67 44}}
    variable tolerance 0.003
}

# gds reading
proc gate::real8 {bytes} {
    binary scan $bytes cu* digits
    set first [lindex $digits 0]
    set mantissa 0.0
    foreach digit [lrange $digits 1 end] {
        set mantissa [expr {$mantissa * 256 + $digit}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# rectangles of the flat layout in um, by layer name
proc gate::read_gds {path} {
    variable layers
    if {![file readable $path]} {
        error "gate: no layout $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    if {$size < 4 || ![binary scan $data @0Sucu length type] || $type != 0} {
        error "gate: $path is not a GDS file"
    }
    set names [dict create]
    dict for {name number} $layers {
        dict set names $number $name
        dict set shapes $name {}
    }
    set unit ""
    set element other
    set layer {}
    set structures 0
    set position 0
    set ended 0
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length < 4 || $position + $length > $size} {
            error "gate: $path is cut short"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        switch $type {
            3 { set unit [expr {[real8 [string range $body 8 15]] * 1e6}] }
            5 { incr structures }
            8 - 45 { set element shape; set layer {} }
            9 - 12 { set element other }
            10 - 11 { error "gate: $path is not flat (it places cells)" }
            13 { binary scan $body S number; lappend layer $number }
            14 { binary scan $body S number; lappend layer $number }
            16 {
                if {$element eq "shape" && [dict exists $names $layer] && $unit ne ""} {
                    binary scan $body I* points
                    set xs {}
                    set ys {}
                    foreach {x y} $points {
                        lappend xs $x
                        lappend ys $y
                    }
                    # only rectangles are kept; a finger drawn otherwise is then missing and the counts disagree
                    if {[llength $points] == 10 && [llength [lsort -unique $xs]] == 2 && [llength [lsort -unique $ys]] == 2} {
                        dict lappend shapes [dict get $names $layer] [list \
                            [expr {[tcl::mathfunc::min {*}$xs] * $unit}] [expr {[tcl::mathfunc::min {*}$ys] * $unit}] \
                            [expr {[tcl::mathfunc::max {*}$xs] * $unit}] [expr {[tcl::mathfunc::max {*}$ys] * $unit}]]
                    }
                }
            }
            4 { set ended 1; break }
        }
        incr position $length
    }
    if {!$ended} {
        error "gate: $path is cut short"
    }
    if {$structures != 1} {
        error "gate: $path holds $structures cells, not one flat cell"
    }
    return $shapes
}

proc gate::swap {shapes} {
    set swapped [dict create]
    dict for {name rects} $shapes {
        set turned {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend turned [list $y1 $x1 $y2 $x2]
        }
        dict set swapped $name $turned
    }
    return $swapped
}

proc gate::inside {inner outer} {
    variable tolerance
    lassign $inner x1 y1 x2 y2
    lassign $outer u1 v1 u2 v2
    expr {$x1 >= $u1 - $tolerance && $x2 <= $u2 + $tolerance && $y1 >= $v1 - $tolerance && $y2 <= $v2 + $tolerance}
}

# one end of a finger: the poly contacts beyond the channel edge, the li pads over them
# and the mcons on those pads; {} where the end has no contact
proc gate::finger_end {shapes heads channel side} {
    lassign $channel x1 y1 x2 y2
    set cuts {}
    foreach cut [dict get $shapes licon] {
        lassign $cut cx1 cy1 cx2 cy2
        set beyond [expr {$side eq "top" ? $cy1 >= $y2 : $cy2 <= $y1}]
        if {!$beyond || ($cx1 + $cx2) / 2 < $x1 || ($cx1 + $cx2) / 2 > $x2} continue
        foreach head $heads {
            if {[inside $cut $head]} {
                lappend cuts $cut
                break
            }
        }
    }
    if {![llength $cuts]} {
        return {}
    }

    set gap {}
    set pads {}
    foreach cut $cuts {
        lassign $cut cx1 cy1 cx2 cy2
        set distance [expr {$side eq "top" ? $cy1 - $y2 : $y1 - $cy2}]
        if {$gap eq "" || $distance < $gap} {
            set gap $distance
        }
        foreach pad [dict get $shapes li] {
            if {[inside $cut $pad] && $pad ni $pads} {
                lappend pads $pad
            }
        }
    }
    set vias 0
    foreach via [dict get $shapes mcon] {
        foreach pad $pads {
            if {[inside $via $pad]} {
                incr vias
                break
            }
        }
    }
    return [list [llength $cuts] $vias [format %.3f $gap]]
}

# gate fingers of the layout of the given sizes {width length}: {width length top bottom},
# width along the finger
proc gate::fingers {shapes sizes} {
    variable tolerance
    set found {}
    foreach frame [list $shapes [swap $shapes]] {
        foreach poly [dict get $frame poly] {
            lassign $poly px1 py1 px2 py2
            foreach diff [dict get $frame diff] {
                lassign $diff dx1 dy1 dx2 dy2
                if {$px1 < $dx1 || $px2 > $dx2 || $py1 >= $dy1 || $py2 <= $dy2} continue
                set width [expr {$dy2 - $dy1}]
                set length [expr {$px2 - $px1}]
                set wanted 0
                foreach size $sizes {
                    lassign $size w l
                    if {abs($width - $w) < $tolerance && abs($length - $l) < $tolerance} {
                        set wanted 1
                    }
                }
                if {!$wanted} continue
                set channel [list $px1 $dy1 $px2 $dy2]

                # the finger's poly with any head drawn as a rectangle of its own
                set heads {}
                foreach head [dict get $frame poly] {
                    lassign $head hx1 hy1 hx2 hy2
                    if {$hx2 > $px1 && $hx1 < $px2 && $hy2 >= $py1 && $hy1 <= $py2} {
                        lappend heads $head
                    }
                }
                lappend found [list [format %.3f $width] [format %.3f $length] \
                    [finger_end $frame $heads $channel top] [finger_end $frame $heads $channel bottom]]
            }
        }
    }
    return $found
}

# netlist
proc gate::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "gate: '$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# a whole text file; what names it in the error when it is missing
proc gate::read_text {path what} {
    if {![file readable $path]} {
        error "gate: no $what $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc gate::read_lines {path} {
    set lines {}
    foreach line [split [read_text $path netlist] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a transistor line: {name drain gate source body model parameters}, or {} for any other line
proc gate::mos {line} {
    if {![regexp -nocase {^x} $line]} {
        return {}
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![regexp {^sky130_fd_pr__[np]fet_\w+$} [lindex $words 5]]} {
        return {}
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "gate: cannot read '$word' in: $line"
        }
        dict set parameters [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "gate: no $key in: $line"
        }
    }
    return [list {*}[lrange $words 0 5] $parameters]
}

# kit resistances (extract section of sky130A.tech): poly in ohm a square, licon and mcon in ohm a cut
proc gate::kit {tech variant} {
    set text [read_text $tech "technology file"]

    set values [dict create]
    set current {}
    set section 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "extract"} {
            set section 1
        } elseif {$section && $line eq "end"} {
            break
        } elseif {$section && [regexp {^variants\s+(.*)$} $line -> list]} {
            set current [split [string map {" " ""} $list] ,]
        } elseif {$section && $variant in $current} {
            if {[regexp {^resist\s+\(allpolynonres\)/active\s+([0-9.]+)} $line -> value]} {
                dict set values poly [expr {$value / 1000.0}]
            } elseif {[regexp {^contact\s+pc,xpc\s+([0-9.]+)} $line -> value]} {
                dict set values licon [expr {$value / 1000.0}]
            } elseif {[regexp {^contact\s+mcon\s+([0-9.]+)} $line -> value]} {
                dict set values mcon [expr {$value / 1000.0}]
            }
        }
    }
    foreach key {poly licon mcon} {
        if {![dict exists $values $key]} {
            error "gate: no $key resistance for variant $variant in $tech"
        }
    }
    return $values
}

# the magic extraction variant of the run's resistor and capacitor corner
proc gate::variant {deck} {
    set text [read_text $deck deck]
    if {![regexp {rescap/res_(typical|high|low)__cap_(typical|high|low)} $text -> res cap]} {
        error "gate: no resistor and capacitor corner in $deck"
    }
    if {$res eq "typical" && $cap eq "typical"} {
        return ()
    }
    if {$res eq "typical" || $cap eq "typical"} {
        error "gate: no extraction variant for res $res with cap $cap"
    }
    return ([string index $res 0]r[string index $cap 0]c)
}

# each finger on the named gate nets becomes a line of segments devices (same w and l,
# m divided) with the channel poly between them and each contacted end's head, licons
# and mcons in series with the gate net
proc gate::distribute {lines shapes kit {segments 6} {gates {xdet_grf xdet_gref}}} {
    variable tolerance
    if {![string is integer -strict $segments] || $segments < 2} {
        error "gate: segments must be an integer of 2 or more"
    }
    set chosen {}
    set devices {}
    set words {}
    foreach line $lines {
        set device [mos $line]
        if {[llength $device]} {
            lappend devices $device
            if {[lindex $device 2] in $gates} {
                lappend chosen [lindex $device 0]
            }
        }
        foreach word [regexp -all -inline {\S+} $line] {
            dict set words $word 1
        }
    }
    foreach net $gates {
        set count 0
        foreach device $devices {
            if {[lindex $device 2] eq $net} {
                incr count
            }
        }
        if {!$count} {
            error "gate: no transistor has its gate on $net"
        }
    }

    # every finger of the size of a chosen one must be drawn alike, and as many as the netlist has
    set sizes {}
    foreach device $devices {
        if {[lindex $device 0] in $chosen} {
            set parameters [lindex $device 6]
            lappend sizes [list [number [dict get $parameters w]] [number [dict get $parameters l]]]
        }
    }
    set drawn [fingers $shapes [lsort -unique $sizes]]
    set geometry [dict create]
    set notes [list [format "* kit: poly %g ohm a square, licon %g ohm, mcon %g ohm; gates %s, %d segments" \
        [dict get $kit poly] [dict get $kit licon] [dict get $kit mcon] $gates $segments]]
    foreach device $devices {
        if {[lindex $device 0] ni $chosen} continue
        set parameters [lindex $device 6]
        set width [number [dict get $parameters w]]
        set length [number [dict get $parameters l]]
        set key [list $width $length]
        if {[dict exists $geometry $key]} continue

        set netlisted 0
        foreach other $devices {
            set values [lindex $other 6]
            if {abs([number [dict get $values w]] - $width) < $tolerance && abs([number [dict get $values l]] - $length) < $tolerance} {
                set copies 1
                if {[dict exists $values m]} {
                    set copies [expr {round([number [dict get $values m]])}]
                }
                incr netlisted $copies
            }
        }
        set ends {}
        foreach finger $drawn {
            lassign $finger drawn_width drawn_length top bottom
            if {abs($drawn_width - $width) < $tolerance && abs($drawn_length - $length) < $tolerance} {
                lappend ends [list $top $bottom]
            }
        }
        if {[llength $ends] != $netlisted} {
            error "gate: the netlist has $netlisted transistors of $width by $length um, the layout [llength $ends] fingers"
        }
        if {[llength [lsort -unique $ends]] != 1} {
            error "gate: the $width by $length um fingers are not contacted alike: [lsort -unique $ends]"
        }
        lassign [lindex $ends 0] top bottom
        if {![llength $top] && ![llength $bottom]} {
            error "gate: the $width by $length um fingers have no gate contact"
        }

        set sheet [dict get $kit poly]
        set resistances {}
        foreach end [list $top $bottom] {
            if {![llength $end]} {
                lappend resistances {}
                continue
            }
            lassign $end cuts vias gap
            if {!$vias} {
                error "gate: a gate contact of the $width by $length um fingers has no mcon"
            }
            lappend resistances [expr {$sheet * $gap / $length + [dict get $kit licon] / $cuts + [dict get $kit mcon] / $vias}]
        }
        set channel [expr {$sheet * $width / $length}]
        dict set geometry $key [list $channel {*}$resistances]
        set described {}
        foreach side {top bottom} end $resistances {
            lappend described [expr {$end eq "" ? "$side open" : [format "$side %.1f ohm" $end]}]
        }
        lappend notes [format "* gate fingers %g x %g um: top {%s} bottom {%s} (licons, mcons, poly to licon in um),\
            channel poly %.1f ohm, ends %s" $width $length $top $bottom $channel [join $described ", "]]
    }

    set output $notes
    foreach line $lines {
        set device [mos $line]
        if {![llength $device] || [lindex $device 0] ni $chosen} {
            lappend output $line
            continue
        }
        lassign $device name drain net source body model parameters
        set key [list [number [dict get $parameters w]] [number [dict get $parameters l]]]
        lassign [dict get $geometry $key] channel top_end bottom_end
        set multiplier 1.0
        if {[dict exists $parameters m]} {
            set multiplier [number [dict get $parameters m]]
        }
        dict set parameters m [format %.6g [expr {$multiplier / $segments}]]
        set options {}
        dict for {key value} $parameters {
            lappend options $key=$value
        }

        set taps {}
        set names {}
        for {set k 1} {$k <= $segments} {incr k} {
            lappend taps ${name}_g$k
            lappend names ${name}_g$k ${name}_$k R${name}_$k
        }
        foreach added [concat $names R${name}_0] {
            if {[dict exists $words $added]} {
                error "gate: $added is already a name in the netlist"
            }
        }
        set piece [expr {$channel / $segments}]
        lappend output "* $name: gate line of $segments segments, [format %.1f $channel] ohm of channel poly"
        if {$top_end ne ""} {
            lappend output "R${name}_0 $net [lindex $taps 0] [format %.6g [expr {$top_end + $piece / 2}]]"
        }
        for {set k 1} {$k < $segments} {incr k} {
            lappend output "R${name}_$k [lindex $taps [expr {$k - 1}]] [lindex $taps $k] [format %.6g $piece]"
        }
        if {$bottom_end ne ""} {
            lappend output "R${name}_$segments [lindex $taps end] $net [format %.6g [expr {$bottom_end + $piece / 2}]]"
        }
        set k 0
        foreach tap $taps {
            incr k
            lappend output "${name}_$k $drain $tap $source $body $model [join $options]"
        }
    }
    return $output
}

proc gate::main {run layout out args} {
    global env
    set segments 6
    set gates {xdet_grf xdet_gref}
    foreach {option value} $args {
        switch -- $option {
            -segments { set segments $value }
            -gates { set gates $value }
            default { error "gate: unknown option $option" }
        }
    }
    if {![info exists env(PDK_ROOT)]} {
        error "gate: PDK_ROOT is not set"
    }
    set netlist [file join $run cells.spice]
    if {[file normalize $out] eq [file normalize $netlist]} {
        error "gate: the output must not replace the run's own netlist"
    }
    set variant [variant [file join $run run.sp]]
    set kit [kit [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] $variant]
    set shapes [read_gds $layout]
    set lines [distribute [read_lines $netlist] $shapes $kit $segments $gates]

    set header "* gate lines added to $netlist from $layout, extraction variant $variant"
    set channel [open $out w]
    puts $channel [join [concat [list $header] $lines] \n]
    close $channel
    return [concat [list $header] [lsearch -all -inline -regexp $lines {^\* (kit|gate fingers)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 3} {
        puts stderr "usage: tclsh scripts/gate_resistance.tcl RUN LAYOUT OUT ?-segments N? ?-gates NETS?"
        exit 2
    }
    if {[catch {gate::main {*}$argv} report]} {
        puts stderr $report
        exit 1
    }
    puts [join $report \n]
}
