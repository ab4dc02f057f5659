# Microns. Each half is the mirror image of the other about x = 0, so most
# shapes are given by u, the distance from the axis, and drawn on both
# sides. A net base+ is the p net on the left half and the n net on the
# right, base- the reverse; names without a sign are shared.

file delete -force ota.mag ota.gds
drc off
load ota_draw -silent

# sink-to-shunt ratio: fingers of M17 and of M18, 0.9/0.9 each
set sink_fingers 9

# 5/1 units of each folding source M3 and M4 (even)
set fold_units 20

# shunt fingers of M7 and of M8
set shunt_fingers 16

# The generator names each cell by a 30-bit hash of its parameter values,
# and equal hashes draw two devices into one cell (w 5 nf 2 and w 1 nf 1 of
# sg13_hv_nmos collide). A counter names every generated cell apart.
proc magic::get_gencell_hash {parameters} {
    return [format %06d [incr ::generated]]
}
set generated 0

proc snap {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# rectangle given in u on one side
proc urect {layer side u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack from metal low to metal high with a pad on each metal
proc via {x y low high} {
    for {set metal $low} {$metal < $high} {incr metal} {cut via$metal $x $y}
    for {set metal $low} {$metal <= $high} {incr metal} {
        set half [expr {$metal == $low || $metal == $high ? 0.15 : 0.19}]
        rect metal$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hline {metal x1 x2 y {width 0.3}} {
    rect metal$metal $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {metal x y1 y2 {width 0.3}} {
    rect metal$metal [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# nets

proc net {spec side} {
    set sign [string index $spec end]
    if {$sign ni {+ -}} {return $spec}
    set p [expr {($side < 0) == ($sign eq "+")}]
    return [string range $spec 0 end-1][expr {$p ? "p" : "n"}]
}

# levels: metal2 straps at a height, one on each side for a signed net
# (joined to the other side's partner through a crossover on the axis) or
# one across the axis for a shared net. Hooks and lanes record the u that
# each strap must reach, and every strap is drawn at the end.
set levels [dict create]
set reach [dict create]
set crossovers {}

proc level {name y spec} {
    dict set ::levels $name [list $y $spec]
}

proc level_y {name} {lindex [dict get $::levels $name] 0}

proc land {name side u} {
    dict lappend ::reach $name,$side $u
}

proc crossover {a b} {
    lappend ::crossovers [list $a $b]
}

# tie bar of kind p (substrate) or n (well): diffusion, contacts and metal1
proc tie {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {min($x1, $x2) + 0.14}] [expr {min($y1, $y2) + 0.14}] \
        [expr {max($x1, $x2) - 0.14}] [expr {max($y1, $y2) - 0.14}]
    rect metal1 [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
}

set tie 0.44
set gap 0.9

# ring of ties around a group; u is the half width, y1 y2 the outer edges
proc ring {kind u y1 y2 {bottom 0.44} {top 0.44}} {
    tie $kind -$u $y1 $u [expr {$y1 + $bottom}]
    tie $kind -$u [expr {$y2 - $top}] $u $y2
    tie $kind -$u $y1 [expr {-$u + 0.44}] $y2
    tie $kind [expr {$u - 0.44}] $y1 $u $y2
}

# devices

proc pitch {l} {expr {$l + 0.38}}
proc span {nf l} {expr {$nf * [pitch $l] + 0.3}}

# x y is the centre of the diffusion; the generator puts its cell's corner at the box
proc fet {type w l nf x y top bottom} {
    if {$type eq "pmos"} {
        set margin_x 0.62
        set margin_y 0.62
    } else {
        set margin_x 0
        set margin_y [expr {$bottom ? 0.37 : 0.18}]
    }
    set llx [snap [expr {$x - [span $nf $l] / 2.0 - $margin_x}]]
    set lly [snap [expr {$y - $w / 2.0 - $margin_y}]]
    box $llx $lly $llx $lly
    magic::gencell sg13g2::sg13_hv_$type fet[incr ::fets] w $w l $l nf $nf topc $top botc $bottom \
        viasrc 0 viadrn 0 viagate 0 doports 0
}
set fets 0
set tie_lines {}

# metal1 gate bar over the contacts of fingers from u1 to u2, on the top
# (contact 1) or the bottom (contact 0) of a diffusion yd..yd+w; returns its y
proc bar {side u1 u2 l yd w contact} {
    set half [expr {$l / 2.0 - 0.02}]
    if {$contact} {
        set y [expr {$yd + $w + 0.285}]
    } else {
        set y [expr {$yd - 0.285}]
    }
    urect metal1 $side [expr {$u1 - $half}] [expr {$y - 0.145}] [expr {$u2 + $half}] [expr {$y + 0.145}]
    return $y
}

# Island: nf fingers from u0 outward on both sides. strips lists the net of
# each strip from the inner end; a strip whose net has a level in row is
# hooked to it, one on rail runs in metal1 to the rail's y. gate is the
# finger net: a level name for a stub from the bar at u_stub ("inner" or
# "outer" end), or "" when the row draws its own bar. Returns the outer u.
proc island {row type w l nf u0 yd strips contact {gate ""} {stub inner} {rail {}}} {
    set pitch [pitch $l]
    set width [span $nf $l]
    foreach side {-1 1} {
        fet $type $w $l $nf [expr {$side * ($u0 + $width / 2.0)}] [expr {$yd + $w / 2.0}] $contact [expr {!$contact}]
        for {set k 0} {$k <= $nf} {incr k} {
            set spec [lindex $strips $k]
            set u [expr {$u0 + 0.15 + $k * $pitch}]
            set x [expr {$side * $u}]
            if {$spec eq "-"} continue
            if {[llength $rail] && $spec eq [lindex $rail 0]} {
                set y [lindex $rail 1]
                if {$y < $yd} {
                    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$yd + 0.2}]
                } else {
                    rect metal1 [expr {$x - 0.13}] [expr {$yd + $w - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
                }
                continue
            }
            set name $row.$spec
            if {![dict exists $::levels $name]} continue
            set y [level_y $name]
            if {$y < $yd + 0.2} {
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$yd + 0.2}]
            } elseif {$y > $yd + $w - 0.2} {
                rect metal1 [expr {$x - 0.13}] [expr {$yd + $w - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.15}]
            }
            cut via1 $x $y
            land $name $side $u
        }
        if {$gate eq ""} continue
        set first [expr {$u0 + 0.15 + $pitch / 2.0}]
        set last [expr {$first + ($nf - 1) * $pitch}]
        set y_bar [bar $side $first $last $l $yd $w $contact]
        set half [expr {$l / 2.0 - 0.02}]
        set u [expr {$stub eq "inner" ? $first - $half + 0.13 : $last + $half - 0.13}]
        set y [level_y $gate]
        urect metal1 $side [expr {$u - 0.13}] $y_bar [expr {$u + 0.13}] [expr {$y + ($y > $y_bar ? 0.15 : -0.15)}]
        cut via1 [expr {$side * $u}] $y
        land $gate $side $u
    }
    return [expr {$u0 + $width}]
}

# one-finger dummy at u on both sides; gate contact towards the tie bar at
# y_tie, both strips joined across the finger by a line that the ring's
# side bar later meets
proc dummy {type w l u yd y_tie} {
    set contact [expr {$y_tie > $yd}]
    set width [span 1 $l]
    set half [expr {$l / 2.0 - 0.02}]
    set mid [expr {$u + $width / 2.0}]
    foreach side {-1 1} {
        fet $type $w $l 1 [expr {$side * $mid}] [expr {$yd + $w / 2.0}] $contact [expr {!$contact}]
        if {$contact} {
            urect metal1 $side [expr {$mid - $half}] [expr {$yd + $w + 0.14}] [expr {$mid + $half}] [expr {$y_tie + 0.2}]
        } else {
            urect metal1 $side [expr {$mid - $half}] [expr {$y_tie - 0.2}] [expr {$mid + $half}] [expr {$yd - 0.14}]
        }
    }
    lappend ::tie_lines [list [expr {$type eq "pmos" ? "n" : "p"}] [expr {$u + 0.02}] [expr {$yd + $w / 2.0}]]
    return [expr {$u + $width}]
}

# row of islands from the axis outward, each {nf strips gate stub}, with a
# dummy at each end; returns the u of the last finger and of the row's end
proc row {row type w l yd islands contact rail y_tie} {
    set u 1.3
    foreach item $islands {
        lassign $item nf strips gate stub
        set u [expr {[island $row $type $w $l $nf $u $yd $strips $contact $gate $stub $rail] + 0.5}]
    }
    set last [expr {$u - 0.5 - 0.15 - [pitch $l] / 2.0}]
    return [list $last [dummy $type $w $l $u $yd $y_tie]]
}

# vertical lane on metal (3 or 4) at u on both sides, from y1 to y2,
# landing on the named levels
proc lane {metal u y1 y2 names} {
    foreach side {-1 1} {
        set x [expr {$side * $u}]
        vline $metal $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
        foreach name $names {
            via $x [level_y $name] 2 $metal
            land $name $side $u
        }
    }
}

# the straps, and the crossovers where a signed pair changes sides: the net
# on level a of the left half steps down to b on metal2 across the axis,
# its partner hops over it on metal3
proc straps {} {
    set paired {}
    foreach pair $::crossovers {lappend paired {*}$pair}
    dict for {name item} $::levels {
        lassign $item y spec
        set left [expr {[dict exists $::reach $name,-1] ? [dict get $::reach $name,-1] : {}}]
        set right [expr {[dict exists $::reach $name,1] ? [dict get $::reach $name,1] : {}}]
        if {[string index $spec end] ni {+ -}} {
            set u [tcl::mathfunc::max 0 {*}$left {*}$right]
            hline 2 [expr {-$u - 0.15}] [expr {$u + 0.15}] $y 0.24
            continue
        }
        set inner [expr {$name in $paired ? 0.8 : 1.3}]
        foreach side {-1 1} reached [list $left $right] {
            if {![llength $reached]} continue
            set u [tcl::mathfunc::max {*}$reached]
            urect metal2 $side $inner [expr {$y - 0.12}] [expr {$u + 0.15}] [expr {$y + 0.12}]
        }
    }
    foreach pair $::crossovers {
        lassign $pair a b
        set ya [level_y $a]
        set yb [level_y $b]
        set mid [expr {($ya + $yb) / 2.0}]
        hline 2 -0.8 0.15 $ya
        vline 2 0 $ya $yb
        hline 2 -0.15 0.8 $yb
        via -0.95 $yb 2 3
        via 0.95 $ya 2 3
        vline 3 -0.95 $yb $mid
        hline 3 -0.95 0.95 $mid
        vline 3 0.95 $mid $ya
        rect metal2 -1.1 [expr {$yb - 0.15}] -0.8 [expr {$yb + 0.15}]
        rect metal2 0.8 [expr {$ya - 0.15}] 1.1 [expr {$ya + 0.15}]
    }
}

# units of two fingers that share a drain, one row half from the axis
# outward: the strip nets and the gate of each unit. kinds is a list of
# {drain gate} per unit; a lone finger (drain at the inner end) may lead.
proc shared_source {source lone kinds} {
    set strips {}
    set units {}
    if {[llength $lone]} {
        lassign $lone drain gate
        lappend strips $drain $source
        lappend units [list 1 $gate]
    } else {
        lappend strips $source
    }
    foreach kind $kinds {
        lassign $kind drain gate
        lappend strips $drain $source
        lappend units [list 2 $gate]
    }
    return [list $strips $units]
}

# places shared-source units as abutting cells from u0 outward; each unit
# gets its own bar and a stub to its gate level. Returns the outer u.
proc unit_row {row type w l u0 yd strips units contact stub rail} {
    set pitch [pitch $l]
    set k 0
    foreach unit $units {
        lassign $unit nf gate
        set u [expr {$u0 + $k * $pitch}]
        island $row $type $w $l $nf $u $yd [lrange $strips $k [expr {$k + $nf}]] $contact $gate $stub $rail
        incr k $nf
    }
    return [expr {$u0 + $k * $pitch + 0.3}]
}

# spreads count sink units over total slots from the axis outward
# one cascode row of three two-finger islands, drains on net a and
# sources on net b, on four levels in the order given; returns the last
# unit, the unit count and the y of the gate bars
proc cascode_row {row type w l yd y_tie names a b} {
    foreach name $names y {0.4 1.8 3.2 4.6} {level $row.$name [expr {$yd + $y}] $name}
    foreach name [list [string range [lindex $names 0] 0 end-1] [string range [lindex $names 2] 0 end-1]] {
        crossover $row.$name+ $row.$name-
    }
    lassign [row $row $type $w $l $yd [list \
        [list 2 [list $a+ $b+ $a+] {} {}] \
        [list 2 [list $a- $b- $a-] {} {}] \
        [list 2 [list $a+ $b+ $a+] {} {}]] 1 {} $y_tie] last units
    foreach side {-1 1} {set y_bars [bar $side -$last $last $l $yd $w 1]}
    list $last $units $y_bars
}

proc spread {count total} {
    set slots {}
    for {set k 0} {$k < $count} {incr k} {
        lappend slots [expr {int(($k + 0.5) * $total / double($count))}]
    }
    return $slots
}

# M9 to M12 in the lower NWell, from the VDDA rail up

set y_vdd_low 1.16
set w 5.0

# M9/M10 on VDDA: drains c+ c- c+ from the axis on each half, gates on vbp
set l 2.0
set yd_h4 [expr {$y_vdd_low + $tie + $gap}]
level h4.c+ [expr {$yd_h4 + 1.5}] c+
level h4.c- [expr {$yd_h4 + 3.5}] c-
crossover h4.c+ h4.c-
set top_h4 [expr {$yd_h4 + $w + $gap}]
lassign [row h4 pmos $w $l $yd_h4 {
    {5 {VDDA c+ VDDA c- VDDA c+} {} {}}
} 1 [list VDDA [expr {$y_vdd_low + $tie}]] [expr {$y_vdd_low + $tie}]] last u_h4
foreach side {-1 1} {set y_vbp [bar $side -$last $last $l $yd_h4 $w 1]}

# M11/M12: sources on c, drains on a, gates on vbpc
set l 1.0
set yd_h3 [expr {$top_h4 + $tie + $gap}]
foreach name {c+ c- a- a+} y {0.4 1.8 3.2 4.6} {level h3.$name [expr {$yd_h3 + $y}] $name}
crossover h3.a+ h3.a-
crossover h3.c+ h3.c-
set top_h3 [expr {$yd_h3 + $w + $gap}]
lassign [row h3 pmos $w $l $yd_h3 {
    {2 {c+ a+ c+} {} {}}
    {2 {c- a- c-} {} {}}
    {1 {a+ c+} {} {}}
} 1 {} [expr {$top_h4 + $tie}]] last u_h3
foreach side {-1 1} {set y_h3_vbpc [bar $side -$last $last $l $yd_h3 $w 1]}

# NMOS groups

set y_vss [expr {$top_h3 + $tie + 1.5}]

# M15/M16: drains on out, sources on s, gates on vbnc
set w 5.0
set l 0.5
set yd_r1 [expr {$y_vss + $tie + $gap}]
set top_r1 [expr {$yd_r1 + $w + $gap}]
lassign [cascode_row r1 nmos $w $l $yd_r1 [expr {$y_vss + $tie}] {out+ out- s- s+} out s] last u_r1 y_vbnc

# shunts M7/M8 and sinks M17/M18 on VSS in two rows, drains on levels
# outside, gates on two levels between the rows
set w 0.9
set l 0.9
set y 0
foreach name {b+ b- s- s+} {
    level sl.$name [expr {$top_r1 + $tie + 0.5 + $y}] $name
    set y [expr {$y + 1.0}]
}
set yd_sl [expr {[level_y sl.s+] + 0.55}]
level g2.a+ [expr {$yd_sl + $w + 0.88}] a+
level g2.a- [expr {[level_y g2.a+] + 1.0}] a-
set yd_su [expr {[level_y g2.a-] + 0.88}]
set y 0
foreach name {s+ s- b- b+} {
    level su.$name [expr {$yd_su + $w + 0.55 + $y}] $name
    set y [expr {$y + 1.0}]
}
set top_g2 [expr {[level_y su.b+] + 0.65}]
foreach row {sl su} {
    crossover $row.b+ $row.b-
    crossover $row.s+ $row.s-
}
crossover g2.a+ g2.a-

# each half holds as many M7 as M8 units and M17 as M18 units, in balanced
# order; an odd sink count leaves one lone M17 finger next to the axis
set lone [expr {$sink_fingers % 2}]
set sink_units [expr {($sink_fingers - $lone) / 2}]
set shunt_units [expr {$shunt_fingers / 2}]
set u_g2 0
foreach row {su sl} sinks [list [expr {($sink_units + 1) / 2}] [expr {$sink_units / 2}]] \
        shunts [list [expr {($shunt_units + 1) / 2}] [expr {$shunt_units / 2}]] {
    set total [expr {$sinks + $shunts}]
    set slots [spread $sinks $total]
    set kinds {}
    set s 0
    set t 0
    for {set k 0} {$k < $total} {incr k} {
        if {$k in $slots} {
            set own [expr {($s % 2 == 0) == ($row eq "su")}]
            lappend kinds [expr {$own ? {s+ g2.a+} : {s- g2.a-}}]
            incr s
        } else {
            set own [expr {$t % 4 in {0 3}}]
            lappend kinds [expr {$own ? {b+ g2.a+} : {b- g2.a-}}]
            incr t
        }
    }
    set first [expr {$row eq "su" && $lone ? {s+ g2.a+} : {}}]
    lassign [shared_source VSS $first $kinds] strips units
    if {$row eq "sl"} {
        set yd $yd_sl
        set y_tie [expr {$top_r1 + $tie}]
        set u [unit_row sl nmos $w $l 1.3 $yd $strips $units 1 inner [list VSS $y_tie]]
    } else {
        set yd $yd_su
        set y_tie $top_g2
        set u [unit_row su nmos $w $l 1.3 $yd $strips $units 0 outer [list VSS $y_tie]]
    }
    set u_g2 [expr {max($u_g2, [dummy nmos $w $l [expr {$u + 0.5}] $yd $y_tie])}]
}

# followers M5/M6, two rows ABBA over BAAB, gates on vg levels between and
# the b levels outside, clear of the gates
set w 3.5
set l 3.0
set yd_fl [expr {$top_g2 + $tie + $gap + 2.0}]
foreach name {b+ b- a+ a-} y {-1.6 -0.6 0.9 2.6} {level fl.$name [expr {$yd_fl + $y}] $name}
level g3.vg+ [expr {$yd_fl + $w + 0.88}] vg+
level g3.vg- [expr {[level_y g3.vg+] + 1.0}] vg-
set yd_fu [expr {[level_y g3.vg-] + 0.88}]
foreach name {a- a+ b- b+} y {0.9 2.6 4.1 5.1} {level fu.$name [expr {$yd_fu + $y}] $name}
level g3.en_b [expr {$yd_fu + $w + 2.3}] en_b
set top_g3 [expr {[level_y g3.en_b] + 0.6}]
foreach row {fl fu} {
    crossover $row.a+ $row.a-
    crossover $row.b+ $row.b-
}
crossover g3.vg+ g3.vg-
lassign [row fl nmos $w $l $yd_fl {
    {1 {a+ b+} g3.vg+ inner}
    {2 {b- a- b-} g3.vg- inner}
} 1 {} [expr {$top_g2 + $tie}]] - u_fl
lassign [row fu nmos $w $l $yd_fu {
    {1 {a- b-} g3.vg- outer}
    {2 {b+ a+ b+} g3.vg+ outer}
} 0 {} $top_g3] - u_fu

# power-down pulls M19/M20 past the upper dummies, drains on the a levels
set u_pull [expr {$u_fu + 0.5}]
set yd_pull [expr {[level_y fu.a+] - 0.5}]
set u_pull [island fu nmos 1.0 0.5 1 $u_pull $yd_pull {a+ VSS} 1 g3.en_b inner]
lappend tie_lines [list p [expr {$u_pull - 0.28}] [expr {$yd_pull + 0.5}]]

# input pair M1/M2, two rows ABBA over BAAB, gates on vg levels between and
# the b levels outside
set w 3.9
set l 2.25
set yd_pl [expr {$top_g3 + $tie + $gap + 2.0}]
foreach name {b+ b- x+ x-} y {-1.6 -0.6 1.0 2.9} {level pl.$name [expr {$yd_pl + $y}] $name}
level g4.vg+ [expr {$yd_pl + $w + 0.88}] vg+
level g4.vg- [expr {[level_y g4.vg+] + 1.0}] vg-
set yd_pu [expr {[level_y g4.vg-] + 0.88}]
foreach name {x- x+ b- b+} y {1.0 2.9 4.5 5.5} {level pu.$name [expr {$yd_pu + $y}] $name}
foreach row {pl pu} {
    crossover $row.x+ $row.x-
    crossover $row.b+ $row.b-
}
crossover g4.vg+ g4.vg-
lassign [row pl nmos $w $l $yd_pl {
    {2 {b- x- b-} g4.vg+ inner}
    {2 {b+ x+ b+} g4.vg- inner}
} 1 {} [expr {$top_g3 + $tie}]] - u_pl

# M28 above the upper pair row, drain on vba between two VSS sources
set yd_m28 [expr {$yd_pu + $w + 2.6}]
set top_g4 [expr {$yd_m28 + 1.0 + $gap}]
lassign [row pu nmos $w $l $yd_pu {
    {2 {b+ x+ b+} g4.vg- outer}
    {2 {b- x- b-} g4.vg+ outer}
} 0 {} $top_g4] - u_pu
level m28.vba [expr {$yd_m28 + 0.5}] vba
set l_m28 2.0
fet nmos 1.0 $l_m28 2 0 [expr {$yd_m28 + 0.5}] 0 1
via 0 [level_y m28.vba] 1 2
foreach side {-1 1} {
    set x [expr {$side * [pitch $l_m28]}]
    rect metal1 [expr {$x - 0.13}] [expr {$yd_m28 + 0.8}] [expr {$x + 0.13}] [expr {$top_g4 + 0.2}]
}
set y_vbn [expr {$yd_m28 - 0.285}]

# M32, the vbl feed, one finger on each side of M28: source strip inside
# up to the tie, drain strip outside up to a vbl level under the tie
set l_m32 1.0
set u_m32 [expr {[span 2 $l_m28] / 2.0 + 0.57}]
level m28.vbl [expr {$yd_m28 + 1.45}] vbl
foreach side {-1 1} {
    fet nmos 1.0 $l_m32 1 [expr {$side * ($u_m32 + [span 1 $l_m32] / 2.0)}] [expr {$yd_m28 + 0.5}] 0 1
    set x [expr {$side * ($u_m32 + 0.15)}]
    rect metal1 [expr {$x - 0.13}] [expr {$yd_m28 + 0.8}] [expr {$x + 0.13}] [expr {$top_g4 + 0.2}]
    set u [expr {$u_m32 + 0.15 + [pitch $l_m32]}]
    urect metal1 $side [expr {$u - 0.13}] [expr {$yd_m28 + 0.8}] [expr {$u + 0.13}] [expr {[level_y m28.vbl] + 0.15}]
    cut via1 [expr {$side * $u}] [level_y m28.vbl]
    land m28.vbl $side $u
}
set x_vbn [expr {$u_m32 + [span 1 $l_m32] / 2.0 + $l_m32 / 2.0 - 0.02}]
rect metal1 -$x_vbn [expr {$y_vbn - 0.145}] $x_vbn [expr {$y_vbn + 0.145}]

# NWell groups

# M13/M14: sources on x, drains on out, gates on vbpc
set w 5.0
set l 0.5
set bottom_h1 [expr {$top_g4 + $tie + 1.5}]
set yd_h1 [expr {$bottom_h1 + $tie + $gap}]
set top_h1 [expr {$yd_h1 + $w + $gap}]
lassign [cascode_row h1 pmos $w $l $yd_h1 [expr {$bottom_h1 + $tie}] {x+ x- out- out+} out x] last u_h1 y_h1_vbpc

# M3/M4 in two rows on VDDA, gates on cmfb facing each other and drain
# levels on the far sides; each row half holds half the units of a device,
# drains paired ABBA, the rows swapped
set l 1.0
set yd_p1a [expr {$top_h1 + $tie + $gap + 2.0}]
set yd_p1b [expr {$yd_p1a + $w + 1.36}]
set top_h2 [expr {$yd_p1b + $w + $gap + 2.0}]
level p1a.x+ [expr {$yd_p1a - 0.6}] x+
level p1a.x- [expr {$yd_p1a - 1.6}] x-
level p1b.x- [expr {$yd_p1b + $w + 0.6}] x-
level p1b.x+ [expr {$yd_p1b + $w + 1.6}] x+
crossover p1a.x+ p1a.x-
crossover p1b.x+ p1b.x-
set fingers [expr {$fold_units / 2}]
foreach row {p1a p1b} yd [list $yd_p1a $yd_p1b] contact {1 0} rail [list [expr {$top_h1 + $tie}] $top_h2] {
    set strips VDDA
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k % 2} {
            lappend strips VDDA
        } else {
            set own [expr {($k / 2) % 4 in {0 3}}]
            if {$row eq "p1b"} {set own [expr {!$own}]}
            lappend strips [expr {$own ? "x+" : "x-"}]
        }
    }
    set u [island $row pmos $w $l $fingers 1.3 $yd $strips $contact {} {} [list VDDA $rail]]
    set u_$row [dummy pmos $w $l [expr {$u + 0.5}] $yd $rail]
    set last [expr {$u - 0.15 - [pitch $l] / 2.0}]
    foreach side {-1 1} {set y_cmfb_$row [bar $side -$last $last $l $yd $w $contact]}
}
rect metal1 -0.15 $y_cmfb_p1a 0.15 $y_cmfb_p1b

# M21/M22 with the phase-1 switches M23-M26 past a dummy; the coupled gate
# q- of each half is the bar, the switches' shared drain and the top plate;
# the sources are the limiter's node t-
set yd_h2c [expr {$top_h2 + $tie + $gap}]
set top_h2c [expr {$yd_h2c + $w + 1.5}]
level h2c.x- [expr {$yd_h2c + 2.5}] x-
level h2c.t- [expr {$yd_h2c + 1.0}] t-
set rail [list VDDA [expr {$top_h2 + $tie}]]
set u [island h2c pmos $w $l 5 1.3 $yd_h2c {x- t- x- t- x- t-} 1 {} {} $rail]
set last [expr {$u - 0.15 - [pitch $l] / 2.0}]
foreach side {-1 1} {set y_q [bar $side 1.95 $last $l $yd_h2c $w 1]}
set u_sw [expr {[dummy pmos $w $l [expr {$u + 0.5}] $yd_h2c [expr {$top_h2 + $tie}]] + 0.5}]

# switch island: M23 (vba to q-, gate p1_b) and M25 (q- to VDDA, gate en)
set yd_sw [expr {$yd_h2c + $w - 1.0}]
level h2c.vba [expr {$yd_sw + 0.25}] vba
set y_p1_b [expr {$top_h2c + 0.35}]
set y_en [expr {$top_h2c + 0.95}]
set l_sw 0.45
island h2c pmos 1.0 $l_sw 2 $u_sw $yd_sw {vba - VDDA} 1 {} {} $rail
set pitch_sw [pitch $l_sw]
set u_q [expr {$u_sw + 0.15 + $pitch_sw}]
set u_p1_b [expr {$u_sw + 0.15 + $pitch_sw / 2.0}]
set u_en [expr {$u_p1_b + $pitch_sw}]
foreach side {-1 1} {
    set half [expr {$l_sw / 2.0 - 0.02}]
    foreach u [list $u_p1_b $u_en] y [list $y_p1_b $y_en] {
        urect metal1 $side [expr {$u - $half}] [expr {$yd_sw + 1.14}] [expr {$u + $half}] [expr {$yd_sw + 1.43}]
        urect metal1 $side [expr {$u - 0.13}] [expr {$yd_sw + 1.14}] [expr {$u + 0.13}] [expr {$top_h2c - 0.25}]
        cut via1 [expr {$side * $u}] [expr {$top_h2c - 0.4}]
        urect metal2 $side [expr {$u - 0.15}] [expr {$top_h2c - 0.55}] [expr {$u + 0.15}] [expr {$y + 0.15}]
    }
    cut via1 [expr {$side * $u_q}] [expr {$yd_sw + 0.78}]
    urect metal2 $side [expr {$u_q - 0.15}] [expr {$yd_sw + 0.63}] [expr {$u_q + 0.15}] [expr {$y_q + 0.15}]
    urect metal2 $side [expr {$last - 0.3}] [expr {$y_q - 0.15}] [expr {$u_q + 0.15}] [expr {$y_q + 0.15}]
    cut via1 [expr {$side * ($last - 0.15)}] $y_q
}
hline 2 -$u_p1_b $u_p1_b $y_p1_b
hline 2 [expr {-$u_en - 0.15}] [expr {$u_en + 0.15}] $y_en
set u_h2c [expr {$u_sw + [span 2 $l_sw]}]

# limiters M29/M30 (drains on t-) and the vbl diode M31, one 2.5 um
# finger on each side, its drain strip joined to the row's gate bar
set l 0.5
set yd_h6 [expr {$top_h2c + 1.3 + $gap}]
set top_h6 [expr {$yd_h6 + $w + 1.2}]
level h6.t- [expr {$yd_h6 + 2.5}] t-
set y_vbl [expr {$yd_h6 + $w + 0.285}]
level h6.vbl $y_vbl vbl
set rail [list VDDA [expr {$top_h2c + 1.3}]]
set u [island h6 pmos $w $l 10 1.3 $yd_h6 {VDDA t- VDDA t- VDDA t- VDDA t- VDDA t- VDDA} 1 {} {} $rail]
set u [expr {$u + 0.5}]
set w_diode 2.5
set u_diode [expr {$u + 0.15 + [pitch $l]}]
island h6 pmos $w_diode $l 1 $u [expr {$yd_h6 + $w - $w_diode}] {VDDA vbl} 1 {} {} $rail
set last [expr {$u + 0.15 + [pitch $l] / 2.0}]
foreach side {-1 1} {
    bar $side -$last $last $l $yd_h6 $w 1
    urect metal1 $side $last [expr {$y_vbl - 0.145}] [expr {$u_diode + 0.13}] [expr {$y_vbl + 0.145}]
}
set u_h6 [dummy pmos $w $l [expr {$u + [span 1 $l] + 0.5}] $yd_h6 $top_h6]

# M27, the vba diode, across the axis with C3 above it
set w 25.0
set l 1.0
set yd_h5 [expr {$top_h6 + $tie + $gap}]
set y_vdd [expr {$yd_h5 + $w + $gap}]
set nf 18
fet pmos $w $l $nf 0 [expr {$yd_h5 + $w / 2.0}] 0 1
set c3 20.0
set y_c3 [expr {$yd_h5 + 1.9}]
level h5.vba [expr {$y_c3 - 1.3}] vba
set u0 [expr {-[span $nf $l] / 2.0}]
for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$u0 + 0.15 + $k * [pitch $l]}]
    if {$k % 2} {
        cut via1 $x [level_y h5.vba]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$yd_h5 + $w - 0.2}] [expr {$x + 0.13}] [expr {$y_vdd + 0.2}]
    }
}
set last [expr {-$u0 - 0.15 - [pitch $l] / 2.0}]
set y_vba_bar [bar 1 -$last $last $l $yd_h5 $w 0]
foreach k {1 9 17} {
    set x [expr {$u0 + 0.15 + $k * [pitch $l]}]
    cut via1 $x $y_vba_bar
    vline 2 $x [expr {$y_vba_bar - 0.15}] [level_y h5.vba]
}
land h5.vba 1 [expr {-$u0}]
set u_h5 [expr {-$u0}]

# capacitors

proc cap {x y size} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::cap_cmim cap[incr ::caps] w $size l $size
}
set caps 0

# top plate through TopMetal1 and TopVia1 to a stack at x y below (dir -1)
# or above (dir 1) the plate's edge at y_edge
proc top_plate {x y_edge dir low} {
    set y [expr {$y_edge + $dir * 1.3}]
    rect metal6 [expr {$x - 0.82}] [expr {$y_edge - $dir * 1.2}] [expr {$x + 0.82}] [expr {$y_edge + $dir * 1.53}]
    rect metal5 [expr {$x - 0.31}] [expr {$y_edge + $dir * 0.4}] [expr {$x + 0.31}] [expr {$y_edge + $dir * 1.45}]
    rect via5 [expr {$x - 0.31}] [expr {$y_edge + $dir * 0.4}] [expr {$x + 0.31}] [expr {$y_edge + $dir * 1.02}]
    via $x $y $low 5
}

# C1 on the right and C2 on the left: top plate on q-, bottom plate on x+,
# over the M3/M4 rows, whose x+ lane runs under its own plate
set c_size 18.0
set c_cell [expr {$c_size + 1.2}]
set y_c_top [expr {$y_q - 1.3}]
set y_c [expr {$y_c_top - $c_cell}]
set u_x 3.0
foreach side {-1 1} {
    cap [expr {$side < 0 ? -0.8 - $c_cell : 0.8}] $y_c $c_size
    top_plate [expr {$side * 4.0}] $y_c_top 1 1
    set x [expr {$side * $u_x}]
    rect metal5 [expr {$x - 0.3}] [expr {$y_c - 0.8}] [expr {$x + 0.3}] [expr {$y_c + 0.3}]
    via $x [expr {$y_c - 0.45}] 3 5
}

# C3: top plate on vba, bottom plate on VDDA
cap [expr {-($c3 + 1.2) / 2.0}] $y_c3 $c3
top_plate 0 $y_c3 -1 2
set y_c3_top [expr {$y_c3 + $c3 + 1.2}]
foreach x {-5.0 5.0} {
    rect metal5 [expr {$x - 0.3}] [expr {$y_c3_top - 0.3}] [expr {$x + 0.3}] [expr {$y_vdd + 0.95}]
    via $x [expr {$y_vdd + 0.8}] 1 5
}

# lanes

lane 3 $u_x [level_y pl.x+] [level_y p1b.x+] {pl.x+ pu.x+ h1.x+ p1a.x+ p1b.x+}
lane 3 5.0 [level_y r1.out+] [level_y h1.out+] {r1.out+ h1.out+}
lane 3 7.0 [level_y g3.vg+] [level_y g4.vg+] {g3.vg+ g4.vg+}
lane 3 9.0 [level_y r1.s+] [level_y su.s+] {r1.s+ sl.s+ su.s+}
lane 3 11.0 [level_y sl.b+] [level_y pu.b+] {sl.b+ su.b+ fl.b+ fu.b+ pl.b+ pu.b+}
lane 3 6.5 [level_y p1b.x-] [level_y h2c.x-] {p1b.x- h2c.x-}
lane 3 6.0 [level_y h3.c+] [level_y h4.c+] {h3.c+ h4.c+}

set u_a 14.0
lane 3 $u_a [level_y h3.a+] [level_y fu.a+] {h3.a+ g2.a+ fl.a+ fu.a+}

set u_vba 22.5
lane 3 $u_vba [level_y m28.vba] [level_y h5.vba] {m28.vba h2c.vba h5.vba}

lane 3 9.5 [level_y h2c.t-] [level_y h6.t-] {h2c.t- h6.t-}
set u_vbl 21.5
lane 3 $u_vbl [level_y m28.vbl] [level_y h6.vbl] {m28.vbl h6.vbl}

# vbpc on the axis from the M11/M12 bar up to the M13/M14 bar
via 0 $y_h1_vbpc 1 4
via 0 $y_h3_vbpc 1 4
vline 4 0 $y_h3_vbpc $y_h1_vbpc

# rings, wells and rails

set u_edge [expr {$u_vba + 0.65}]
set u_side [expr {$u_edge + 1.3}]
foreach side {-1 1} {
    land r1.out+ $side $u_edge
    land g4.vg+ $side $u_edge
}
straps

set u_n [expr {max($u_r1, $u_g2, $u_fl, $u_pull, $u_pl, $u_pu) + 1.34}]
set u_p [expr {max($u_h1, $u_p1a, $u_p1b, $u_h2c, $u_h3, $u_h4, $u_h5, $u_h6) + 1.34}]
ring p $u_n $y_vss [expr {$top_r1 + $tie}]
ring p $u_n $top_r1 [expr {$top_g2 + $tie}]
ring p $u_n $top_g2 [expr {$top_g3 + $tie}]
ring p $u_n $top_g3 [expr {$top_g4 + $tie}]
ring n $u_p $bottom_h1 [expr {$top_h1 + $tie}]
ring n $u_p $top_h1 [expr {$top_h2 + $tie}]
ring n $u_p $top_h2 [expr {$top_h2c + 1.3}] 0.44 1.3
ring n $u_p $top_h2c [expr {$top_h6 + $tie}]
ring n $u_p $top_h6 [expr {$y_vdd + $tie}]
ring n $u_p $y_vdd_low [expr {$top_h4 + $tie}]
ring n $u_p $top_h4 [expr {$top_h3 + $tie}]
foreach line $tie_lines {
    lassign $line kind u y
    set u_ring [expr {$kind eq "p" ? $u_n : $u_p}]
    foreach side {-1 1} {urect metal1 $side $u [expr {$y - 0.15}] [expr {$u_ring - 0.2}] [expr {$y + 0.15}]}
}

rect nwell [expr {-$u_p - 0.62}] [expr {$bottom_h1 - 0.62}] [expr {$u_p + 0.62}] [expr {$y_vdd + $tie + 0.62}]
rect nwell [expr {-$u_p - 0.62}] 0 [expr {$u_p + 0.62}] [expr {$top_h3 + $tie + 0.62}]

# VDDA rails at both ends, joined along the sides
rect metal1 -$u_side 0 $u_side [expr {$y_vdd_low + 0.37}]
rect metal1 -$u_side [expr {$y_vdd + 0.07}] $u_side [expr {$y_vdd + 1.6}]
foreach side {-1 1} {urect metal1 $side [expr {$u_side - 1.0}] 0 $u_side [expr {$y_vdd + 1.6}]}

# flatten, so that the build leaves no generator cells behind, then label

select top cell
flatten -nolabels ota
load ota
cellname delete ota_draw

proc pin {name layer x y {port 1}} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {port make}
}
set y_cmfb [expr {($y_cmfb_p1a + $y_cmfb_p1b) / 2.0}]
set x_edge [expr {$u_edge - 0.25}]
pin VDDA metal1 0 [expr {$y_vdd + 1.0}]
pin VSS metal1 0 [expr {$y_vss + 0.22}]
pin vgp metal2 -$x_edge [level_y g4.vg+]
pin vgn metal2 $x_edge [level_y g4.vg+]
pin outp metal2 -$x_edge [level_y r1.out+]
pin outn metal2 $x_edge [level_y r1.out+]
pin cmfb metal1 0 $y_cmfb
pin vbn metal1 0 $y_vbn
pin vbnc metal1 0 $y_vbnc
pin vbp metal1 0 $y_vbp
pin vbpc metal4 0 [expr {($y_h1_vbpc + $y_h3_vbpc) / 2.0}]
pin en metal2 0 $y_en
pin en_b metal2 0 [level_y g3.en_b]
pin p1_b metal2 0 $y_p1_b

# internal nets that benches probe by name
foreach side {-1 1} {
    set x [expr {$side * $u_x}]
    pin [net x+ $side] metal3 $x [expr {($y_c + [level_y h1.x+]) / 2.0}] 0
    pin [net q- $side] metal1 [expr {$side * 3.0}] $y_q 0
    pin [net a+ $side] metal3 [expr {$side * $u_a}] [expr {([level_y h3.a+] + [level_y g2.a+]) / 2.0}] 0
    pin [net b+ $side] metal3 [expr {$side * 11.0}] [expr {[level_y pl.b+] - 1.0}] 0
    pin [net c+ $side] metal3 [expr {$side * 6.0}] [expr {([level_y h3.c+] + [level_y h4.c+]) / 2.0}] 0
    pin [net s+ $side] metal3 [expr {$side * 9.0}] [expr {[level_y r1.s+] + 1.0}] 0
}
foreach side {-1 1} {
    pin vba metal3 [expr {$side * $u_vba}] [expr {[level_y m28.vba] + 2.0}] 0
    pin vbl metal3 [expr {$side * $u_vbl}] [expr {[level_y m28.vbl] + 2.0}] 0
    pin [net t- $side] metal3 [expr {$side * 9.5}] [expr {([level_y h2c.t-] + [level_y h6.t-]) / 2.0}] 0
}

select top cell
puts "ota bounding box: [box values]"
save ota
gds write ota
quit -noprompt
