package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts gate_resistance.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [makeDirectory gate_layouts]
set kit {poly 48.2 licon 152.0 mcon 9.3}

# gds writing for the layouts below
proc gds_real {value} {
    set exponent 64
    while {$value >= 1} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set bytes [binary format c $exponent]
    for {set k 0} {$k < 7} {incr k} {
        set value [expr {$value * 256}]
        set digit [expr {int($value)}]
        append bytes [binary format c $digit]
        set value [expr {$value - $digit}]
    }
    return $bytes
}

proc gds_record {type datatype {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc write_gds {path rects} {
    set numbers {diff {65 20} poly {66 20} licon {66 44} li {67 20} mcon {67 44}}
    set data [gds_record 0 2 [binary format S 600]]
    append data [gds_record 1 2 [binary format S12 [lrepeat 12 0]]]
    append data [gds_record 2 6 test]
    append data [gds_record 3 5 [gds_real 0.001][gds_real 1e-9]]
    append data [gds_record 5 2 [binary format S12 [lrepeat 12 0]]]
    append data [gds_record 6 6 flat]
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        lassign [dict get $numbers $layer] number datatype
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [gds_record 8 0] [gds_record 13 2 [binary format S $number]] \
            [gds_record 14 2 [binary format S $datatype]] [gds_record 16 3 [binary format I10 $points]] [gds_record 17 0]
    }
    append data [gds_record 7 0] [gds_record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# fingers of 4 by 1 um on one diffusion, each end as given: 2 licons 0.19 um beyond the channel,
# under an li pad with 2 mcons
proc fingers_layout {ends} {
    set count [llength $ends]
    set rects [list [list diff -0.4 -2.0 [expr {$count * 1.29 + 0.4}] 2.0]]
    set k 0
    foreach end $ends {
        set x [expr {$k * 1.29 + 0.645}]
        lappend rects [list poly [expr {$x - 0.5}] -2.44 [expr {$x + 0.5}] 2.44]
        foreach side {1 -1} {
            if {$end eq "none" || ($side == 1 && $end eq "bottom") || ($side == -1 && $end eq "top")} continue
            set y1 [expr {$side * 2.19}]
            set y2 [expr {$side * 2.36}]
            lappend rects [list li [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2]
            foreach dx {-0.17 0.17} {
                lappend rects [list licon [expr {$x + $dx - 0.085}] $y1 [expr {$x + $dx + 0.085}] $y2]
                lappend rects [list mcon [expr {$x + $dx - 0.085}] $y1 [expr {$x + $dx + 0.085}] $y2]
            }
        }
        incr k
    }
    return $rects
}

proc layout {name ends} {
    write_gds [file join $::scratch $name.gds] [fingers_layout $ends]
}

set netlist [gate::read_lines [file join $cases gate_run cells.spice]]

test gate-read-gds {a written layout reads back in um} -body {
    set shapes [gate::read_gds [layout one {top}]]
    list [dict get $shapes diff] [llength [dict get $shapes licon]] [llength [dict get $shapes mcon]]
} -result {{{-0.4 -2.0 1.69 2.0}} 2 2}

test gate-fingers {each finger with its contacts at the top only} -body {
    gate::fingers [gate::read_gds [layout two {top top}]] {{4.0 1.0}}
} -result {{4.000 1.000 {2 2 0.190} {}} {4.000 1.000 {2 2 0.190} {}}}

test gate-fingers-turned {a finger drawn across is found the same} -body {
    gate::fingers [gate::swap [gate::read_gds [layout across {both}]]] {{4.0 1.0}}
} -result {{4.000 1.000 {2 2 0.190} {2 2 0.190}}}

test gate-one-end {one-ended fingers: the contact and half a segment, then three segments} -body {
    set shapes [gate::read_gds [layout top {top top top top top}]]
    set lines [gate::distribute $netlist $shapes $kit 4]
    lsearch -all -inline -regexp $lines {^(RX1_|X1_)}
} -result {{RX1_0 xdet_grf X1_g1 113.908} {RX1_1 X1_g1 X1_g2 48.2} {RX1_2 X1_g2 X1_g3 48.2} {RX1_3 X1_g3 X1_g4 48.2} {X1_1 vout X1_g1 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 m=0.25} {X1_2 vout X1_g2 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 m=0.25} {X1_3 vout X1_g3 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 m=0.25} {X1_4 vout X1_g4 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 m=0.25}}

test gate-both-ends {fingers contacted at both ends close the line on the gate net} -body {
    set shapes [gate::read_gds [layout both {both both both both both}]]
    set lines [gate::distribute $netlist $shapes $kit 4]
    lsearch -all -inline -regexp $lines {^RX2_}
} -result {{RX2_0 xdet_grf X2_g1 113.908} {RX2_1 X2_g1 X2_g2 48.2} {RX2_2 X2_g2 X2_g3 48.2} {RX2_3 X2_g3 X2_g4 48.2} {RX2_4 X2_g4 xdet_grf 113.908}}

test gate-multiplier {a device of m 2 counts twice and its segments share its m} -body {
    set shapes [gate::read_gds [layout both {both both both both both}]]
    set lines [gate::distribute $netlist $shapes $kit 4]
    list [llength [lsearch -all -regexp $lines {^X3_[0-9] .* m=0.5$}]] [llength [lsearch -all -regexp $lines {^X[456] }]]
} -result {4 3}

test gate-main {a run folder in, the distributed netlist out, at the run's own corner} -body {
    set out [file join $scratch gate_main.spice]
    gate::main [file join $cases gate_run] [layout main {top top top top top}] $out -segments 5
    set lines [gate::read_lines $out]
    list [string match {*variant (hrhc)} [lindex $lines 0]] [llength [lsearch -all -regexp $lines {^X1_[0-9] }]] \
        [lsearch -inline -regexp $lines {^RX1_0 }]
} -result {1 5 {RX1_0 xdet_grf X1_g1 170.422}}

test gate-kit {the kit's typical, high and low values} -body {
    set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    list [gate::kit $tech ()] [gate::kit $tech (hrhc)] [gate::kit $tech (lrlc)]
} -result {{poly 48.2 licon 152.0 mcon 9.3} {poly 55.8 licon 252.0 mcon 23.0} {poly 42.2 licon 52.0 mcon 1.6}}

test gate-variant {the deck's resistor and capacitor corner names the variant} -body {
    gate::variant [file join $cases gate_run run.sp]
} -result (hrhc)

test gate-variant-missing {a deck with no resistor and capacitor corner fails} -body {
    gate::variant [file join $cases gate_no_corner.sp]
} -returnCodes error -match glob -result {gate: no resistor and capacitor corner in *}

test gate-no-layout {a missing layout fails} -body {
    gate::read_gds [file join $cases no_such.gds]
} -returnCodes error -match glob -result {gate: no layout *}

test gate-garbled-layout {a file of another kind fails} -body {
    gate::read_gds [file join $cases garbled.dat]
} -returnCodes error -match glob -result {gate: * is not a GDS file}

test gate-cut-layout {a layout cut short fails} -body {
    set path [layout cut {top top}]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-40]
    close $channel
    gate::read_gds $path
} -returnCodes error -match glob -result {gate: * is cut short}

test gate-count {a layout with fewer fingers than the netlist fails} -body {
    gate::distribute $netlist [gate::read_gds [layout four {top top top top}]] $kit 4
} -returnCodes error -result {gate: the netlist has 5 transistors of 4.0 by 1.0 um, the layout 4 fingers}

test gate-unlike {fingers contacted differently fail} -body {
    gate::distribute $netlist [gate::read_gds [layout mixed {top both top top top}]] $kit 4
} -returnCodes error -match glob -result {gate: the 4.0 by 1.0 um fingers are not contacted alike*}

test gate-no-contact {fingers without any gate contact fail} -body {
    gate::distribute $netlist [gate::read_gds [layout bare {none none none none none}]] $kit 4
} -returnCodes error -result {gate: the 4.0 by 1.0 um fingers have no gate contact}

test gate-no-net {a gate net with no transistor fails} -body {
    gate::distribute $netlist [gate::read_gds [layout net {top top top top top}]] $kit 4 {xdet_grf vrf}
} -returnCodes error -result {gate: no transistor has its gate on vrf}

test gate-no-netlist {a missing netlist fails} -body {
    gate::read_lines [file join $cases no_such.spice]
} -returnCodes error -match glob -result {gate: no netlist *}

cleanupTests
