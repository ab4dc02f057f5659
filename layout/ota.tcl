# ota layout in microns: device rows centred on x = 0 in interleaved A/B
# patterns; the folding-node lanes run on the left and the vg lanes on the
# right, so the routing is not a mirror image of the halves

drc off
load ota_parts -silent

proc grid {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack from metal low to metal high with a pad on each metal
proc via {x y low high} {
    for {set metal $low} {$metal < $high} {incr metal} {
        rect via$metal [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set metal $low} {$metal <= $high} {incr metal} {
        set half [expr {$metal == $low || $metal == $high ? 0.15 : 0.19}]
        rect metal$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# vertical wire on metal (3 or 4) from y1 to y2, dropping to metal2 at each y of lands
proc lane {metal x y1 y2 lands} {
    rect metal$metal [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach y $lands {via $x $y 2 $metal}
}

proc strap {x1 x2 y width} {
    rect metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# tie bar of kind p (substrate) or n (well): diffusion, contacts and metal1
proc tie {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# ring of ties around a group; x is the half width, y1 y2 the outer edges
proc ring {kind x y1 y2} {
    tie $kind -$x $y1 $x [expr {$y1 + 0.44}]
    tie $kind -$x [expr {$y2 - 0.44}] $x $y2
    tie $kind -$x $y1 [expr {-$x + 0.44}] $y2
    tie $kind [expr {$x - 0.44}] $y1 $x $y2
}

# devices
proc pitch {l} {expr {$l + 0.38}}
proc span {nf l} {expr {$nf * [pitch $l] + 0.3}}
proc strip {x nf l k} {expr {$x - $nf * [pitch $l] / 2.0 + $k * [pitch $l]}}
proc finger {x nf l k} {expr {[strip $x $nf $l $k] + [pitch $l] / 2.0}}

# x y is the centre of the diffusion; the generator puts its cell's corner at the box
proc fet {name type w l nf x y top bottom} {
    if {$type eq "pmos"} {
        set margin_x 0.62
        set margin_y 0.62
    } else {
        set margin_x 0
        set margin_y [expr {$bottom ? 0.37 : 0.18}]
    }
    set llx [grid [expr {$x - [span $nf $l] / 2.0 - $margin_x}]]
    set lly [grid [expr {$y - $w / 2.0 - $margin_y}]]
    box $llx $lly $llx $lly
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0 doports 0
}

# centres of islands of the given widths, 0.5 apart, centred on x = 0
proc centres {widths} {
    set total [expr {[tcl::mathop::+ {*}$widths] + 0.5 * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    set out {}
    foreach width $widths {
        lappend out [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + 0.5}]
    }
    return $out
}

# y centres of n straps over the strips of a row, the outer ones at inset
# from the diffusion edges
proc straps {yd w n inset} {
    set step [expr {($w - 2 * $inset) / ($n - 1)}]
    set out {}
    for {set k 0} {$k < $n} {incr k} {lappend out [expr {$yd + $inset + $k * $step}]}
    return $out
}

# gate bar along the top (side 1) or bottom (side 0) contacts of fingers at xs
proc bar {xs l yd w side} {
    set half [expr {$l / 2.0 - 0.02}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    if {$side} {
        rect metal1 $x1 [expr {$yd + $w + 0.14}] $x2 [expr {$yd + $w + 0.43}]
        return [expr {$yd + $w + 0.285}]
    }
    rect metal1 $x1 [expr {$yd - 0.43}] $x2 [expr {$yd - 0.14}]
    return [expr {$yd - 0.285}]
}

# gate bar with a metal2 line along its outer edge, away from the drain
# straps, running on to x_end; returns the line's y
proc gate_line {xs l yd w side x_end} {
    set y [expr {[bar $xs $l $yd $w $side] + ($side ? 0.035 : -0.035)}]
    set half [expr {$l / 2.0 - 0.02}]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $half, $x_end)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $half, $x_end)}]
    strap $x1 $x2 $y 0.21
    foreach x $xs {rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
    return $y
}

# one-finger dummy; gate tied up to metal1 at y up, both strips down to y down
proc dummy {name type w l x yd up down} {
    fet $name $type $w $l 1 $x [expr {$yd + $w / 2.0}] 1 0
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {$x - $half}] [expr {$yd + $w + 0.14}] [expr {$x + $half}] $up
    set left [expr {[strip $x 1 $l 0] - 0.13}]
    set right [expr {[strip $x 1 $l 1] + 0.13}]
    rect metal1 $left [expr {$yd - 0.45}] [expr {$left + 0.26}] [expr {$yd + 0.1}]
    rect metal1 [expr {$right - 0.26}] [expr {$yd - 0.45}] $right [expr {$yd + 0.1}]
    rect metal1 $left [expr {$yd - 0.45}] $right [expr {$yd - 0.15}]
    if {$down < $yd - 0.45} {rect metal1 $left $down $right [expr {$yd - 0.3}]}
}

# via1 from strip k of an island to the strap of net k of nets ("-" for
# none), recorded in the dict named by reach; the strip and the strap
# enclose the cut, so it gets no pads
proc hook {x nf l nets ys {reach ""}} {
    if {$reach ne ""} {upvar $reach found}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        if {$net eq "-"} continue
        set xs [strip $x $nf $l $k]
        set y [dict get $ys $net]
        rect via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        dict lappend found $net $xs
    }
}

# strap of net from x to its farthest strip in reach
proc reach {reach net x y width} {
    set xs [linsert [dict get $reach $net] 0 $x]
    strap [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $y $width
}

# a row of two-finger islands alternating A and B between two dummies,
# sources outside and the drain in the middle; returns the finger centres
proc interleaved {prefix type w l count yd a b ys up down top} {
    set one [span 1 $l]
    set two [span 2 $l]
    set widths [list $one]
    for {set k 0} {$k < $count} {incr k} {lappend widths $two}
    set xs [centres [lappend widths $one]]
    set yc [expr {$yd + $w / 2.0}]
    dummy ${prefix}_dummy_left $type $w $l [lindex $xs 0] $yd $up $down
    dummy ${prefix}_dummy_right $type $w $l [lindex $xs end] $yd $up $down
    set fingers {}
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $xs [expr {$k + 1}]]
        lassign [expr {$k % 2 ? $b : $a}] source drain
        fet ${prefix}_$k $type $w $l 2 $x $yc $top [expr {!$top}]
        hook $x 2 $l [list $source $drain $source] $ys
        lappend fingers [finger $x 2 $l 0] [finger $x 2 $l 1]
    }
    return $fingers
}

set edge 35.0
set gap 0.9

# vertical lanes; those of the follower gates sit over source strips of the
# shunt row, clear of its drain stubs
set lane_b 14
set lane_vgp 15
set lane_vgn 16
set lane_xp -22
set lane_xn -26
set lane_c 4.7
set lane_out {6 17}
set lane_vbpc -33.8
set lane_a [expr {4 * [pitch 0.5]}]

# vertical plan: tie bars 0.44 thick, diffusion 0.9 inside them
set y_vss 1.16
set yd_n3 [expr {$y_vss + 0.44 + $gap}]
set y_n3_top [expr {$yd_n3 + 2.1 + $gap}]
set yd_low [expr {$y_n3_top + 0.44 + $gap}]

# the two pair rows share one ring; their facing gate lines need 1.16
set yd_up [expr {$yd_low + 2.6 + 1.16}]
set y_in_top [expr {$yd_up + 2.6 + $gap}]
set yd_n2 [expr {$y_in_top + 0.44 + $gap}]
set y_n2_top [expr {$yd_n2 + 1.0 + $gap}]
set yd_n1 [expr {$y_n2_top + 0.44 + $gap}]
set y_n1_top [expr {$yd_n1 + 4.0 + $gap}]

# NWell edge 0.62 from the last substrate tie and from the first well tie
set y_p2_bottom [expr {$y_n1_top + 0.44 + 1.5}]
set yd_p2 [expr {$y_p2_bottom + 0.44 + $gap}]
set y_p2_top [expr {$yd_p2 + 5.0 + $gap}]
set yd_p3 [expr {$y_p2_top + 0.44 + $gap}]
set y_p3_top [expr {$yd_p3 + 5.0 + $gap}]
set yd_p4 [expr {$y_p3_top + 0.44 + $gap}]
set y_p4_top [expr {$yd_p4 + 5.0 + $gap}]
set yd_p1 [expr {$y_p4_top + 0.44 + $gap}]
set y_vdd [expr {$yd_p1 + 5.0 + $gap}]

# M5/M6, ABBA, with the pulls M19/M20 on the left
set l 1.5
set w 2.1
set one [span 1 $l]
set two [span 2 $l]
lassign [centres [list $one $one $two $one $one]] x_d1 x_a1 x_bb x_a2 x_d2
set x_pull [expr {$x_d1 - $one / 2.0 - 0.5 - [span 2 0.5] / 2.0}]
set yc [expr {$yd_n3 + $w / 2.0}]
fet m5_left nmos $w $l 1 $x_a1 $yc 1 0
fet m6 nmos $w $l 2 $x_bb $yc 0 1
fet m5_right nmos $w $l 1 $x_a2 $yc 1 0
foreach x [list $x_d1 $x_d2] side {left right} {
    dummy n3_dummy_$side nmos $w $l $x $yd_n3 [expr {$y_n3_top + 0.1}] [expr {$y_vss + 0.3}]
}
set n3 [dict create]
foreach net {bp bn ap an} y [straps $yd_n3 $w 4 0.24] {dict set n3 $net $y}
set found [dict create]
hook $x_a1 1 $l {bp ap} $n3 found
hook $x_bb 2 $l {bn an bn} $n3 found
hook $x_a2 1 $l {ap bp} $n3 found
set tops [list [finger $x_a1 1 $l 0] [finger $x_a2 1 $l 0]]
set bottoms [list [finger $x_bb 2 $l 0] [finger $x_bb 2 $l 1]]
set y_n3_vgp [gate_line $tops $l $yd_n3 $w 1 [expr {$lane_vgp + 0.15}]]
set y_n3_vgn [gate_line $bottoms $l $yd_n3 $w 0 [expr {$lane_vgn + 0.15}]]

# pulls: one two-finger cell, its middle (source) strip run down to VSS
set yc_pull [expr {$yd_n3 + 1.59}]
fet m19_m20 nmos 1.0 0.5 2 $x_pull $yc_pull 1 0
hook $x_pull 2 0.5 {ap - an} $n3 found
reach $found bp -$lane_b [dict get $n3 bp] 0.2
reach $found bn $lane_b [dict get $n3 bn] 0.2
reach $found ap -$lane_a [dict get $n3 ap] 0.2
reach $found an $lane_a [dict get $n3 an] 0.2
set x_n3_left [expr {$x_pull - [span 2 0.5] / 2.0}]
set x_source [strip $x_pull 2 0.5 1]
rect metal1 [expr {$x_source - 0.13}] [expr {$y_vss + 0.3}] [expr {$x_source + 0.13}] [expr {$yc_pull - 0.4}]
set xs [list [finger $x_pull 2 0.5 0] [finger $x_pull 2 0.5 1]]
set y_en_b [gate_line $xs 0.5 [expr {$yc_pull - 0.5}] 1.0 1 -$edge]
ring p [expr {-$x_n3_left + 1.34}] $y_vss [expr {$y_n3_top + 0.44}]

# input pair, ABBAABBA over BAABBAAB, A = M1 and B = M2; A and B share
# no diffusion, since their sources and drains differ
set w 2.6
set xs_in [centres [list $one $one $two $two $two $one $one]]
set x_in [expr {[lindex $xs_in end] + $one / 2.0}]
set in [dict create]
foreach row {low up} yd [list $yd_low $yd_up] pattern {{B AA BB AA B} {A BB AA BB A}} {
    set yc [expr {$yd + $w / 2.0}]
    set ys [dict create]
    foreach net {xn bn bp xp} y [straps $yd $w 4 0.22] {dict set ys $net $y}
    set tops {}
    set bottoms {}
    set found [dict create]
    foreach kind $pattern x [lrange $xs_in 1 5] index {1 2 3 4 5} {
        set nf [string length $kind]
        set a [string match A* $kind]
        fet in_${row}_$index nmos $w $l $nf $x $yc $a [expr {!$a}]
        set source [expr {$a ? "bn" : "bp"}]
        set drain [expr {$a ? "xn" : "xp"}]
        if {$nf == 2} {
            hook $x 2 $l [list $source $drain $source] $ys found
        } elseif {$index == 1} {
            hook $x 1 $l [list $source $drain] $ys found
        } else {
            hook $x 1 $l [list $drain $source] $ys found
        }
        for {set k 0} {$k < $nf} {incr k} {
            if {$a} {lappend tops [finger $x $nf $l $k]} else {lappend bottoms [finger $x $nf $l $k]}
        }
    }
    set y_top [gate_line $tops $l $yd $w 1 [expr {$lane_vgp + 0.15}]]
    set y_bottom [gate_line $bottoms $l $yd $w 0 [expr {$lane_vgn + 0.15}]]
    foreach net {xp xn bp bn} x [list $lane_xp $lane_xn -$lane_b $lane_b] {
        reach $found $net $x [dict get $ys $net] 0.2
    }
    dict set in $row [dict merge $ys [dict create vgp $y_top vgn $y_bottom]]
}

# the lower dummies' gates reach VSS through the upper dummies' strips,
# which take the ring's side bar
foreach x [list [lindex $xs_in 0] [lindex $xs_in end]] side {left right} sign {-1 1} {
    dummy in_low_dummy_$side nmos $w $l $x $yd_low [expr {$yd_up - 0.3}] [expr {$y_n3_top + 0.3}]
    dummy in_up_dummy_$side nmos $w $l $x $yd_up [expr {$y_in_top + 0.1}] $yd_up
    set y [expr {$yd_up + $w / 2.0}]
    rect metal1 [expr {$sign * ($x_in - 0.28)}] [expr {$y - 0.15}] [expr {$sign * ($x_in + 1.2)}] [expr {$y + 0.15}]
}
ring p [expr {$x_in + 1.34}] $y_n3_top [expr {$y_in_top + 0.44}]

set low [dict get $in low]
set up [dict get $in up]
foreach net {bp bn vgp vgn} x [list -$lane_b $lane_b $lane_vgp $lane_vgn] first [list [dict get $n3 bp] [dict get $n3 bn] $y_n3_vgp $y_n3_vgn] {
    set lands [list $first [dict get $low $net] [dict get $up $net]]
    lane 3 $x [tcl::mathfunc::min {*}$lands] [tcl::mathfunc::max {*}$lands] $lands
}

# shunts M7/M8 and sinks M17/M18: one island of abutting units that share
# their VSS sources, M7/M8 in the middle as ABBABAAB; the odd M17/M18 counts
# end on a single drain finger at each end
set l 0.5
set w 1.0
set yc [expr {$yd_n2 + $w / 2.0}]
set drains {sp sn sp sn bp bn bn bp bn bp bp bn sp sn sp sn}
set x0 [expr {-15 * [pitch $l]}]
set tops {}
set bottoms {}
set y_drain [expr {$yd_n2 + 0.78}]
set y_source [expr {$yd_n2 + 0.27}]
set stubs [dict create]
foreach net $drains u {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set top [expr {$net in {sp bp}}]
    if {$u == 0} {
        set k 0
        set x [expr {$x0 + [pitch $l] / 2.0}]
        fet n2_$u nmos $w $l 1 $x $yc $top [expr {!$top}]
        set fingers [list $x]
    } elseif {$u == 15} {
        set k 30
        set x [expr {-$x0 - [pitch $l] / 2.0}]
        fet n2_$u nmos $w $l 1 $x $yc $top [expr {!$top}]
        set fingers [list $x]
    } else {
        set k [expr {2 * $u}]
        set x [expr {$x0 + $k * [pitch $l]}]
        fet n2_$u nmos $w $l 2 $x $yc $top [expr {!$top}]
        set fingers [list [finger $x 2 $l 0] [finger $x 2 $l 1]]
    }
    if {$top} {lappend tops {*}$fingers} else {lappend bottoms {*}$fingers}

    # drain: via1 and via2 stacked on one pad, metal3 to the strap of its row
    set x [expr {$x0 + $k * [pitch $l]}]
    via $x $y_drain 1 2
    rect metal2 [expr {$x - 0.2}] [expr {$yd_n2 + 0.63}] [expr {$x + 0.2}] [expr {$yd_n2 + 0.99}]
    via $x $y_drain 2 3
    dict set stubs $u [list $x $net]
}
for {set k 1} {$k < 30} {incr k 2} {via [expr {$x0 + $k * [pitch $l]}] $y_source 1 2}
set x_n2 [expr {-$x0 + 0.15 + 0.5 + [span 1 $l]}]
strap [expr {-$x_n2 - 1.3}] [expr {$x_n2 + 1.3}] $y_source 0.3
via [expr {-$x_n2 - 1.12}] $y_source 1 2
via [expr {$x_n2 + 1.12}] $y_source 1 2
bar $tops $l $yd_n2 $w 1
bar $bottoms $l $yd_n2 $w 0
foreach x [list [expr {$x0 - 0.15 - 0.5 - [span 1 $l] / 2.0}] [expr {-$x0 + 0.15 + 0.5 + [span 1 $l] / 2.0}]] side {left right} {
    dummy n2_dummy_$side nmos $w $l $x $yd_n2 [expr {$y_n2_top + 0.1}] [expr {$y_in_top + 0.3}]
}
ring p [expr {$x_n2 + 1.34}] $y_in_top [expr {$y_n2_top + 0.44}]

# M15/M16, ABAB, gates on vbnc
set l 1.0
set w 4.0
set n1 [dict create]
foreach net {sp sn outn outp} y [straps $yd_n1 $w 4 0.28] {dict set n1 $net $y}
set fingers [interleaved n1 nmos $w $l 10 $yd_n1 {sp outp} {sn outn} $n1 \
    [expr {$y_n1_top + 0.1}] [expr {$y_n2_top + 0.3}] 1]
set x_n1 [expr {[tcl::mathfunc::max {*}$fingers] + [pitch $l] / 2.0 + 0.15}]
set y_vbnc [bar $fingers $l $yd_n1 $w 1]
set x_bar [expr {[tcl::mathfunc::min {*}$fingers] - 0.3}]
via $x_bar $y_vbnc 1 2
strap -$edge [expr {$x_bar + 0.15}] $y_vbnc 0.29
foreach net {sp sn outn outp} {strap -$x_n1 $x_n1 [dict get $n1 $net] 0.38}
foreach net {outn outp} {strap $x_n1 $edge [dict get $n1 $net] 0.38}
ring p [expr {$x_n1 + 0.5 + [span 1 $l] + 1.34}] $y_n2_top [expr {$y_n1_top + 0.44}]

# shunt and sink drains up to M15/M16 sources, shunt drains down to the pair
dict for {u stub} $stubs {
    lassign $stub x net
    if {$net in {sp sn}} {
        set y [dict get $n1 $net]
    } else {
        set y [dict get $up $net]
    }
    lane 3 $x [expr {min($y, $y_drain)}] [expr {max($y, $y_drain)}] [list $y]
}

# follower gate lanes land on the shunt gate bars
via -$lane_a [expr {$yd_n2 + 1.3}] 1 4
via $lane_a [expr {$yd_n2 - 0.3}] 1 4

# NWell rows
set l 1.0
set w 5.0

# M13/M14, ABAB, gates on vbpc
set p2 [dict create]
foreach net {xn outn outp xp} y [straps $yd_p2 $w 4 0.28] {dict set p2 $net $y}
set fingers [interleaved p2 pmos $w $l 12 $yd_p2 {xp outp} {xn outn} $p2 \
    [expr {$y_p2_top + 0.1}] [expr {$y_p2_bottom + 0.3}] 1]
set x_p2 [expr {[tcl::mathfunc::max {*}$fingers] + [pitch $l] / 2.0 + 0.15}]
set y_p2_vbpc [bar $fingers $l $yd_p2 $w 1]
set x_bar [expr {[tcl::mathfunc::min {*}$fingers] - 0.3}]
via $x_bar $y_p2_vbpc 1 2
strap [expr {$lane_vbpc - 0.15}] [expr {$x_bar + 0.15}] $y_p2_vbpc 0.29
strap [expr {$lane_xp - 0.15}] $x_p2 [dict get $p2 xp] 0.38
strap [expr {$lane_xn - 0.15}] $x_p2 [dict get $p2 xn] 0.38
foreach net {outp outn} {strap -$x_p2 $x_p2 [dict get $p2 $net] 0.38}
ring n [expr {$x_p2 + 0.5 + [span 1 $l] + 1.34}] $y_p2_bottom [expr {$y_p2_top + 0.44}]

# outputs between M13/M14 and M15/M16
foreach x $lane_out {
    foreach net {outp outn} side {-1 1} {
        set lands [list [dict get $n1 $net] [dict get $p2 $net]]
        lane 3 [expr {$side * $x}] [lindex $lands 0] [lindex $lands 1] $lands
    }
}

# M11/M12, ABBA, gates on vbpc
set one [span 1 $l]
set two [span 2 $l]
lassign [centres [list $one $one $two $one $one]] x_d1 x_a1 x_bb x_a2 x_d2
set yc [expr {$yd_p3 + $w / 2.0}]
fet m11_left pmos $w $l 1 $x_a1 $yc 0 1
fet m12 pmos $w $l 2 $x_bb $yc 0 1
fet m11_right pmos $w $l 1 $x_a2 $yc 0 1
foreach x [list $x_d1 $x_d2] side {left right} {
    dummy p3_dummy_$side pmos $w $l $x $yd_p3 [expr {$y_p3_top + 0.1}] [expr {$y_p2_top + 0.3}]
}
set p3 [dict create]
foreach net {ap an cp cn} y [straps $yd_p3 $w 4 0.28] {dict set p3 $net $y}
hook $x_a1 1 $l {cp ap} $p3
hook $x_bb 2 $l {cn an cn} $p3
hook $x_a2 1 $l {ap cp} $p3
set x_p3 [expr {$x_a2 + $one / 2.0}]
foreach net {ap an} {strap -$x_p3 $x_p3 [dict get $p3 $net] 0.38}
strap [expr {-$lane_c - 0.2}] $x_p3 [dict get $p3 cp] 0.38
strap -$x_p3 [expr {$lane_c + 0.2}] [dict get $p3 cn] 0.38
set fingers [list [finger $x_a1 1 $l 0] [finger $x_bb 2 $l 0] [finger $x_bb 2 $l 1] [finger $x_a2 1 $l 0]]
set y_p3_vbpc [bar $fingers $l $yd_p3 $w 0]
set x_bar [expr {[lindex $fingers 0] - 0.3}]
via $x_bar $y_p3_vbpc 1 2
strap [expr {$lane_vbpc - 0.15}] [expr {$x_bar + 0.15}] $y_p3_vbpc 0.29
lane 3 $lane_vbpc $y_p2_vbpc $y_p3_vbpc [list $y_p2_vbpc $y_p3_vbpc]
rect metal3 -$edge [expr {$y_p3_vbpc - 0.15}] [expr {$lane_vbpc + 0.15}] [expr {$y_p3_vbpc + 0.15}]
ring n [expr {$x_d2 + $one / 2.0 + 1.34}] $y_p2_top [expr {$y_p3_top + 0.44}]

# follower gates, metal4 from M11/M12 down to M5/M6
foreach net {ap an} side {-1 1} {
    lane 4 [expr {$side * $lane_a}] [dict get $n3 $net] [dict get $p3 $net] [list [dict get $n3 $net] [dict get $p3 $net]]
}

# M9/M10, ABBA on one diffusion, sources on VDDA
set yc [expr {$yd_p4 + $w / 2.0}]
set four [span 4 $l]
lassign [centres [list $one $four $one]] x_d1 x_main x_d2
fet m9_m10 pmos $w $l 4 $x_main $yc 1 0
foreach x [list $x_d1 $x_d2] side {left right} {
    dummy p4_dummy_$side pmos $w $l $x $yd_p4 [expr {$y_p4_top + 0.1}] [expr {$y_p3_top + 0.3}]
}
set p4 [dict create]
foreach net {cp cn vdd} y [straps $yd_p4 $w 3 0.28] {dict set p4 $net $y}
hook $x_main 4 $l {cp vdd cn vdd cp} $p4
set x_p4 [expr {$x_d2 + $one / 2.0 + 1.34}]
strap [expr {-$lane_c - 0.2}] [expr {$x_main + $four / 2.0}] [dict get $p4 cp] 0.38
strap [expr {$x_main - $four / 2.0}] [expr {$lane_c + 0.2}] [dict get $p4 cn] 0.38
strap -[expr {$x_p4 - 0.07}] [expr {$x_p4 - 0.07}] [dict get $p4 vdd] 0.38
via -[expr {$x_p4 - 0.22}] [dict get $p4 vdd] 1 2
via [expr {$x_p4 - 0.22}] [dict get $p4 vdd] 1 2
set fingers {}
for {set k 0} {$k < 4} {incr k} {lappend fingers [finger $x_main 4 $l $k]}
set y_vbp [bar $fingers $l $yd_p4 $w 1]
set x_bar [expr {[lindex $fingers 0] - 0.3}]
via $x_bar $y_vbp 1 2
strap -$edge [expr {$x_bar + 0.15}] $y_vbp 0.29
foreach net {cp cn} side {-1 1} {
    lane 3 [expr {$side * $lane_c}] [dict get $p3 $net] [dict get $p4 $net] [list [dict get $p3 $net] [dict get $p4 $net]]
}
ring n $x_p4 $y_p3_top [expr {$y_p4_top + 0.44}]

# M3/M4 on one diffusion with shared VDDA sources, gates on cmfb; 21
# fingers each, so the end drains take one finger: A BB AA .. BB AA B
set yc [expr {$yd_p1 + $w / 2.0}]
set main [span 42 $l]
lassign [centres [list $one $main $one]] x_d1 x_main x_d2
fet m3_m4 pmos $w $l 42 $x_main $yc 0 1
foreach x [list $x_d1 $x_d2] side {left right} {
    dummy p1_dummy_$side pmos $w $l $x $yd_p1 [expr {$y_vdd + 0.1}] [expr {$y_p4_top + 0.3}]
}
set p1 [dict create]
foreach net {xn vdd xp} y [straps $yd_p1 $w 3 0.28] {dict set p1 $net $y}
set nets {}
for {set k 0} {$k <= 42} {incr k} {
    if {$k % 2} {
        lappend nets vdd
    } elseif {$k == 0} {
        lappend nets xp
    } elseif {$k == 42} {
        lappend nets xn
    } else {
        lappend nets [expr {$k % 4 ? "xn" : "xp"}]
    }
}
hook $x_main 42 $l $nets $p1
set x_p1 [expr {$x_d2 + $one / 2.0 + 1.34}]
foreach net {xn xp} {strap [expr {-$main / 2.0}] [expr {$main / 2.0}] [dict get $p1 $net] 0.38}
strap -[expr {$x_p1 - 0.07}] [expr {$x_p1 - 0.07}] [dict get $p1 vdd] 0.38
via -[expr {$x_p1 - 0.22}] [dict get $p1 vdd] 1 2
via [expr {$x_p1 - 0.22}] [dict get $p1 vdd] 1 2
set fingers {}
for {set k 0} {$k < 42} {incr k} {lappend fingers [finger $x_main 42 $l $k]}
set y_cmfb [bar $fingers $l $yd_p1 $w 0]
set x_bar [expr {[lindex $fingers end] + 0.3}]
via $x_bar $y_cmfb 1 2
strap [expr {$x_bar - 0.15}] $edge $y_cmfb 0.29
ring n $x_p1 $y_p4_top [expr {$y_vdd + 0.44}]

# folding nodes: metal3 from the pair up to M13/M14 and M3/M4, both on the
# left, where no gate line of the pair runs
foreach net {xp xn} x [list $lane_xp $lane_xn] {
    set lands [list [dict get $low $net] [dict get $up $net] [dict get $p2 $net] [dict get $p1 $net]]
    lane 3 $x [lindex $lands 0] [lindex $lands end] $lands
}

# wells and supply straps
rect nwell [expr {-$x_p1 - 0.62}] [expr {$y_p2_bottom - 0.62}] [expr {$x_p1 + 0.62}] [expr {$y_vdd + 1.06}]
rect metal1 -$edge 0 $edge [expr {$y_vss + 0.37}]
rect metal1 -$edge [expr {$y_vdd + 0.07}] $edge [expr {$y_vdd + 1.6}]

# pins
set pins [list \
    VDDA metal1 [expr {$y_vdd + 0.9}] 0 \
    VSS metal1 0.5 0 \
    vgp metal4 [dict get $up vgp] 1 \
    vgn metal4 [dict get $low vgn] 1 \
    outp metal2 [dict get $n1 outp] 1 \
    outn metal2 [dict get $n1 outn] 1 \
    cmfb metal2 $y_cmfb 1 \
    vbn metal2 [expr {$yd_up + 1.3}] -1 \
    vbnc metal2 $y_vbnc -1 \
    vbp metal2 $y_vbp -1 \
    vbpc metal3 $y_p3_vbpc -1 \
    en metal2 [expr {$yd_low + 1.3}] -1 \
    en_b metal2 $y_en_b -1]
foreach x [list $lane_vgp $lane_vgn] y [list [dict get $up vgp] [dict get $low vgn]] {
    via $x $y 3 4
    rect metal4 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
rect metal2 -$edge [expr {$yd_up + 1.15}] [expr {-$edge + 1}] [expr {$yd_up + 1.45}]
rect metal2 -$edge [expr {$yd_low + 1.15}] [expr {-$edge + 1}] [expr {$yd_low + 1.45}]

# flatten, so that the build leaves no generator cells behind
select top cell
flatten ota
load ota
foreach {name layer y side} $pins {
    if {$side == 0} {
        box -1 [grid [expr {$y - 0.1}]] 1 [grid [expr {$y + 0.1}]]
    } else {
        set x [expr {$side * ($edge - 0.25)}]
        box [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.1}]]
    }
    label $name c $layer
    port make
}

select top cell
puts "ota bounding box: [box values]"
save ota
gds write ota
quit -noprompt
