file delete -force cmfb.mag cmfb.gds
load cmfb_draw

set axis 46.5
set left 0
set right [expr {2 * $axis}]

# rows and tracks
set y_nmos 9.0
set y_pmos 21.3
set y_pmos_wide 25.0
set y_cap 20.0
array set track {
    p1 2.7  p2 3.5  rst 4.3
    VCM 12.9  outp 14.7  outn 14.7  guard 15.6  bot 16.5  top 17.4  vbcm 18.3  cmfb 19.2
    p1_b 34.5  p2_b 35.3  rst_b 36.1
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc at {side u} {
    expr {$::axis + $side * $u}
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc wire2 {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc wire3 {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# metal2 drop onto a track
proc drop {x y_from net} {
    set y $::track($net)
    if {$y < $y_from} {
        wire2 $x [expr {$y - 0.15}] $y_from
    } else {
        wire2 $x $y_from [expr {$y + 0.15}]
    }
    via via2 $x $y
}

# the generator places an instance by its corner, so keep only the cell and
# place copies of it by their origin
proc device {generator args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator scratch {*}$args
    set name [instance list celldef scratch]
    select cell scratch
    delete
    return $name
}

proc place {name x y} {
    getcell $name child 0 0 parent $x $y
}

# devices
set nmos [device sg13_hv_nmos w 0.5 l 0.45 nf 1 topc 0 botc 1]
set pmos [device sg13_hv_pmos w 0.5 l 0.45 nf 1 topc 1 botc 0]
set nmos_wide [device sg13_hv_nmos w 4 l 0.45 nf 4 topc 0 botc 1 conn_gates 1 viagate 0]
set pmos_wide [device sg13_hv_pmos w 8 l 0.45 nf 4 topc 1 botc 0 conn_gates 1 viagate 0]
set sense [device cap_cmim w 12.6 l 12.6]
set refresh [device cap_cmim w 7.2 l 7.2]

# transmission gate, nmos below pmos
proc gate_pair {x gate gate_b left right} {
    global nmos pmos y_nmos y_pmos
    place $nmos $x $y_nmos
    place $pmos $x $y_pmos
    foreach dx {-0.415 0.415} net [list $left $right] {
        wire2 [expr {$x + $dx}] [expr {$y_nmos - 0.125}] [expr {$y_pmos + 0.125}]
        via via2 [expr {$x + $dx}] $::track($net)
        if {$net eq "top"} {
            via via2 [expr {$x + $dx}] $::track(guard)
        }
    }
    drop $x [expr {$y_nmos - 0.23}] $gate
    drop $x [expr {$y_pmos + 0.23}] $gate_b
}

# output reset gate, drains on out and sources on VCM
proc reset_pair {x out} {
    global nmos_wide pmos_wide y_nmos y_pmos_wide
    place $nmos_wide $x $y_nmos
    place $pmos_wide $x $y_pmos_wide
    foreach k {-2 -1 0 1 2} {
        set xs [expr {$x + 0.83 * $k}]
        wire2 $xs [expr {$y_nmos - 1.875}] [expr {$y_pmos_wide + 3.875}]
        via via2 $xs $::track([expr {$k % 2 ? "VCM" : $out}])
    }

    # the generator's gate bar ends 0.15 um from the stripes, too close for a
    # metal2 pad, so each gate leaves on metal1
    rect metal1 [expr {$x - 0.15}] [expr {$y_nmos - 2.8}] [expr {$x + 0.15}] [expr {$y_nmos - 2.1}]
    via via1 $x [expr {$y_nmos - 2.65}]
    drop $x [expr {$y_nmos - 2.5}] rst
    rect metal1 [expr {$x - 0.15}] [expr {$y_pmos_wide + 4.1}] [expr {$x + 0.15}] [expr {$y_pmos_wide + 4.9}]
    via via1 $x [expr {$y_pmos_wide + 4.75}]
    drop $x [expr {$y_pmos_wide + 4.6}] rst_b
}

# top plate down through TopMetal1 and TopVia1
proc top_plate {x net} {
    global y_cap
    rect metal6 [expr {$x - 0.82}] [expr {$y_cap - 1.53}] [expr {$x + 0.82}] [expr {$y_cap + 1.2}]
    rect metal5 [expr {$x - 0.31}] [expr {$y_cap - 1.45}] [expr {$x + 0.31}] [expr {$y_cap - 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$y_cap - 1.02}] [expr {$x + 0.31}] [expr {$y_cap - 0.4}]
    via via4 $x [expr {$y_cap - 1.3}]
    rect metal4 [expr {$x - 0.15}] [expr {$::track($net) - 0.15}] [expr {$x + 0.15}] [expr {$y_cap - 1.15}]
    via via3 $x $::track($net)
}

# bottom plate down through a Metal5 tab
proc bottom_plate {x net} {
    global y_cap
    set y $::track($net)
    rect metal5 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y_cap + 0.5}]
    via via4 $x [expr {$y + 0.45}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.6}]
    via via3 $x $y
}

# one half, side -1 being the outp half on the left
proc half {side out} {
    global sense refresh y_cap
    foreach {u gate gate_b inner outer} [list \
            2 p2 p2_b cmfb bot \
            4 rst rst_b bot vbcm \
            6 p1 p1_b bot vbcm \
            8 rst rst_b top VCM \
            10 p1 p1_b top VCM \
            12 p2 p2_b top $out] {
        if {$side < 0} {
            gate_pair [at $side $u] $gate $gate_b $outer $inner
        } else {
            gate_pair [at $side $u] $gate $gate_b $inner $outer
        }
    }
    reset_pair [at $side 15.5] $out

    place $refresh [at $side 25.2] [expr {$y_cap + 4.2}]
    top_plate [at $side 23.0] top
    bottom_plate [at $side 27.0] bot
    place $sense [at $side 38.3] [expr {$y_cap + 6.9}]
    top_plate [at $side 33.5] $out
    bottom_plate [at $side 37.0] cmfb

    # capacitance from the refresh bottom plate to any net but its top plate
    # scales the cmfb transfer by Ccr/(Ccr + C), so the plate sits on a Metal4
    # shield and its track runs between two tracks, all on the top-plate net
    rect metal4 [at $side 21.0] $y_cap [at $side 29.4] [expr {$y_cap + 8.4}]
    rect metal4 [at $side 22.85] [expr {$y_cap - 1.2}] [at $side 23.15] $y_cap
    wire3 $::track(top) [at $side 2.0] [at $side 27.5]
    wire3 $::track(guard) [at $side 2.0] [at $side 27.5]
    wire3 $::track(bot) [at $side 2.2] [at $side 27.3]
}

gate_pair $axis rst rst_b cmfb vbcm
half -1 outp
half 1 outn

# tracks to the edges
foreach net {p1 p2 rst p1_b p2_b rst_b} {
    wire3 $track($net) $left [at 1 15.8]
}
wire3 $track(cmfb) [at -1 37.3] $right

# vbcm runs on to the right edge as a shield under cmfb
wire3 $track(vbcm) $left [expr {$right - 0.5}]

# each output leaves at its own edge, so the two tracks are mirror images.
# VCM runs on under outn as it runs under outp, which keeps the two
# outputs' loads equal to VCM and to the substrate.
wire3 $track(outp) $left [at -1 12.2]
wire3 $track(outn) [at 1 12.2] $right
wire3 $track(VCM) $left [expr {$right - 0.5}]

# substrate ring around the nmos row, nwell ring around the pmos row
proc ring {diffusion contact x1 y1 x2 y2} {
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] \
            [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
            [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect metal1 $a $b $c $d
    }
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y1 + 0.35}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y2 - 0.35}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 0.35}] [expr {$y2 - 0.15}]
    rect $contact [expr {$x2 - 0.35}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
ring hvpsd hvpsc [at -1 18.5] 5.0 [at 1 18.5] 12.3
rect nwell [at -1 19.5] 19.1 [at 1 19.5] 31.6
ring hvnsd hvnsc [at -1 18.8] 19.8 [at 1 18.8] 30.9

# supply straps
rect metal1 $left 0 $right 2.0
rect metal1 $left 36.9 $right 38.9
foreach side {-1 1} {
    rect metal1 [at $side 18.0] 1.0 [at $side 18.5] 5.5
    rect metal1 [at $side 18.3] 30.4 [at $side 18.8] 37.5
}

# flatten, so that the saved cell needs no generated subcells
select top cell
flatten -nolabels cmfb
load cmfb

# ports
proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin VDDA metal1 $left 36.9 [expr {$left + 2.0}] 38.9
pin VSS metal1 $left 0 [expr {$left + 2.0}] 2.0
foreach net {VCM vbcm p1 p1_b p2 p2_b rst rst_b outp} {
    pin $net metal3 $left [expr {$track($net) - 0.15}] [expr {$left + 0.3}] [expr {$track($net) + 0.15}]
}
foreach net {outn cmfb} {
    pin $net metal3 [expr {$right - 0.3}] [expr {$track($net) - 0.15}] $right [expr {$track($net) + 0.15}]
}

select top cell
puts "cmfb bbox: [box values]"
save cmfb
gds write cmfb
quit -noprompt
