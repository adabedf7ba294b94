file mkdir build/layout
drc off
snap internal
load detcore -force
box 0um 0um 1um 1um
set scale [lindex [box values] 2]

# drawing primitives
proc g {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# device shapes: bounding box of each generated cell around its origin
proc shape {generator params} {
    global shapes scale
    set key [list $generator $params]
    if {![info exists shapes($key)]} {
        box -3000um -3000um -3000um -3000um
        magic::gencell sky130::$generator probe {*}$params
        select cell probe
        lassign [box values] x1 y1 x2 y2
        delete
        set w [expr {($x2 - $x1) / double($scale)}]
        set h [expr {($y2 - $y1) / double($scale)}]
        set ox [expr {($x1 + $x2) / 2.0 / $scale + 3000}]
        set oy [expr {($y1 + $y2) / 2.0 / $scale + 3000}]
        set shapes($key) [list $ox $oy [expr {$w / 2}] [expr {$h / 2}]]
    }
    return $shapes($key)
}

# a device is {name generator params pins ?straps?}, each pin {net dx dy direction layer ?bridge?}.
# Pin offsets follow the kit's generator: with botc 0 the diffusion sits 0.155 um (n) or
# 0.18 um (p) below the cell origin, and the left guard bar 0.57 um beyond the outer stripe.
# With gates contacted at both ends (ends 2) the diffusion is centred, each gate is strapped
# from pad to pad in metal2, and the stripes bridge past the bottom pads in metal2, because
# their metal1 would pass 0.035 um from the pads.
proc mos {name type w l gates stripes guard {ends 1}} {
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set dy [expr {$ends == 2 ? 0.0 : ($type eq "n" ? -0.155 : -0.18)}]
    set bridge {}
    if {$ends == 2} {
        set bridge [list [expr {-$w / 2.0 + 0.15}] [expr {-$w / 2.0 - 0.7}]]
    }
    set pins {}
    set straps {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend pins [list [lindex $stripes $k] [expr {($k - $nf / 2.0) * $pitch}] $dy down m1 $bridge]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        lappend pins [list [lindex $gates $k] $x [expr {$dy + $w / 2.0 + 0.3}] up m1]
        if {$ends == 2} {
            lappend straps [list $x [expr {$dy - $w / 2.0 - 0.275}] [expr {$dy + $w / 2.0 + 0.275}]]
        }
    }
    lappend pins [list $guard [expr {-($nf * $pitch / 2.0 + 0.57)}] 0 down m1]
    set params [list w $w l $l nf $nf topc 1 botc [expr {$ends == 2}] viagl 100]
    return [list $name sky130_fd_pr__${type}fet_01v8 $params $pins $straps]
}

proc res {name width l top bottom} {
    set pins [list [list $top 0 [expr {$l / 2.0 + 1.0}] up m1] [list $bottom 0 [expr {-$l / 2.0 - 1.0}] down m1]]
    return [list $name sky130_fd_pr__res_high_po_$width [list l $l guard 0] $pins]
}

# the top plate and the bottom plate's metal4 bar, both left towards the channel below
proc mim {name size top bottom} {
    set y [expr {-$size / 2.0 + 0.5}]
    set pins [list [list $top -0.73 $y down m4] [list $bottom [expr {$size / 2.0 + 0.67}] $y down m4]]
    return [list $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $pins]
}

# rows: devices side by side on one baseline, pins taken to horizontal metal2 tracks
# in a channel below (sources, drains, plates) and a channel above (gates)
set track_pitch 0.6
set cursor 0.0
set block_left 0.0

proc channel_nets {devices direction} {
    set nets {}
    foreach device $devices {
        foreach pin [lindex $device 3] {
            set net [lindex $pin 0]
            if {[lindex $pin 3] eq $direction && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

proc row {devices {gap 1.4} {pitch 0} {margin 0.8}} {
    global cursor block_left track_pitch tracks
    set below [channel_nets $devices down]
    set above [channel_nets $devices up]
    set base [expr {$cursor + 1.0 + [llength $below] * $track_pitch + $margin}]

    # placement
    set x $block_left
    set top $base
    set placed {}
    foreach device $devices {
        lassign $device name generator params pins straps
        lassign [shape $generator $params] ox oy hw hh
        if {$pitch > 0 && [llength $placed]} {
            set cx [expr {[lindex $placed end 0] + $pitch}]
        } else {
            set cx [g [expr {$x + $hw}]]
        }
        set cy [g [expr {$base + $hh}]]
        box [g [expr {$cx - $ox}]]um [g [expr {$cy - $oy}]]um [g [expr {$cx - $ox}]]um [g [expr {$cy - $oy}]]um
        magic::gencell sky130::$generator $name {*}$params
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0 / $::scale}]
        set cy [expr {($y1 + $y2) / 2.0 / $::scale}]
        lappend placed [list $cx $cy $pins]
        foreach strap $straps {
            lassign $strap dx ya yb
            strap [expr {$cx + $dx}] [expr {$cy + $ya}] [expr {$cy + $yb}]
        }
        set x [expr {$x2 / double($::scale) + $gap}]
        set top [expr {max($top, $y2 / double($::scale))}]
    }
    select clear

    # channels
    set ybelow [dict create]
    set k 0
    foreach net $below { dict set ybelow $net [expr {$base - $margin - $k * $track_pitch}]; incr k }
    set yabove [dict create]
    set k 0
    foreach net $above { dict set yabove $net [expr {$top + 0.8 + $k * $track_pitch}]; incr k }
    set span [dict create]
    foreach device $placed {
        lassign $device cx cy pins
        foreach pin $pins {
            lassign $pin net dx dy direction layer bridge
            set px [expr {$cx + $dx}]
            set py [expr {$cy + $dy}]
            set yt [dict get [expr {$direction eq "down" ? $ybelow : $yabove}] $net]
            set key [list $net $yt]
            if {[llength $bridge]} {
                lassign $bridge ya yb
                set py [bridge $px $py [expr {$cy + $ya}] [expr {$cy + $yb}]]
            }
            stub $layer $px $py $yt
            if {[dict exists $span $key]} {
                lassign [dict get $span $key] xa xb
                dict set span $key [list [expr {min($xa, $px)}] [expr {max($xb, $px)}]]
            } else {
                dict set span $key [list $px $px]
            }
        }
    }
    dict for {key xs} $span {
        lassign $key net yt
        lassign $xs xa xb
        lappend tracks($net) [list $yt $xa $xb]
    }
    set cursor [expr {$top + 0.8 + max(0, [llength $above] - 1) * $track_pitch + 1.0}]
    return $placed
}

# a pin's stub to its track, and the via down to metal2 there
proc stub {layer x y yt} {
    if {$layer eq "m1"} {
        set end [expr {$yt < $y ? $yt - 0.16 : $yt + 0.16}]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
        square via1 $x $yt 0.26
    } else {
        set end [expr {$yt < $y ? $yt - 0.2 : $yt + 0.2}]
        rect metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $end
        square via3 $x $yt 0.32
        square metal3 $x $yt 0.6
        square via2 $x $yt 0.28
    }
}

# metal1 down to the upper via1, metal2 to the lower one; the stub goes on from there
proc bridge {x y ya yb} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ya - 0.16}]
    square via1 $x $ya 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$ya + 0.16}] [expr {$x + 0.13}] [expr {$yb - 0.16}]
    square via1 $x $yb 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$yb + 0.16}] [expr {$x + 0.13}] $yb
    return $yb
}

# metal2 over a finger from its bottom gate pad to its top one
proc strap {x ya yb} {
    foreach y [list $ya $yb] {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        square via1 $x $y 0.26
    }
    rect metal2 [expr {$x - 0.13}] [expr {$ya - 0.16}] [expr {$x + 0.13}] [expr {$yb + 0.16}]
}

# trim dac unit array: 6 x 13 units in point-symmetric pairs, one ring of dummies
set pairs {}
foreach {net count} {s5 16 s4 8 s3 4 s2 2 s1 1 nref 7} {
    for {set k 0} {$k < $count} {incr k} {
        lappend pairs [list [expr {($k + 0.5) / $count}] $net]
    }
}
set pairs [lsort -real -index 0 $pairs]
set half {}
for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 13} {incr c} {
        if {$r == 2 && $c == 6} continue
        lappend half [list $r [expr {$r % 2 ? 12 - $c : $c}]]
    }
}
foreach position $half pair $pairs {
    lassign $position r c
    set unit($r,$c) [lindex $pair 1]
    set unit([expr {5 - $r}],[expr {12 - $c}]) [lindex $pair 1]
}
set unit(2,6) s0
set unit(3,6) sh

# the spine of metal3 trunks takes the left edge; blocks start to its right
set ports {vdd vss rfout vsetp vsetn vcm vdet vrep ibias t0 t1 t2 t3 t4 t5 half}
set trunk_pitch 0.8
set trunk_count 42
set block_left [expr {$trunk_count * $trunk_pitch + 3.0}]

# long resistors: load, output bleed and bias source resistors
row [list \
    [res RS 1p41 90 vss ns] \
    [res RX1 1p41 80 vss vdet] \
    [res RX2 1p41 80 vss vrep] \
    [res RL1 5p73 35 vdd vdet] \
    [res RL2 5p73 35 vdd vrep]] 2.0

# neighbouring units share their guard ring sides
set unit_pitch 9.43
for {set r -1} {$r <= 6} {incr r} {
    set devices {}
    for {set c -1} {$c <= 13} {incr c} {
        if {[info exists unit($r,$c)]} {
            lappend devices [mos NU_${r}_$c n 1 8 nref [list vss $unit($r,$c)] vss]
        } else {
            lappend devices [mos NU_${r}_$c n 1 8 vss {vss vss} vss]
        }
    }
    row $devices 0 $unit_pitch
}

# bit switches, their inverters and the reference mirror
set devices {}
for {set b 0} {$b < 6} {incr b} {
    lappend devices \
        [mos ND$b n 1 0.15 t$b [list s$b vdet] vss] \
        [mos NP$b n 1 0.15 tb$b [list s$b vrep] vss] \
        [mos NV$b n 0.5 0.15 t$b [list vss tb$b] vss] \
        [mos PV$b p 1 0.15 t$b [list vdd tb$b] vdd]
}
lappend devices \
    [mos NH n 1 0.15 half {sh vrep} vss] \
    [mos NHD n 1 0.15 halfb {sh vdd} vss] \
    [mos NVH n 0.5 0.15 half {vss halfb} vss] \
    [mos PVH p 1 0.15 half {vdd halfb} vdd] \
    [mos PI p 2 2 [lrepeat 7 ibias] {vdd ibias vdd ibias vdd ibias vdd ibias} vdd] \
    [mos PR p 2 2 ibias {vdd nref} vdd]
row $devices

# detector and replica pairs as one common-centroid row, ABCDDCBA four times, dummies at both ends.
# The fingers are 12.5 um and contacted at both ends, because the poly of a 25 um finger
# contacted at one end takes 10 to 16% off the sensitivity at 900 MHz. MD is drawn alike.
set quad_gates vss
set quad_stripes {vss vss}
for {set k 0} {$k < 4} {incr k} {
    lappend quad_gates grf gref gp gn gn gp gref grf
    lappend quad_stripes vdet vss vrep vss vrep vss vdet vss
}
lappend quad_gates vss
lappend quad_stripes vss
row [list \
    [mos MQ n 12.5 1 $quad_gates $quad_stripes vss 2] \
    [mos MD n 12.5 1 {vcm vcm vcm vcm} {vss vcm vss vcm vss} vss 2] \
    [mos MB1 n 10 1 nb1 {vss nb1} vss] \
    [mos MB2 n 10 1 [lrepeat 8 nb1] {ns pb ns pb ns pb ns pb ns} vss] \
    [mos MS1 n 4 1 nb1 {vss su} vss] \
    [mos MS2 n 1 1 su {vss pb} vss] \
    [mos PB1 p 4 2 pb {vdd nb1} vdd] \
    [mos PB2 p 4 2 pb {vdd pb} vdd] \
    [mos PB3 p 4 2 [lrepeat 6 pb] {vdd vcm vdd vcm vdd vcm vdd} vdd] \
    [mos PS1 p 0.5 20 vss {vdd su} vdd]]

# replica and gate networks: equal units, the p and n halves mirrored about the centre
set unit_nets {
    RA1 {vsetp ra1} RA2 {ra2 ra1} RA3 {ra2 gp} RB1 {vcm gp}
    RB2 {vcm gn} RA4 {ra3 gn} RA5 {ra3 ra4} RA6 {vsetn ra4}
    RDP1 {vsetp dp0} RDP2 {dp1 dp0} RDP3 {dp1 dp2} RDP4 {dp3 dp2} RDP5 {dp3 dp4} RDP6 {gd dp4}
    RDN1 {vsetn dn0} RDN2 {dn1 dn0} RDN3 {dn1 dn2} RDN4 {dn3 dn2} RDN5 {dn3 dn4} RDN6 {gd dn4}
    RDB {gd vcm} RX {vss vss}
}
set left {}
foreach replica {RA1 RA2 RA3 RB1} {
    lappend left RDP1 RDP2 RDP3 RDP4 RDP5 RDP6 $replica
}
lappend left RDB RDB
set mirror {RA1 RA6 RA2 RA5 RA3 RA4 RB1 RB2 RDB RDB}
set right {}
foreach name [lreverse $left] {
    if {[dict exists $mirror $name]} {
        lappend right [dict get $mirror $name]
    } else {
        lappend right [string map {RDP RDN} $name]
    }
}
set devices {}
set k 0
foreach name [concat RX RX $left $right RX RX] {
    lassign [dict get $unit_nets $name] top bottom
    lappend devices [res R${name}_$k 1p41 20 $top $bottom]
    incr k
}
lappend devices [res RI1 1p41 4 gd grf] [res RI2 1p41 4 gd gref]
row $devices 1.3

# divider capacitors: 40 equal units, each value in point-symmetric pairs
set plates {A {rfout grf} B {grf vss} C {vss gref} D {gref vss} X {vss vss}}
set cap_rows {
    {D B D C B A D B}
    {B D A B D C B D}
    {D B C A A C B D}
    {D B C D B A D B}
    {B D A B C D B D}
}
set r 0
foreach cap_row $cap_rows {
    set devices {}
    set c 0
    foreach kind [concat X $cap_row X] {
        lassign [dict get $plates $kind] top bottom
        lappend devices [mim C${kind}_${r}_$c 8.05 $top $bottom]
        incr c
    }
    row $devices 1.6 0 2.0
    incr r
}
row [list [mim CD 30 gd vss] [mim CF1 20 vdet vss] [mim CF2 20 vrep vss]] 1.6 0 2.0

# spine: one metal3 trunk per net that spans more than one track, and per port
set trunk_nets $ports
foreach net [lsort [array names tracks]] {
    if {$net ni $trunk_nets && [llength $tracks($net)] > 1} { lappend trunk_nets $net }
}
puts "spine: [llength $trunk_nets] of $trunk_count trunks"
if {[llength $trunk_nets] > $trunk_count} { error "spine too narrow" }
set k 0
foreach net $trunk_nets {
    set xt [expr {1.0 + $k * $trunk_pitch}]
    set ys {}
    foreach track $tracks($net) {
        lassign $track yt xa xb
        rect metal2 [expr {$xt - 0.3}] [expr {$yt - 0.15}] [expr {$xb + 0.3}] [expr {$yt + 0.15}]
        square via2 $xt $yt 0.28
        lappend ys $yt
    }
    set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    if {$net in $ports} { set ya -0.5 }
    set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect metal3 [expr {$xt - 0.2}] $ya [expr {$xt + 0.2}] $yb
    if {$net in $ports} {
        box [g [expr {$xt - 0.2}]]um [g $ya]um [g [expr {$xt + 0.2}]]um [g [expr {$ya + 0.6}]]um
        label $net center metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
    set drawn($net) 1
    incr k
}
foreach net [array names tracks] {
    if {![info exists drawn($net)]} {
        foreach track $tracks($net) {
            lassign $track yt xa xb
            rect metal2 [expr {$xa - 0.3}] [expr {$yt - 0.15}] [expr {$xb + 0.3}] [expr {$yt + 0.15}]
        }
    }
}

select top cell
gds write build/layout/detcore.gds
quit -noprompt
