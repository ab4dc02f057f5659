# tclsh tcl/layout_rules.tcl CELL.gds [CELL.gds ...]
package provide layout_rules 1.0

namespace eval gds {}
namespace eval geom {}
namespace eval layout_rules {
  # SG13G2 GDS layer and datatype of each layer the rules read
  variable layers {
    Activ {1 0}
    Cont {6 0}
    nSDblock {7 21}
    Metal1 {8 0}
    Metal2 {10 0}
    pSD {14 0}
    Metal3 {30 0}
    NWell {31 0}
    PWellblock {46 21}
    Metal4 {50 0}
    Metal5 {67 0}
    TopMetal2 {134 0}
  }

  # rule, layer, space, width and parallel run in um
  variable wide_rules {
    {M1.e Metal1 0.22 0.3 1.0}
    {M1.f Metal1 0.6 10.0 10.0}
    {M2.e Metal2 0.24 0.39 1.0}
    {M2.f Metal2 0.6 10.0 10.0}
    {M3.e Metal3 0.24 0.39 1.0}
    {M3.f Metal3 0.6 10.0 10.0}
    {M4.e Metal4 0.24 0.39 1.0}
    {M4.f Metal4 0.6 10.0 10.0}
    {M5.e Metal5 0.24 0.39 1.0}
    {M5.f Metal5 0.6 10.0 10.0}
    {TM2.bR TopMetal2 5.0 5.0 50.0}
  }

  variable lub_limit_um 20.0
  variable wide_limit 0

  # The LU.b search stops once the worst distance is known to this, so the
  # printed figure is at most this far under the true one.
  variable lub_tolerance_um 0.002

  # Edges at angles other than multiples of 90 degrees are cut into steps of
  # this height. Magic writes such edges only on 45-degree features.
  variable step_um 0.005
}

# record type: name and data type (0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 string)
namespace eval gds {
  variable records {
    0 {HEADER 2} 1 {BGNLIB 2} 2 {LIBNAME 6} 3 {UNITS 5} 4 {ENDLIB 0}
    5 {BGNSTR 2} 6 {STRNAME 6} 7 {ENDSTR 0} 8 {BOUNDARY 0} 9 {PATH 0}
    10 {SREF 0} 11 {AREF 0} 12 {TEXT 0} 13 {LAYER 2} 14 {DATATYPE 2}
    15 {WIDTH 3} 16 {XY 3} 17 {ENDEL 0} 18 {SNAME 6} 19 {COLROW 2}
    21 {NODE 0} 22 {TEXTTYPE 2} 23 {PRESENTATION 1} 25 {STRING 6}
    26 {STRANS 1} 27 {MAG 5} 28 {ANGLE 5} 31 {REFLIBS 6} 32 {FONTS 6}
    33 {PATHTYPE 2} 34 {GENERATIONS 2} 35 {ATTRTABLE 6} 38 {ELFLAGS 1}
    42 {NODETYPE 2} 43 {PROPATTR 2} 44 {PROPVALUE 6} 45 {BOX 0}
    46 {BOXTYPE 2} 47 {PLEX 3} 48 {BGNEXTN 3} 49 {ENDEXTN 3}
    52 {STRCLASS 2} 54 {FORMAT 2} 55 {MASK 6} 56 {ENDMASKS 0}
  }
  variable sizes {0 0 1 2 2 2 3 4 5 8 6 1}
}

# GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit fraction
proc gds::real8 {bytes} {
  binary scan $bytes Wu word
  set sign [expr {$word >> 63}]
  set exponent [expr {($word >> 56) & 0x7f}]
  set fraction [expr {$word & 0xffffffffffffff}]
  set value [expr {$fraction / 72057594037927936.0 * 16.0 ** ($exponent - 64)}]
  return [expr {$sign ? -$value : $value}]
}

# Reads a GDSII stream into a dict: dbu_um (database unit in um) and cells,
# name to a dict of shapes (layer/datatype to a list of rect, polygon and
# path items) and refs. Any deviation from the format is an error.
proc gds::read {path} {
  variable records
  variable sizes
  if {![file exists $path]} {error "$path does not exist"}
  if {![file isfile $path] || ![file readable $path]} {error "$path can't be read"}
  set channel [open $path rb]
  set data [::read $channel]
  close $channel
  set size [string length $data]
  if {$size == 0} {error "$path is empty"}

  set position 0
  set state library
  set cell ""
  set element ""
  set dbu_um ""
  set cells [dict create]
  set ended 0
  set first 1
  while {$position < $size} {
    if {$ended} {
      # zero padding to a tape block may follow ENDLIB
      if {[string trimright [string range $data $position end] \x00] ne ""} {
        error "$path: data after ENDLIB at byte $position"
      }
      break
    }
    if {$position + 4 > $size} {error "$path: truncated in a record header at byte $position"}
    binary scan $data @${position}Sucucu length type kind
    if {$length < 4 || $length % 2} {error "$path: garbled record length $length at byte $position"}
    if {$position + $length > $size} {error "$path: truncated in a record at byte $position"}
    if {![dict exists $records $type]} {
      error "$path: garbled record type $type at byte $position"
    }
    lassign [dict get $records $type] name expected
    set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
    set count [expr {$length - 4}]
    if {$kind != $expected || ($expected == 0 && $count) ||
        ($expected != 6 && $expected != 0 && $count % [dict get $sizes $expected])} {
      error "$path: garbled $name record at byte $position"
    }
    if {$first && $name ne "HEADER"} {error "$path: not a GDSII stream (no HEADER)"}
    set first 0
    set at $position
    incr position $length

    switch -- $expected {
      2 {binary scan $payload S* values}
      3 {binary scan $payload I* values}
      5 {
        set values {}
        for {set offset 0} {$offset < $count} {incr offset 8} {
          lappend values [gds::real8 [string range $payload $offset [expr {$offset + 7}]]]
        }
      }
      6 {set values [string trimright $payload \x00]}
      1 {binary scan $payload Su values}
      default {set values {}}
    }

    if {$element ne ""} {
      switch -- $name {
        ENDEL {
          lassign [gds::element $path $at $element] what layer item
          switch -- $what {
            shape {dict lappend cell_shapes $layer $item}
            ref {lappend cell_refs $item}
          }
          set element ""
        }
        LAYER - DATATYPE - BOXTYPE - TEXTTYPE - NODETYPE - PATHTYPE - WIDTH - BGNEXTN -
        ENDEXTN - SNAME - STRANS - MAG - ANGLE - COLROW - XY {
          dict set element $name $values
        }
        ELFLAGS - PLEX - PRESENTATION - STRING - PROPATTR - PROPVALUE {}
        default {error "$path: $name record inside an element at byte $at"}
      }
      continue
    }

    switch -- $name {
      HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS -
      FORMAT - MASK - ENDMASKS - STRCLASS {}
      UNITS {
        if {[llength $values] != 2 || [lindex $values 1] <= 0} {
          error "$path: garbled UNITS record at byte $at"
        }
        set dbu_um [expr {[lindex $values 1] * 1e6}]
      }
      BGNSTR {
        if {$state ne "library"} {error "$path: BGNSTR inside cell $cell at byte $at"}
        set state named
      }
      STRNAME {
        if {$state ne "named"} {error "$path: STRNAME outside BGNSTR at byte $at"}
        if {$values eq "" || [dict exists $cells $values]} {
          error "$path: cell name '$values' empty or repeated at byte $at"
        }
        set cell $values
        set state cell
        set cell_shapes [dict create]
        set cell_refs {}
      }
      ENDSTR {
        if {$state ne "cell"} {error "$path: ENDSTR outside a cell at byte $at"}
        dict set cells $cell [dict create shapes $cell_shapes refs $cell_refs]
        set state library
      }
      BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
        if {$state ne "cell"} {error "$path: $name outside a cell at byte $at"}
        set element [dict create type $name at $at]
      }
      ENDLIB {
        if {$state ne "library"} {error "$path: ENDLIB inside cell $cell"}
        set ended 1
      }
      default {error "$path: $name record out of place at byte $at"}
    }
  }
  if {!$ended} {error "$path: truncated, no ENDLIB"}
  if {$dbu_um eq ""} {error "$path: no UNITS record"}
  return [dict create dbu_um $dbu_um cells $cells]
}

# one element as {shape layer item}, {ref {} item} or nothing for text
proc gds::element {path at element} {
  set type [dict get $element type]
  if {$type in {TEXT NODE}} return
  set keys [dict get {SREF {XY SNAME} AREF {XY SNAME} BOX {XY LAYER BOXTYPE}
    BOUNDARY {XY LAYER DATATYPE} PATH {XY LAYER DATATYPE}} $type]
  foreach key $keys {
    if {![dict exists $element $key]} {error "$path: $type without $key at byte $at"}
  }
  set points [dict get $element XY]
  set count [expr {[llength $points] / 2}]

  if {$type in {SREF AREF}} {
    set strans [expr {[dict exists $element STRANS] ? [dict get $element STRANS] : 0}]
    set magnification [expr {[dict exists $element MAG] ? [dict get $element MAG] : 1.0}]
    set angle [expr {[dict exists $element ANGLE] ? [dict get $element ANGLE] : 0.0}]
    set ref [dict create cell [dict get $element SNAME] mirror [expr {($strans >> 15) & 1}] \
      magnification $magnification angle $angle origin [lrange $points 0 1]]
    if {$type eq "AREF"} {
      if {![dict exists $element COLROW] || [llength [dict get $element COLROW]] != 2 || $count != 3} {
        error "$path: AREF without COLROW or three points at byte $at"
      }
      lassign [dict get $element COLROW] columns rows
      if {$columns < 1 || $rows < 1} {error "$path: AREF of $columns by $rows at byte $at"}
      dict set ref columns $columns
      dict set ref rows $rows
      dict set ref column_end [lrange $points 2 3]
      dict set ref row_end [lrange $points 4 5]
    } elseif {$count != 1} {
      error "$path: SREF with $count points at byte $at"
    }
    return [list ref {} $ref]
  }

  set datatype [expr {$type eq "BOX" ? [dict get $element BOXTYPE] : [dict get $element DATATYPE]}]
  set layer "[dict get $element LAYER]/$datatype"
  if {$type eq "PATH"} {
    if {$count < 2} {error "$path: PATH with $count points at byte $at"}
    set width [expr {[dict exists $element WIDTH] ? abs([dict get $element WIDTH]) : 0}]
    set style [expr {[dict exists $element PATHTYPE] ? [dict get $element PATHTYPE] : 0}]
    set begin [expr {[dict exists $element BGNEXTN] ? [dict get $element BGNEXTN] : 0}]
    set end [expr {[dict exists $element ENDEXTN] ? [dict get $element ENDEXTN] : 0}]
    if {$style in {1 2}} {
      # round ends are taken as square
      set begin [expr {$width / 2.0}]
      set end $begin
    } elseif {$style != 4} {
      set begin 0
      set end 0
    }
    set shape [list path $width $begin $end $points]
  } else {
    if {$count < 4} {error "$path: $type with $count points at byte $at"}
    if {[lrange $points end-1 end] ne [lrange $points 0 1]} {
      error "$path: $type not closed at byte $at"
    }
    set points [lrange $points 0 end-2]
    set shape [list poly $points]
    if {[llength $points] == 8} {
      lassign $points ax ay bx by cx cy dx dy
      if {($ax == $bx && $by == $cy && $cx == $dx && $dy == $ay) ||
          ($ay == $by && $bx == $cx && $cy == $dy && $dx == $ax)} {
        set shape [list rect [expr {min($ax, $cx)}] [expr {min($ay, $cy)}] \
          [expr {max($ax, $cx)}] [expr {max($ay, $cy)}]]
      }
    }
  }
  return [list shape $layer $shape]
}

# cells that no other cell places
proc gds::top_cells {library} {
  set placed {}
  dict for {name cell} [dict get $library cells] {
    foreach ref [dict get $cell refs] {dict set placed [dict get $ref cell] 1}
  }
  set result {}
  foreach name [dict keys [dict get $library cells]] {
    if {![dict exists $placed $name]} {lappend result $name}
  }
  return $result
}

# 2x3 transform {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
proc gds::ref_transform {ref} {
  set angle [expr {fmod([dict get $ref angle], 360.0)}]
  set magnification [dict get $ref magnification]
  set sign [expr {[dict get $ref mirror] ? -1 : 1}]
  set quarter [expr {$angle / 90.0}]
  if {abs($quarter - round($quarter)) < 1e-9} {
    set cosine [lindex {1 0 -1 0} [expr {round($quarter) & 3}]]
    set sine [lindex {0 1 0 -1} [expr {round($quarter) & 3}]]
  } else {
    set radians [expr {$angle * acos(-1) / 180.0}]
    set cosine [expr {cos($radians)}]
    set sine [expr {sin($radians)}]
  }
  if {$magnification != 1.0} {
    set cosine [expr {$cosine * $magnification}]
    set sine [expr {$sine * $magnification}]
  }
  lassign [dict get $ref origin] tx ty
  return [list $cosine [expr {-$sine * $sign}] $sine [expr {$cosine * $sign}] $tx $ty]
}

# transforms that place every instance of a reference
proc gds::placements {ref} {
  set base [gds::ref_transform $ref]
  if {![dict exists $ref columns]} {return [list $base]}
  lassign $base a b c d tx ty
  set columns [dict get $ref columns]
  set rows [dict get $ref rows]
  lassign [dict get $ref column_end] cx cy
  lassign [dict get $ref row_end] rx ry
  set column_x [expr {double($cx - $tx) / $columns}]
  set column_y [expr {double($cy - $ty) / $columns}]
  set row_x [expr {double($rx - $tx) / $rows}]
  set row_y [expr {double($ry - $ty) / $rows}]
  set result {}
  for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
      lappend result [list $a $b $c $d \
        [expr {round($tx + $column * $column_x + $row * $row_x)}] \
        [expr {round($ty + $column * $column_y + $row * $row_y)}]]
    }
  }
  return $result
}

proc gds::manhattan {transform} {
  foreach value [lrange $transform 0 3] {
    if {$value != round($value)} {return 0}
  }
  lassign $transform a b c d
  return [expr {($a == 0 && $d == 0) || ($b == 0 && $c == 0)}]
}

# Flattens cell top into a dict of layer/datatype to rectangles in database
# units, for the layers listed in wanted only. Rectangles may overlap. The
# key sloped holds, for each layer, the number of shapes with edges off 90
# degrees, which are cut into steps.
proc gds::flatten {library top wanted step} {
  set cells [dict get $library cells]
  if {![dict exists $cells $top]} {error "no cell $top"}
  set cache [dict create]
  lassign [gds::flatten_cell $cells $top $wanted $step cache {}] flat sloped
  set result [dict create sloped $sloped]
  foreach layer $wanted {
    dict set result $layer [expr {[dict exists $flat $layer] ? [dict get $flat $layer] : {}}]
  }
  return $result
}

proc gds::flatten_cell {cells name wanted step cacheName stack} {
  upvar 1 $cacheName cache
  if {[dict exists $cache $name]} {return [dict get $cache $name]}
  if {$name in $stack} {error "cell $name places itself"}
  if {![dict exists $cells $name]} {error "cell [lindex $stack end] places undefined cell $name"}
  lappend stack $name
  set cell [dict get $cells $name]
  set result [dict create]
  set sloped [dict create]

  # own shapes
  dict for {layer shapes} [dict get $cell shapes] {
    if {$layer ni $wanted} continue
    set rects {}
    foreach shape $shapes {
      switch -- [lindex $shape 0] {
        rect {lappend rects [lrange $shape 1 4]}
        poly {
          set polygons [list [lindex $shape 1]]
        }
        path {
          set polygons [geom::path_polygons {*}[lrange $shape 1 end]]
        }
      }
      if {[lindex $shape 0] eq "rect"} continue
      foreach polygon $polygons {
        lappend rects {*}[geom::polygon_rects $polygon $step]
        if {![geom::rectilinear $polygon]} {dict incr sloped $layer}
      }
    }
    dict set result $layer $rects
  }

  # placed cells
  foreach ref [dict get $cell refs] {
    lassign [gds::flatten_cell $cells [dict get $ref cell] $wanted $step cache $stack] child child_sloped
    if {[dict size $child] == 0} continue
    foreach transform [gds::placements $ref] {
      set exact [gds::manhattan $transform]
      lassign $transform a b c d tx ty
      if {$exact} {
        lassign [lmap value [lrange $transform 0 3] {expr {int(round($value))}}] a b c d
      }
      dict for {layer count} $child_sloped {dict incr sloped $layer $count}
      dict for {layer rects} $child {
        set moved {}
        if {$exact} {
          foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            set u0 [expr {$a * $x0 + $b * $y0 + $tx}]
            set v0 [expr {$c * $x0 + $d * $y0 + $ty}]
            set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
            set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
            lappend moved [list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] \
              [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]]
          }
        } else {
          foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            set polygon {}
            foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1] {
              lappend polygon [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]
            }
            lappend moved {*}[geom::polygon_rects $polygon $step]
          }
          dict incr sloped $layer [llength $rects]
        }
        dict lappend result $layer {*}$moved
      }
    }
  }
  dict set cache $name [list $result $sloped]
  return [list $result $sloped]
}

# Rectangles covering a simple polygon (nonzero winding), given as a flat
# list of points. Horizontal bands between vertices are exact where their
# crossing edges are vertical; other bands are cut into steps of height step
# and take the edge positions at each step's middle.
proc geom::polygon_rects {points step} {
  set count [expr {[llength $points] / 2}]
  set edges {}
  set heights {}
  for {set index 0} {$index < $count} {incr index} {
    set x0 [lindex $points [expr {2 * $index}]]
    set y0 [lindex $points [expr {2 * $index + 1}]]
    set next [expr {($index + 1) % $count}]
    set x1 [lindex $points [expr {2 * $next}]]
    set y1 [lindex $points [expr {2 * $next + 1}]]
    lappend heights $y0
    if {$y0 == $y1} continue
    if {$y0 < $y1} {
      lappend edges [list $y0 $y1 $x0 $x1 1]
    } else {
      lappend edges [list $y1 $y0 $x1 $x0 -1]
    }
  }
  set heights [lsort -real -unique $heights]
  set result {}
  for {set index 0} {$index < [llength $heights] - 1} {incr index} {
    set low [lindex $heights $index]
    set high [lindex $heights $index+1]
    set crossing {}
    set sloped 0
    foreach edge $edges {
      lassign $edge ey0 ey1 ex0 ex1
      if {$ey0 <= $low && $ey1 >= $high} {
        lappend crossing $edge
        if {$ex0 != $ex1} {set sloped 1}
      }
    }
    set cuts [expr {$sloped ? max(1, int(ceil(($high - $low) / double($step)))) : 1}]
    for {set cut 0} {$cut < $cuts} {incr cut} {
      set y0 [expr {$cuts == 1 ? $low : round($low + ($high - $low) * $cut / double($cuts))}]
      set y1 [expr {$cuts == 1 ? $high : round($low + ($high - $low) * ($cut + 1) / double($cuts))}]
      if {$y1 <= $y0} continue
      set middle [expr {($y0 + $y1) / 2.0}]
      set xs {}
      foreach edge $crossing {
        lassign $edge ey0 ey1 ex0 ex1 direction
        set x [expr {$ex0 + ($ex1 - $ex0) * ($middle - $ey0) / double($ey1 - $ey0)}]
        lappend xs [list [expr {round($x)}] $direction]
      }
      set winding 0
      set start ""
      foreach item [lsort -integer -index 0 $xs] {
        lassign $item x direction
        set before $winding
        incr winding $direction
        if {$before == 0 && $winding != 0} {
          set start $x
        } elseif {$before != 0 && $winding == 0 && $x > $start} {
          lappend result [list $start [expr {round($y0)}] $x [expr {round($y1)}]]
        }
      }
    }
  }
  return $result
}

proc geom::rectilinear {points} {
  set count [expr {[llength $points] / 2}]
  for {set index 0} {$index < $count} {incr index} {
    set next [expr {($index + 1) % $count}]
    if {[lindex $points [expr {2 * $index}]] != [lindex $points [expr {2 * $next}]] &&
        [lindex $points [expr {2 * $index + 1}]] != [lindex $points [expr {2 * $next + 1}]]} {
      return 0
    }
  }
  return 1
}

# Polygons of a path, one for each segment, extended by half the width at
# inner vertices so that bends are filled.
proc geom::path_polygons {width begin end points} {
  set half [expr {$width / 2.0}]
  set count [expr {[llength $points] / 2}]
  set result {}
  if {$width == 0} {return $result}
  for {set index 0} {$index < $count - 1} {incr index} {
    lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x0 y0 x1 y1
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    if {$length == 0} continue
    set ux [expr {($x1 - $x0) / $length}]
    set uy [expr {($y1 - $y0) / $length}]
    set back [expr {$index == 0 ? $begin : $half}]
    set ahead [expr {$index == $count - 2 ? $end : $half}]
    set ax [expr {$x0 - $ux * $back}]
    set ay [expr {$y0 - $uy * $back}]
    set bx [expr {$x1 + $ux * $ahead}]
    set by [expr {$y1 + $uy * $ahead}]
    set nx [expr {-$uy * $half}]
    set ny [expr {$ux * $half}]
    set polygon {}
    foreach {x y} [list [expr {$ax + $nx}] [expr {$ay + $ny}] [expr {$ax - $nx}] [expr {$ay - $ny}] \
        [expr {$bx - $nx}] [expr {$by - $ny}] [expr {$bx + $nx}] [expr {$by + $ny}]] {
      lappend polygon [expr {round($x)}] [expr {round($y)}]
    }
    lappend result $polygon
  }
  return $result
}

# Boolean of two sets of rectangles: or, and, not (a and not b). The
# result is a set of rectangles that do not overlap. The plane is cut into
# horizontal strips swept one by one, which keeps the sweep short on large
# cells, so result rectangles may also meet across a strip boundary.
proc geom::boolean {op a {b {}}} {
  set count [expr {[llength $a] + [llength $b]}]
  set strips [expr {int(sqrt($count) / 3)}]
  if {$strips < 2} {return [geom::sweep $op $a $b]}
  lassign [geom::bbox [concat $a $b]] - bottom - top
  set height [expr {($top - $bottom + $strips - 1) / $strips}]
  foreach name {a b} {
    set parts($name) [dict create]
    foreach rect [set $name] {
      lassign $rect x0 y0 x1 y1
      set first [expr {($y0 - $bottom) / $height}]
      set last [expr {($y1 - 1 - $bottom) / $height}]
      if {$first == $last} {
        dict lappend parts($name) $first $rect
        continue
      }
      for {set strip $first} {$strip <= $last} {incr strip} {
        set low [expr {max($y0, $bottom + $strip * $height)}]
        set high [expr {min($y1, $bottom + ($strip + 1) * $height)}]
        dict lappend parts($name) $strip [list $x0 $low $x1 $high]
      }
    }
  }
  set result {}
  dict for {strip rects} $parts(a) {
    set others [expr {[dict exists $parts(b) $strip] ? [dict get $parts(b) $strip] : {}}]
    lappend result {*}[geom::sweep $op $rects $others]
  }
  if {$op eq "or"} {
    dict for {strip rects} $parts(b) {
      if {![dict exists $parts(a) $strip]} {lappend result {*}[geom::sweep $op {} $rects]}
    }
  }
  return $result
}

# One sweep in x. Each result rectangle is as wide as its y range stays in
# the region.
proc geom::sweep {op a b} {
  # inside or not, by whether a and b cover: neither, b, a, both
  set table [dict get {or {0 1 1 1} and {0 0 0 1} not {0 0 1 0}} $op]
  set events [dict create]
  foreach rect $a {
    lassign $rect x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} continue
    dict lappend events $x0 $y0 $y1 0 1
    dict lappend events $x1 $y0 $y1 0 -1
  }
  foreach rect $b {
    lassign $rect x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} continue
    dict lappend events $x0 $y0 $y1 1 1
    dict lappend events $x1 $y0 $y1 1 -1
  }
  set active [dict create]
  set open [dict create]
  set result {}
  foreach x [lsort -integer [dict keys $events]] {
    foreach {y0 y1 tag delta} [dict get $events $x] {
      set key "$y0 $y1 $tag"
      dict incr active $key $delta
      if {[dict get $active $key] == 0} {dict unset active $key}
    }

    # region intervals of the slab starting at x
    set points {}
    dict for {key count} $active {
      lassign $key y0 y1 tag
      lappend points $y0 $tag $count $y1 $tag [expr {-$count}]
    }
    set intervals [dict create]
    set ca 0
    set cb 0
    set inside 0
    set previous ""
    foreach {y tag delta} [lsort -integer -stride 3 -index 0 $points] {
      if {$y != $previous && $previous ne ""} {
        set now [lindex $table [expr {2 * ($ca > 0) + ($cb > 0)}]]
        if {$now != $inside} {
          if {$now} {set start $previous} else {dict set intervals "$start $previous" 1}
          set inside $now
        }
      }
      if {$tag} {incr cb $delta} else {incr ca $delta}
      set previous $y
    }
    if {$inside} {dict set intervals "$start $previous" 1}

    # close what ends here, open what starts here
    foreach key [dict keys $open] {
      if {![dict exists $intervals $key]} {
        lassign $key y0 y1
        lappend result [list [dict get $open $key] $y0 $x $y1]
        dict unset open $key
      }
    }
    dict for {key -} $intervals {
      if {![dict exists $open $key]} {dict set open $key $x}
    }
  }
  return $result
}

proc geom::grow {rects left bottom right top} {
  set result {}
  foreach rect $rects {
    lassign $rect x0 y0 x1 y1
    lappend result [list [expr {$x0 - $left}] [expr {$y0 - $bottom}] [expr {$x1 + $right}] [expr {$y1 + $top}]]
  }
  return $result
}

# rectangles mirrored about x = y
proc geom::swap {rects} {
  set result {}
  foreach rect $rects {
    lassign $rect x0 y0 x1 y1
    lappend result [list $y0 $x0 $y1 $x1]
  }
  return $result
}

proc geom::bbox {rects} {
  if {![llength $rects]} {return {}}
  lassign [lindex $rects 0] left bottom right top
  foreach rect $rects {
    lassign $rect x0 y0 x1 y1
    if {$x0 < $left} {set left $x0}
    if {$y0 < $bottom} {set bottom $y0}
    if {$x1 > $right} {set right $x1}
    if {$y1 > $top} {set top $y1}
  }
  return [list $left $bottom $right $top]
}

# merged intervals of a flat list {lo hi lo hi ...}
proc geom::interval_union {intervals} {
  set pairs {}
  foreach {lo hi} $intervals {lappend pairs [list $lo $hi]}
  set result {}
  foreach pair [lsort -integer -index 0 $pairs] {
    lassign $pair lo hi
    if {[llength $result] && $lo <= [lindex $result end]} {
      if {$hi > [lindex $result end]} {lset result end $hi}
    } else {
      lappend result $lo $hi
    }
  }
  return $result
}

# a minus b, both merged and sorted
proc geom::interval_subtract {a b} {
  set result {}
  foreach {lo hi} $a {
    set from $lo
    foreach {blo bhi} $b {
      if {$bhi <= $from} continue
      if {$blo >= $hi} break
      if {$blo > $from} {lappend result $from $blo}
      set from [expr {max($from, $bhi)}]
      if {$from >= $hi} break
    }
    if {$from < $hi} {lappend result $from $hi}
  }
  return $result
}

proc geom::interval_intersect {a b} {
  set result {}
  foreach {lo hi} $a {
    foreach {blo bhi} $b {
      set from [expr {max($lo, $blo)}]
      set to [expr {min($hi, $bhi)}]
      if {$from < $to} {lappend result $from $to}
    }
  }
  return $result
}

# Boundary of the region covered by rectangles that do not overlap, as a
# dict of right, left, top and bottom facing edges, each a dict of position
# to merged intervals. A right facing edge has the region on its left.
proc geom::edges {rects} {
  set sides(left) [dict create]
  set sides(right) [dict create]
  set sides(bottom) [dict create]
  set sides(top) [dict create]
  foreach rect $rects {
    lassign $rect x0 y0 x1 y1
    dict lappend sides(left) $x0 $y0 $y1
    dict lappend sides(right) $x1 $y0 $y1
    dict lappend sides(bottom) $y0 $x0 $x1
    dict lappend sides(top) $y1 $x0 $x1
  }
  set result [dict create]
  foreach {low high} {left right bottom top} {
    set lows $sides($low)
    set highs $sides($high)
    dict set result $low {}
    dict set result $high {}
    foreach position [lsort -integer -unique [concat [dict keys $lows] [dict keys $highs]]] {
      set starting [expr {[dict exists $lows $position] ? [geom::interval_union [dict get $lows $position]] : {}}]
      set ending [expr {[dict exists $highs $position] ? [geom::interval_union [dict get $highs $position]] : {}}]
      set facing_low [geom::interval_subtract $starting $ending]
      set facing_high [geom::interval_subtract $ending $starting]
      if {[llength $facing_low]} {dict set result $low $position $facing_low}
      if {[llength $facing_high]} {dict set result $high $position $facing_high}
    }
  }
  return $result
}

# Connected parts of a region given as rectangles that do not overlap.
# Rectangles are joined where they share a piece of an edge, never at a
# corner alone. Returns a part number for each rectangle.
proc geom::components {rects} {
  set count [llength $rects]
  for {set index 0} {$index < $count} {incr index} {set parent($index) $index}
  foreach axis {x y} {
    set lows [dict create]
    set highs [dict create]
    set index 0
    foreach rect $rects {
      if {$axis eq "x"} {lassign $rect x0 y0 x1 y1} else {lassign $rect y0 x0 y1 x1}
      dict lappend lows $x0 [list $y0 $y1 $index]
      dict lappend highs $x1 [list $y0 $y1 $index]
      incr index
    }
    dict for {x starting} $lows {
      if {![dict exists $highs $x]} continue
      set ending [lsort -integer -index 0 [dict get $highs $x]]
      set other 0
      foreach item [lsort -integer -index 0 $starting] {
        lassign $item y0 y1 here
        while {$other < [llength $ending] && [lindex $ending $other 1] <= $y0} {incr other}
        for {set look $other} {$look < [llength $ending]} {incr look} {
          lassign [lindex $ending $look] oy0 oy1 there
          if {$oy0 >= $y1} break
          if {$oy1 <= $y0} continue
          set root_here [geom::find parent $here]
          set root_there [geom::find parent $there]
          if {$root_here != $root_there} {set parent($root_here) $root_there}
        }
      }
    }
  }
  set labels [dict create]
  set result {}
  for {set index 0} {$index < $count} {incr index} {
    set root [geom::find parent $index]
    if {![dict exists $labels $root]} {dict set labels $root [dict size $labels]}
    lappend result [dict get $labels $root]
  }
  return $result
}

proc geom::find {parentName index} {
  upvar 1 $parentName parent
  set root $index
  while {$parent($root) != $root} {set root $parent($root)}
  while {$parent($index) != $root} {
    set next $parent($index)
    set parent($index) $root
    set index $next
  }
  return $root
}

# bins of side size holding the indices of the rectangles that reach them
proc geom::index {rects size} {
  set bins [dict create]
  set index 0
  foreach rect $rects {
    lassign $rect x0 y0 x1 y1
    for {set i [expr {$x0 / $size}]} {$i <= ($x1 - 1) / $size} {incr i} {
      for {set j [expr {$y0 / $size}]} {$j <= ($y1 - 1) / $size} {incr j} {
        dict lappend bins "$i $j" $index
      }
    }
    incr index
  }
  return [dict create size $size bins $bins]
}

# indices of the rectangles whose inside meets the open box
proc geom::query {index rects x0 y0 x1 y1} {
  set size [dict get $index size]
  set bins [dict get $index bins]
  set found [dict create]
  for {set i [expr {int(floor(double($x0) / $size))}]} {$i <= int(floor(double($x1) / $size))} {incr i} {
    for {set j [expr {int(floor(double($y0) / $size))}]} {$j <= int(floor(double($y1) / $size))} {incr j} {
      if {![dict exists $bins "$i $j"]} continue
      foreach candidate [dict get $bins "$i $j"] {
        if {[dict exists $found $candidate]} continue
        lassign [lindex $rects $candidate] rx0 ry0 rx1 ry1
        if {$rx0 < $x1 && $rx1 > $x0 && $ry0 < $y1 && $ry1 > $y0} {dict set found $candidate 1}
      }
    }
  }
  return [dict keys $found]
}

# LU.b: worst distance from any point of N+ active outside NWell to the
# nearest contacted substrate tie, in database units. N+ active is Activ
# not under pSD or nSD:block, a substrate tie is Activ under pSD, and both
# count only in PWell, which is everywhere outside NWell and PWell:block.
proc layout_rules::latchup {shapes tolerance limit} {
  set activ [dict get $shapes Activ]
  set outside [concat [dict get $shapes NWell] [dict get $shapes PWellblock]]
  set nplus [geom::boolean not $activ [concat [dict get $shapes pSD] [dict get $shapes nSDblock] $outside]]
  set pplus [geom::boolean and $activ [dict get $shapes pSD]]
  set ties [geom::boolean not $pplus $outside]

  # ties with a contact
  set tie_parts [geom::components $ties]
  set contacted [dict create]
  if {[llength $ties]} {
    set index [geom::index $ties 10000]
    foreach contact [dict get $shapes Cont] {
      foreach found [geom::query $index $ties {*}$contact] {
        dict set contacted [lindex $tie_parts $found] 1
      }
    }
  }
  set tie_rects {}
  foreach rect $ties part $tie_parts {
    if {[dict exists $contacted $part]} {lappend tie_rects $rect}
  }
  set tie_count [llength [lsort -unique $tie_parts]]

  # N+ areas one by one
  set areas [dict create]
  foreach rect $nplus part [geom::components $nplus] {dict lappend areas $part $rect}
  set results {}
  set worst -1.0
  dict for {part rects} $areas {
    if {[llength $tie_rects]} {
      lassign [layout_rules::farthest $rects $tie_rects $tolerance [expr {min($worst, $limit)}]] distance x y
      set worst [expr {max($worst, $distance)}]
    } else {
      lassign [list Inf {*}[lrange [lindex $rects 0] 0 1]] distance x y
    }
    lappend results [list $distance $x $y [geom::bbox $rects]]
  }
  return [dict create areas $results ties $tie_count contacted [dict size $contacted]]
}

# Farthest point of a region from a set of rectangles, by branch and bound.
# The distance to one rectangle is convex, so over a cell it peaks at a
# corner, and the least over the targets of that corner peak bounds the
# cell from above. Cells are split until the bound is within tolerance of
# the best corner found. Cells that can't reach past floor are dropped, so
# a region that stays under floor returns some lower distance. Returns
# distance, x and y.
proc layout_rules::farthest {region targets tolerance {floor -1.0}} {
  set best -1.0
  set best_x 0
  set best_y 0
  set stack {}
  foreach rect $region {lappend stack [list {*}$rect $targets]}
  while {[llength $stack]} {
    lassign [lindex $stack end] x0 y0 x1 y1 candidates
    set stack [lreplace $stack[set stack {}] end end]
    set nearest [list Inf Inf Inf Inf]
    set upper Inf
    set gaps {}
    foreach target $candidates {
      lassign $target tx0 ty0 tx1 ty1
      set dx0 [expr {max($tx0 - $x0, 0, $x0 - $tx1)}]
      set dx1 [expr {max($tx0 - $x1, 0, $x1 - $tx1)}]
      set dy0 [expr {max($ty0 - $y0, 0, $y0 - $ty1)}]
      set dy1 [expr {max($ty0 - $y1, 0, $y1 - $ty1)}]
      set corners [list [expr {hypot($dx0, $dy0)}] [expr {hypot($dx1, $dy0)}] \
        [expr {hypot($dx1, $dy1)}] [expr {hypot($dx0, $dy1)}]]
      set peak [tcl::mathfunc::max {*}$corners]
      if {$peak < $upper} {set upper $peak}
      set corner 0
      foreach value $corners {
        if {$value < [lindex $nearest $corner]} {lset nearest $corner $value}
        incr corner
      }
      set gx [expr {max($tx0 - $x1, 0, $x0 - $tx1)}]
      set gy [expr {max($ty0 - $y1, 0, $y0 - $ty1)}]
      lappend gaps [expr {hypot($gx, $gy)}]
    }
    foreach value $nearest x [list $x0 $x1 $x1 $x0] y [list $y0 $y0 $y1 $y1] {
      if {$value > $best} {
        set best $value
        set best_x $x
        set best_y $y
      }
    }
    if {$upper <= $best + $tolerance || $upper <= $floor} continue

    # targets that can still be nearest within the cell
    set kept {}
    foreach target $candidates gap $gaps {
      if {$gap <= $upper} {lappend kept $target}
    }
    if {$x1 - $x0 >= $y1 - $y0} {
      set middle [expr {($x0 + $x1) / 2.0}]
      lappend stack [list $x0 $y0 $middle $y1 $kept] [list $middle $y0 $x1 $y1 $kept]
    } else {
      set middle [expr {($y0 + $y1) / 2.0}]
      lappend stack [list $x0 $y0 $x1 $middle $kept] [list $x0 $middle $x1 $y1 $kept]
    }
  }
  return [list $best $best_x $best_y]
}

# Coordinates seen from one side: each of the four facing directions is
# turned into right facing (+u) so one search serves them all.
proc layout_rules::turn {direction rects} {
  set result {}
  foreach rect $rects {
    lassign $rect x0 y0 x1 y1
    switch -- $direction {
      right {lappend result $rect}
      left {lappend result [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]}
      top {lappend result [list $y0 $x0 $y1 $x1]}
      bottom {lappend result [list [expr {-$y1}] $x0 [expr {-$y0}] $x1]}
    }
  }
  return $result
}

# Spaces beside the wide parts of one layer. Each tier is {rule space
# width run} in database units, and a violation is a space under space
# beside a part wider than width over a parallel run above run. Returns a
# list of dicts: rule, axis (x for a gap across x), gap (positions of the
# two edges), along (the run) and width.
proc layout_rules::wide_spaces {rects tiers} {
  set metal [geom::boolean or $rects]
  if {![llength $metal]} {return {}}

  # merged shapes and the space around them
  set parts [dict create]
  foreach rect $metal part [geom::components $metal] {dict lappend parts $part $rect}
  set margin 1
  foreach tier $tiers {
    lassign $tier - space width
    set margin [expr {max($margin, $width + $space + 1)}]
  }
  set frame [layout_rules::frame $metal $margin]
  set empty [geom::boolean not $frame $metal]
  set metal_edges [geom::edges $metal]
  set views [dict create]

  set result {}
  foreach tier $tiers {
    lassign $tier rule space width run

    # Only shapes whose extent passes width can hold a wide part, so the
    # search runs on those alone, which keeps the 10 um tier fast.
    set big {}
    dict for {part rects} $parts {
      lassign [geom::bbox $rects] x0 y0 x1 y1
      if {$x1 - $x0 > $width && $y1 - $y0 > $width} {lappend big {*}$rects}
    }
    if {![llength $big]} continue
    if {[llength $big] == [llength $metal]} {
      set around $frame
      set outside $empty
    } else {
      set around [layout_rules::frame $big [expr {$width + 1}]]
      set outside [geom::boolean not $around $big]
    }

    # Wide part: union of every width by width square inside the metal.
    # The square is applied as a step in x, swept along y, then a step in
    # y, swept along x, so no sweep meets rectangles grown both ways.
    set reach [geom::swap [geom::boolean or [geom::swap [geom::grow $outside $width 0 0 0]]]]
    set corners [geom::boolean not $around [geom::grow $reach 0 $width 0 0]]
    if {![llength $corners]} continue
    set wide [geom::swap [geom::boolean or [geom::swap [geom::grow $corners 0 0 $width 0]]]]
    set wide_edges [geom::edges [geom::boolean or [geom::grow $wide 0 0 0 $width]]]

    set found [dict create]
    foreach direction {right left top bottom} {
      if {![dict exists $views $direction]} {
        set turned [layout_rules::turn $direction $metal]
        set turned_empty [layout_rules::turn $direction $empty]
        dict set views $direction [list $turned [geom::index $turned 2000] \
          $turned_empty [geom::index $turned_empty 2000]]
      }
      lassign [dict get $views $direction] turned index turned_empty empty_index
      set sign [expr {$direction in {right top} ? 1 : -1}]
      set axis [expr {$direction in {right left} ? "x" : "y"}]
      set outline [dict get $metal_edges $direction]
      dict for {position intervals} [dict get $wide_edges $direction] {
        if {![dict exists $outline $position]} continue
        set u [expr {$sign * $position}]
        foreach {lo hi} [geom::interval_intersect $intervals [dict get $outline $position]] {
          if {$hi - $lo <= $run} continue
          foreach piece [layout_rules::facing $turned $index $u $lo $hi $space] {
            lassign $piece front from to
            if {$to - $from <= $run} continue
            set across [layout_rules::across $turned_empty $empty_index $u $from $to [expr {2 * $width}]]
            set gap [lsort -integer [list $position [expr {$sign * $front}]]]
            dict lappend found [list $axis {*}$gap] [list $from $to $across]
          }
        }
      }
    }

    # a space between two wide lines is found from both sides
    dict for {key runs} $found {
      lassign $key axis low high
      set merged {}
      foreach item [lsort -integer -index 0 $runs] {
        lassign $item from to across
        if {[llength $merged] && $from < [lindex $merged end 1]} {
          lassign [lindex $merged end] last_from last_to last_across
          lset merged end [list $last_from [expr {max($to, $last_to)}] [expr {max($across, $last_across)}]]
        } else {
          lappend merged $item
        }
      }
      foreach item $merged {
        lassign $item from to across
        lappend result [dict create rule $rule axis $axis gap [list $low $high] \
          along [list $from $to] width $across]
      }
    }
  }
  return $result
}

# bounding box of rects grown by margin, as a one-rectangle list
proc layout_rules::frame {rects margin} {
  lassign [geom::bbox $rects] left bottom right top
  return [list [list [expr {$left - $margin}] [expr {$bottom - $margin}] \
    [expr {$right + $margin}] [expr {$top + $margin}]]]
}

# Nearest metal to the right of the edge u over v in lo..hi, closer than
# space, as runs of one facing edge: {front from to}.
proc layout_rules::facing {rects index u lo hi space} {
  set limit [expr {$u + $space}]
  set near {}
  set cuts [list $lo $hi]
  foreach found [geom::query $index $rects $u $lo $limit $hi] {
    lassign [lindex $rects $found] x0 y0 x1 y1
    lappend near [list $x0 $y0 $y1]
    lappend cuts [expr {max($y0, $lo)}] [expr {min($y1, $hi)}]
  }
  if {![llength $near]} {return {}}
  set cuts [lsort -integer -unique $cuts]
  set result {}
  foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
    set front Inf
    foreach item $near {
      lassign $item x0 y0 y1
      if {$y0 <= $from && $y1 >= $to && $x0 < $front} {set front $x0}
    }
    if {$front eq "Inf"} continue
    if {[llength $result] && [lindex $result end 0] == $front && [lindex $result end 2] == $from} {
      lset result end 2 $to
    } else {
      lappend result [list $front $from $to]
    }
  }
  return $result
}

# narrowest extent of the metal behind the edge u over v in from..to
proc layout_rules::across {empty index u from to reach} {
  while 1 {
    set cuts [list $from $to]
    set behind {}
    foreach found [geom::query $index $empty [expr {$u - $reach}] $from $u $to] {
      lassign [lindex $empty $found] x0 y0 x1 y1
      if {$x1 > $u} continue
      lappend behind [list $x1 $y0 $y1]
      lappend cuts [expr {max($y0, $from)}] [expr {min($y1, $to)}]
    }
    set cuts [lsort -integer -unique $cuts]
    set narrowest 0
    foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] {
      set back ""
      foreach item $behind {
        lassign $item x1 y0 y1
        if {$y0 <= $low && $y1 >= $high && ($back eq "" || $x1 > $back)} {set back $x1}
      }
      if {$back eq ""} break
      set narrowest [expr {$narrowest ? min($narrowest, $u - $back) : $u - $back}]
    }
    if {$back ne ""} {return $narrowest}
    set reach [expr {2 * $reach}]
  }
}

proc layout_rules::measure {path} {
  variable layers
  variable wide_rules
  variable lub_tolerance_um
  variable lub_limit_um
  variable step_um
  set library [gds::read $path]
  set dbu [dict get $library dbu_um]
  set tops [gds::top_cells $library]
  set name [file rootname [file tail $path]]
  if {$name in $tops} {
    set top $name
  } elseif {[llength $tops] == 1} {
    set top [lindex $tops 0]
  } else {
    error "$path: no cell $name and [llength $tops] top cells"
  }

  set wanted {}
  dict for {layer pair} $layers {lappend wanted [join $pair /]}
  set flat [gds::flatten $library $top $wanted [expr {max(1, round($step_um / $dbu))}]]
  set shapes [dict create]
  set sloped [dict create]
  dict for {layer pair} $layers {
    dict set shapes $layer [dict get $flat [join $pair /]]
    if {[dict exists $flat sloped [join $pair /]]} {
      dict set sloped $layer [dict get $flat sloped [join $pair /]]
    }
  }

  set latchup [layout_rules::latchup $shapes [expr {$lub_tolerance_um / $dbu}] [expr {$lub_limit_um / $dbu}]]
  set tiers [dict create]
  set limits [dict create]
  foreach rule $wide_rules {
    lassign $rule label layer space width run
    dict lappend tiers $layer [list $label [expr {round($space / $dbu)}] \
      [expr {round($width / $dbu)}] [expr {round($run / $dbu)}]]
    dict set limits $label $space
  }
  set violations {}
  dict for {layer layer_tiers} $tiers {
    foreach violation [layout_rules::wide_spaces [dict get $shapes $layer] $layer_tiers] {
      dict set violation layer $layer
      dict set violation limit [dict get $limits [dict get $violation rule]]
      lappend violations $violation
    }
  }
  return [dict create cell $name top $top dbu $dbu latchup $latchup wide $violations sloped $sloped]
}

proc layout_rules::um {value} {
  return [format %.3f $value]
}

# printed report of one measured cell and whether it is within the limits
proc layout_rules::report {result} {
  variable lub_limit_um
  variable wide_limit
  set name [dict get $result cell]
  set dbu [dict get $result dbu]
  set pass 1

  set latchup [dict get $result latchup]
  set areas [dict get $latchup areas]
  set lines {}
  lappend lines "$name: top cell [dict get $result top], [llength $areas] N+ areas outside NWell,\
    [dict get $latchup contacted] of [dict get $latchup ties] substrate ties contacted"
  if {![llength $areas]} {
    lappend lines "$name: no N+ active outside NWell, so LU.b gives no figure"
  } elseif {![dict get $latchup contacted]} {
    lappend lines "$name: LU.b no contacted substrate tie, so no N+ area is tied"
    set pass 0
  } else {
    set worst [lindex [lsort -real -index 0 $areas] end]
    lassign $worst distance x y
    lappend lines "$name.lub_worst_um = [layout_rules::um [expr {$distance * $dbu}]]"
    lappend lines "$name: LU.b worst point ([layout_rules::um [expr {$x * $dbu}]],\
      [layout_rules::um [expr {$y * $dbu}]]) um"
    foreach area $areas {
      lassign $area distance x y box
      if {$distance * $dbu <= $lub_limit_um} continue
      set pass 0
      lassign $box x0 y0 x1 y1
      lappend lines "$name: LU.b N+ area ([layout_rules::um [expr {$x0 * $dbu}]], [layout_rules::um [expr {$y0 * $dbu}]])\
        to ([layout_rules::um [expr {$x1 * $dbu}]], [layout_rules::um [expr {$y1 * $dbu}]]) um, point\
        ([layout_rules::um [expr {$x * $dbu}]], [layout_rules::um [expr {$y * $dbu}]]) um is\
        [layout_rules::um [expr {$distance * $dbu}]] um from the nearest tie, over $lub_limit_um um"
    }
  }

  set violations [dict get $result wide]
  dict for {layer count} [dict get $result sloped] {
    if {[string match *Metal* $layer]} {
      lappend lines "$name: $layer has $count shapes with edges off 90 degrees, spaces along those edges are not measured"
    }
  }
  lappend lines "$name.wide_space_violations = [llength $violations]"
  if {[llength $violations] > $wide_limit} {set pass 0}
  foreach violation $violations {
    lassign [dict get $violation gap] low high
    lassign [dict get $violation along] from to
    set across [expr {($low + $high) / 2.0 * $dbu}]
    set middle [expr {($from + $to) / 2.0 * $dbu}]
    if {[dict get $violation axis] eq "x"} {set at [list $across $middle]} else {set at [list $middle $across]}
    lappend lines "$name: [dict get $violation rule] [dict get $violation layer] at\
      ([layout_rules::um [lindex $at 0]], [layout_rules::um [lindex $at 1]]) um\
      space [layout_rules::um [expr {($high - $low) * $dbu}]] um under [dict get $violation limit] um,\
      width [layout_rules::um [expr {[dict get $violation width] * $dbu}]] um,\
      run [layout_rules::um [expr {($to - $from) * $dbu}]] um"
  }
  return [list $pass $lines]
}

proc layout_rules::limits {} {
  variable lub_limit_um
  variable wide_rules
  variable wide_limit
  set lines [list "limit LU.b: N+ active outside NWell within $lub_limit_um um of a contacted substrate tie"]
  foreach rule $wide_rules {
    lassign $rule label layer space width run
    lappend lines "limit $label: space $space um beside $layer wider than $width um over a run above $run um"
  }
  lappend lines "limit wide_space_violations: $wide_limit"
  return $lines
}

# exit code: 0 within the limits, 1 a rule broken, 2 a file not read
proc layout_rules::main {paths} {
  if {![llength $paths]} {
    puts stderr "usage: layout_rules.tcl CELL.gds \[CELL.gds ...\]"
    return 2
  }
  puts [join [layout_rules::limits] \n]
  set code 0
  foreach path $paths {
    try {
      lassign [layout_rules::report [layout_rules::measure $path]] pass lines
      puts [join $lines \n]
      if {!$pass && $code == 0} {set code 1}
    } on error {message} {
      puts stderr "layout_rules: $message"
      set code 2
    }
  }
  return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  exit [layout_rules::main $argv]
}
