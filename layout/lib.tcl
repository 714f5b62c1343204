# Layout procedures

namespace eval lay {
    variable placed [dict create]
    variable top ""
}

# Start an empty cell and make it the edit cell
proc lay::cell {name} {
    variable top
    variable placed
    set top $name
    set placed [dict create]
    load $name -silent
    select top cell
    erase *
    box values 0 0 0 0
}

# Return to the cell being drawn after visiting a child
proc lay::home {} {
    variable top
    load $top -silent
    box values 0 0 0 0
}

# Make a generated device cell once and return its name
proc lay::gen {gencell params} {
    set name [magic::gencell_makecell $gencell {*}$params]
    lay::home
    return $name
}

# Bounding box of a cell in its own coordinates
proc lay::cellbox {def} {
    load $def -silent
    select top cell
    set b [box values]
    lay::home
    return $b
}

# Place a device or cell with its bounding box's lower-left at (x, y)
# Orientations: N, h (mirrored left to right), v (upside down), 180, 90 (quarter turn)
proc lay::place {inst def x y {orient N}} {
    variable placed
    set child [lay::cellbox $def]
    box values 0 0 0 0
    if {$orient eq "N"} {
        getcell $def
    } else {
        getcell $def $orient
    }
    identify $inst
    select cell $inst
    move to $x $y
    select clear

    # Store the child to parent transform of label points
    lassign $child cx1 cy1 cx2 cy2
    lassign [lay::flip $orient $cx1 $cy1] ax ay
    lassign [lay::flip $orient $cx2 $cy2] bx by
    set dx [expr {$x - min($ax, $bx)}]
    set dy [expr {$y - min($ay, $by)}]
    set w [expr {abs($bx - $ax)}]
    set h [expr {abs($by - $ay)}]
    dict set placed $inst [dict create def $def orient $orient dx $dx dy $dy \
        box [list $x $y [expr {$x + $w}] [expr {$y + $h}]]]
    return $inst
}

# Place a kit device generated with the given parameters
proc lay::device {inst gencell params x y {orient N}} {
    set def [lay::gen $gencell $params]
    return [lay::place $inst $def $x $y $orient]
}

proc lay::flip {orient x y} {
    switch -- $orient {
        N   {return [list $x $y]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        90  {return [list $y [expr {-$x}]]}
        default {error "orientation $orient not supported"}
    }
}

# Bounding box of a placed instance in the parent
proc lay::bounds {inst} {
    variable placed
    return [dict get $placed $inst box]
}

# Point of a port label of a placed instance, in the parent
proc lay::term {inst label} {
    variable placed
    set p [dict get $placed $inst]
    set def [dict get $p def]
    load $def -silent
    select top cell
    if {[catch {findlabel $label} err]} {
        lay::home
        error "no port $label in $inst ($def)"
    }
    lassign [box values] x1 y1 x2 y2
    lay::home
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    lassign [lay::flip [dict get $p orient] $x $y] fx fy
    return [list [lay::snap [expr {$fx + [dict get $p dx]}]] \
                 [lay::snap [expr {$fy + [dict get $p dy]}]]]
}

# Offsets of a port label's centre and box from the lower-left corner of an oriented cell
proc lay::anchor {def label {orient N}} {
    lassign [lay::cellbox $def] cx1 cy1 cx2 cy2
    load $def -silent
    select top cell
    if {[catch {findlabel $label}]} {
        lay::home
        error "no port $label in $def"
    }
    lassign [box values] x1 y1 x2 y2
    lay::home
    lassign [lay::flip $orient [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] px py
    lassign [lay::flip $orient $x1 $y1] lx1 ly1
    lassign [lay::flip $orient $x2 $y2] lx2 ly2
    lassign [lay::flip $orient $cx1 $cy1] ax ay
    lassign [lay::flip $orient $cx2 $cy2] bx by
    set ox [expr {min($ax, $bx)}]
    set oy [expr {min($ay, $by)}]
    return [list [expr {$px - $ox}] [expr {$py - $oy}] \
        [expr {min($lx1, $lx2) - $ox}] [expr {min($ly1, $ly2) - $oy}] \
        [expr {max($lx1, $lx2) - $ox}] [expr {max($ly1, $ly2) - $oy}]]
}

# Round to the 5 nm grid
proc lay::snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Paint a rectangle
proc lay::rect {layer x1 y1 x2 y2} {
    box values [lay::snap [expr {min($x1,$x2)}]] [lay::snap [expr {min($y1,$y2)}]] \
               [lay::snap [expr {max($x1,$x2)}]] [lay::snap [expr {max($y1,$y2)}]]
    paint $layer
}

# Paint a straight wire of a given width between two points
proc lay::wire {layer x1 y1 x2 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        lay::rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] \
                         [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } elseif {$y1 == $y2} {
        lay::rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] \
                         [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        error "wire on $layer from ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

# Wire two points with one horizontal and one vertical leg (horizontal first)
proc lay::elbow {hlayer vlayer x1 y1 x2 y2 {width 0.4}} {
    lay::wire $hlayer $x1 $y1 $x2 $y1 $width
    if {$hlayer ne $vlayer} {lay::via $hlayer $vlayer $x2 $y1}
    lay::wire $vlayer $x2 $y1 $x2 $y2 $width
}

# Run a Metal2 drop from a port straight up or down to a Metal1 track and join it
proc lay::drop {inst label y {width 0.2}} {
    lassign [lay::term $inst $label] x ty
    lay::wire metal2 $x $ty $x $y $width
    lay::via metal1 metal2 $x $y
    return $x
}

# Substrate tie row under a Metal1 strip
proc lay::ptap {x1 y1 x2 y2} {
    lay::rect psd $x1 $y1 $x2 $y2
    lay::rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    lay::rect metal1 $x1 $y1 $x2 $y2
}

# Drop a via stack centred on a point between two metals
proc lay::via {from to x y} {
    set order {metal1 metal2 metal3 metal4 metal5 metal6}
    set cuts {via1 via2 via3 via4 via5}
    set sizes {0.30 0.40 0.40 0.40 1.30}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i < 0 || $j < 0} {error "via from $from to $to"}
    if {$i > $j} {lassign [list $j $i] i j}
    for {set k $i} {$k < $j} {incr k} {
        set h [expr {[lindex $sizes $k] / 2.0}]
        lay::rect [lindex $cuts $k] [expr {$x - $h}] [expr {$y - $h}] \
                                    [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Label a pin on a metal rectangle and make it a port
proc lay::pin {name layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
    box values [lay::snap $x1] [lay::snap $y1] [lay::snap $x2] [lay::snap $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Name a net with a plain label, so that benches can probe it in the extracted netlist
proc lay::tag {name layer x y} {
    box values [lay::snap $x] [lay::snap $y] [lay::snap $x] [lay::snap $y]
    label $name c $layer
}

# Metal3 pin of 1.2 um on the cell edge, with the stack down to Metal2 under it
proc lay::edgepin {name x y} {
    set h 0.6
    lay::via metal2 metal3 $x $y
    lay::rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay::pin $name metal3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal3 pin on the bottom edge reaching up to a wire above the vss rail
proc lay::bottompin {name x y {from metal1}} {
    lay::via $from metal3 $x $y
    lay::pin $name metal3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Power rail on Metal1 and Metal2 across the cell, with its Metal3 pin at the left end
proc lay::rail {name y1 y2 width} {
    lay::rect metal1 0 $y1 $width $y2
    lay::rect metal2 0 $y1 $width $y2
    lay::rect via1 0.1 [expr {$y1 + 0.1}] [expr {$width - 0.1}] [expr {$y2 - 0.1}]
    lay::via metal2 metal3 0.6 [expr {($y1 + $y2) / 2.0}]
    lay::pin $name metal3 0 $y1 1.2 $y2
}

# Write the drawn cell as GDS
proc lay::write {path} {
    variable top
    lay::home
    select top cell
    gds write $path
}
