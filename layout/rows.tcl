# Row placement and track wiring

namespace eval rows {
    variable gap 0.8
    variable rail 2.4
    variable tracks {}
    variable widths {}
    variable result {}
    variable order {}
}

proc rows::rect {layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
}

proc rows::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc rows::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Offsets of the kit's MOS cell from its origin
# With gate contacts on top only, the cell puts the diffusion's centre 0.095 um below its origin.
proc rows::mos_geometry {w l nf} {
    set pitch [expr {$l + 0.38}]
    set cy -0.095
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set contact [expr {($w - 0.14) / 2.0}]
    dict set g columns $columns
    dict set g gates $gates
    dict set g half [expr {$nf * $pitch / 2.0 + 0.15}]
    dict set g stub [expr {$cy - $contact - 0.04}]
    dict set g gate_y [expr {$cy + $w / 2.0 + 0.22}]
    dict set g bottom [expr {$cy - $w / 2.0}]
    dict set g top [expr {$cy + $w / 2.0 + 0.22 + 0.45}]
    return $g
}

proc rows::res_geometry {w l} {
    dict set g half [expr {$w / 2.0 + 0.3}]
    dict set g bottom [expr {-$l / 2.0 - 0.6}]
    dict set g top [expr {$l / 2.0 + 0.6}]
    dict set g band_out [expr {$l / 2.0 + 0.425}]
    dict set g band_half [expr {$w / 2.0 - 0.07}]
    return $g
}

proc rows::place {name gencell origin_x origin_y args} {
    set def [magic::gencell_makecell sg13g2::$gencell {*}$args]
    box values 0 0 0 0
    set inst [getcell $def child 0 0 parent [lay::snap $origin_x] [lay::snap $origin_y]]
    select cell $inst
    identify $name
    select clear
    return $name
}

# Record a connection on a track
proc rows::connect {key x half} {
    variable tracks
    dict lappend tracks $key [expr {$x - $half}] [expr {$x + $half}]
}

proc rows::half {net} {
    variable widths
    if {[dict exists $widths $net]} { return [expr {[dict get $widths $net] / 2.0}] }
    return 0.15
}

# List the nets of one side of a row
proc rows::side_nets {row side} {
    set nets {}
    foreach element [lindex $row 1] {
        set kind [lindex $element 0]
        if {$kind eq "res"} {
            lassign $element kind name w l top bottom
            set used [expr {$side eq "below" ? [list $bottom] : [list $top]}]
        } else {
            lassign $element kind name w l nf d g s
            set used [expr {$side eq "below" ? [list $d $s] : [list $g]}]
        }
        foreach net $used {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }

    # Put the listed nets nearest
    variable order
    set listed {}
    foreach net $order {
        if {$net in $nets} { lappend listed $net }
    }
    foreach net $nets {
        if {$net ni $listed} { lappend listed $net }
    }
    return $listed
}

# Move the listed nets to the outer end of a channel
proc rows::outermost {nets listed} {
    set result {}
    foreach net $listed {
        if {$net in $nets} { lappend result $net }
    }
    foreach net $nets {
        if {$net ni $result} { lappend result $net }
    }
    return $result
}

proc rows::element_extent {element} {
    lassign $element kind name w l nf
    if {$kind eq "res"} {
        return [res_geometry $w $l]
    }
    return [mos_geometry $w $l $nf]
}

# Draw rows bottom to top, joined by Metal1 tracks and Metal2 risers
# A row is {kind elements} with kind nmos, pmos, res, ptap or ntap, and a pin is {net side}.
# Options give track widths, the nets nearest the devices, and the outermost risers.
proc rows::build {row_list pin_list {options {}}} {
    variable gap
    variable rail
    variable tracks {}
    variable widths {}
    variable order {}
    variable result
    if {[dict exists $options widths]} { set widths [dict get $options widths] }
    if {[dict exists $options order]} { set order [dict get $options order] }

    # Count the tracks of each net
    set count [dict create]
    foreach row $row_list {
        set kind [lindex $row 0]
        if {$kind eq "ptap"} {
            dict incr count vss
        } elseif {$kind eq "ntap"} {
            dict incr count vdd
        } else {
            foreach side {below above} {
                foreach net [side_nets $row $side] { dict incr count $net }
            }
        }
    }

    # Assign risers to the channels
    set left {}
    set right {}
    set side_of [dict create]
    foreach pin $pin_list {
        lassign $pin net side
        dict set side_of $net $side
        if {$side eq "right"} { lappend right $net } else { lappend left $net }
    }
    foreach net {vss vdd} {
        if {[dict exists $count $net] && [lsearch -exact $left $net] < 0} { lappend left $net }
    }
    dict for {net n} $count {
        if {$n > 1 && [lsearch -exact $left $net] < 0 && [lsearch -exact $right $net] < 0} {
            lappend right $net
        }
    }
    foreach side {left right} {
        if {[dict exists $options $side]} {
            set $side [outermost [set $side] [dict get $options $side]]
        }
    }
    set riser_x [dict create]
    set x 0.3
    foreach net $left {
        dict set riser_x $net [expr {$x + [half $net]}]
        set step [expr {2 * [half $net] + 0.35}]

        # Space the risers of edge pins for their 1 um metal3 pads
        if {[dict exists $side_of $net] && [dict get $side_of $net] in {bottom top}} {
            set step [expr {max($step, 1.4)}]
        }
        set x [expr {$x + $step}]
    }
    set x0 [expr {$x + 0.3}]
    set right_channel 0.3
    foreach net $right {
        set right_channel [expr {$right_channel + 2 * [half $net] + 0.35}]
    }

    # Stack rows, tracks and strips
    set cursor [expr {$rail + 0.5}]
    set placed {}
    set track_y [dict create]
    set nwell_y ""
    set right_edge 0
    set strips {}
    set row_y [dict create]
    set row_index 0
    foreach row $row_list {
        set kind [lindex $row 0]
        if {($kind eq "pmos" || $kind eq "ntap") && $nwell_y eq ""} {
            set cursor [expr {$cursor + 1.2}]
            set nwell_y [expr {$cursor - 0.4}]
        }
        if {$kind eq "ptap" || $kind eq "ntap"} {
            set net [expr {$kind eq "ptap" ? "vss" : "vdd"}]
            set y1 [expr {$cursor + 0.3}]
            lappend strips [list $row_index $kind $net $y1]
            dict set track_y $row_index strip $net [expr {$y1 + 0.5}]
            set cursor [expr {$y1 + 1.0}]
            incr row_index
            continue
        }
        set y [expr {$cursor + 0.3}]
        foreach net [lreverse [side_nets $row below]] {
            dict set track_y $row_index below $net [expr {$y + [half $net]}]
            set y [expr {$y + 2 * [half $net] + 0.25}]
        }
        set base [expr {$y - 0.25 + 0.45}]
        set top $base
        set x $x0
        foreach element [lindex $row 1] {
            set g [element_extent $element]
            set half [dict get $g half]
            set origin_x [expr {$x + $half}]
            set origin_y [expr {$base - [dict get $g bottom]}]
            lappend placed [list $row_index $kind $element $origin_x $origin_y]
            set top [expr {max($top, $origin_y + [dict get $g top])}]
            set x [expr {$origin_x + $half + $gap}]
        }
        set right_edge [expr {max($right_edge, $x - $gap)}]
        dict set row_y $row_index [list $base $top]
        set y [expr {$top + 0.2}]
        foreach net [side_nets $row above] {
            dict set track_y $row_index above $net [expr {$y + [half $net]}]
            set y [expr {$y + 2 * [half $net] + 0.25}]
        }
        set cursor [expr {$y - 0.25}]
        incr row_index
    }
    set height [expr {$cursor + 0.5 + $rail}]
    set width [expr {$right_edge + 0.4 + $right_channel}]
    set x [expr {$width - 0.3}]
    foreach net $right {
        dict set riser_x $net [expr {$x - [half $net]}]
        set x [expr {$x - 2 * [half $net] - 0.35}]
    }

    # Place devices and drop terminals
    foreach item $placed {
        lassign $item row_index kind element origin_x origin_y
        if {$kind eq "res"} {
            lassign $element kind name w l top_net bottom_net
            place $name rppd $origin_x $origin_y w $w l $l bar 0 guard 0
            set g [res_geometry $w $l]
            set band [dict get $g band_half]
            set stubs [expr {int((2 * $band - 0.5) / 1.0) + 1}]
            set step [expr {$stubs > 1 ? (2 * $band - 0.5) / ($stubs - 1) : 0}]
            for {set k 0} {$k < $stubs} {incr k} {
                set x [expr {$origin_x - $band + 0.25 + $k * $step}]
                set ty [dict get $track_y $row_index above $top_net]
                rect metal2 [expr {$x - 0.25}] [expr {$origin_y + [dict get $g band_out] - 0.1}] [expr {$x + 0.25}] [expr {$ty + [half $top_net]}]
                rect via1 [expr {$x - 0.25}] [expr {$ty - 0.1}] [expr {$x + 0.25}] [expr {$ty + 0.1}]
                connect [list $row_index above $top_net] $x 0.35
                set ty [dict get $track_y $row_index below $bottom_net]
                rect metal2 [expr {$x - 0.25}] [expr {$origin_y - [dict get $g band_out] + 0.1}] [expr {$x + 0.25}] [expr {$ty - [half $bottom_net]}]
                rect via1 [expr {$x - 0.25}] [expr {$ty - 0.1}] [expr {$x + 0.25}] [expr {$ty + 0.1}]
                connect [list $row_index below $bottom_net] $x 0.35
            }
            continue
        }
        lassign $element device name w l nf d g s
        place $name sg13_lv_$kind $origin_x $origin_y w $w l $l nf $nf topc 1 botc 0 viagate 0 guard 0
        set geometry [mos_geometry $w $l $nf]
        set k 0
        foreach cx [dict get $geometry columns] {
            set net [expr {$k % 2 == 0 ? $d : $s}]
            set x [expr {$origin_x + $cx}]
            set ty [dict get $track_y $row_index below $net]
            rect metal2 [expr {$x - 0.1}] [expr {$ty - [half $net]}] [expr {$x + 0.1}] [expr {$origin_y + [dict get $geometry stub] + 0.05}]
            via1 $x $ty
            connect [list $row_index below $net] $x 0.25
            incr k
        }

        # Strap and lift the gates
        set gates [dict get $geometry gates]
        set gy [expr {$origin_y + [dict get $geometry gate_y]}]
        rect metal1 [expr {$origin_x + [lindex $gates 0] - 0.08}] [expr {$gy - 0.08}] [expr {$origin_x + [lindex $gates end] + 0.08}] [expr {$gy + 0.08}]
        rect metal1 [expr {$origin_x - 0.15}] [expr {$gy - 0.08}] [expr {$origin_x + 0.15}] [expr {$gy + 0.40}]
        via1 $origin_x [expr {$gy + 0.25}]
        set ty [dict get $track_y $row_index above $g]
        rect metal2 [expr {$origin_x - 0.1}] [expr {$gy + 0.10}] [expr {$origin_x + 0.1}] [expr {$ty + [half $g]}]
        via1 $origin_x $ty
        connect [list $row_index above $g] $origin_x 0.25
    }

    # Draw the tie strips
    foreach strip $strips {
        lassign $strip row_index kind net y1
        set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
        set cut [expr {$kind eq "ptap" ? "psc" : "nsc"}]
        rect $diff $x0 $y1 $right_edge [expr {$y1 + 1.0}]
        rect $cut [expr {$x0 + 0.07}] [expr {$y1 + 0.07}] [expr {$right_edge - 0.07}] [expr {$y1 + 0.93}]
        connect [list $row_index strip $net] $x0 0.0
        connect [list $row_index strip $net] $right_edge 0.0
    }

    # Draw the tracks
    dict for {row_index sides} $track_y {
        dict for {side nets} $sides {
            dict for {net y} $nets {
                set key [list $row_index $side $net]
                set edges {}
                if {[dict exists $tracks $key]} { set edges [dict get $tracks $key] }
                set th [expr {$side eq "strip" ? 0.48 : [half $net]}]
                if {[dict exists $riser_x $net]} {
                    set rx [dict get $riser_x $net]
                    set rh [half $net]
                    lappend edges [expr {$rx - $rh - 0.05}] [expr {$rx + $rh + 0.05}]
                    rect via1 [expr {$rx - $rh + 0.05}] [expr {$y - min($th, 0.45) + 0.05}] [expr {$rx + $rh - 0.05}] [expr {$y + min($th, 0.45) - 0.05}]
                }
                rect metal1 [tcl::mathfunc::min {*}$edges] [expr {$y - $th}] [tcl::mathfunc::max {*}$edges] [expr {$y + $th}]
            }
        }
    }

    # Draw the risers
    set riser_span [dict create]
    dict for {net rx} $riser_x {
        set ys {}
        dict for {row_index sides} $track_y {
            dict for {side nets} $sides {
                if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] }
            }
        }
        if {$net eq "vss"} { lappend ys 0.3 }
        if {$net eq "vdd"} { lappend ys [expr {$height - 0.3}] }
        if {[dict exists $side_of $net] && [dict get $side_of $net] eq "bottom"} {
            lappend ys [expr {$rail + 0.75}]
        }
        if {[dict exists $side_of $net] && [dict get $side_of $net] eq "top"} {
            lappend ys [expr {$height - $rail - 0.75}]
        }
        set ys [lsort -real $ys]
        dict set riser_span $net $ys
        set rh [half $net]
        rect metal2 [expr {$rx - $rh}] [expr {[lindex $ys 0] - 0.25}] [expr {$rx + $rh}] [expr {[lindex $ys end] + 0.25}]
    }

    # Draw the rails and their pins
    set pin_x [expr {$width - 4.0}]
    foreach {net y1 y2} [list vss 0 $rail vdd [expr {$height - $rail}] $height] {
        rect metal1 0 $y1 $width $y2
        rect metal2 0 $y1 $width $y2
        rect via1 0.3 [expr {$y1 + 0.3}] [expr {$pin_x - 0.3}] [expr {$y2 - 0.3}]
        rect via1 [expr {$pin_x + 2.3}] [expr {$y1 + 0.3}] [expr {$width - 0.3}] [expr {$y2 - 0.3}]
        rect metal3 $pin_x $y1 [expr {$pin_x + 2.0}] $y2
        rect via2 [expr {$pin_x + 0.3}] [expr {$y1 + 0.3}] [expr {$pin_x + 1.7}] [expr {$y2 - 0.3}]
        pin_label $net $pin_x $y1 [expr {$pin_x + 2.0}] $y2
    }

    # Draw the signal pins
    set used_y {left {} right {}}
    foreach pin $pin_list {
        lassign $pin net side
        set rx [dict get $riser_x $net]
        set rh [half $net]
        if {$side eq "bottom"} {
            set y [expr {$rail + 0.75}]
            via2 $rx $y
            rect metal3 [expr {$rx - 0.5}] 0 [expr {$rx + 0.5}] [expr {$y + 0.35}]
            pin_label $net [expr {$rx - 0.5}] 0 [expr {$rx + 0.5}] 1.0
            continue
        }
        if {$side eq "top"} {
            set y [expr {$height - $rail - 0.75}]
            via2 $rx $y
            rect metal3 [expr {$rx - 0.5}] [expr {$y - 0.35}] [expr {$rx + 0.5}] $height
            pin_label $net [expr {$rx - 0.5}] [expr {$height - 1.0}] [expr {$rx + 0.5}] $height
            continue
        }
        set ys [dict get $riser_span $net]
        set y [pin_height $ys [dict get $used_y $side]]
        dict lappend used_y $side $y
        rect metal2 [expr {$rx - $rh}] [expr {min($y - 0.3, [lindex $ys 0])}] [expr {$rx + $rh}] [expr {max($y + 0.3, [lindex $ys end])}]
        via2 $rx $y
        if {$side eq "left"} {
            rect metal3 0 [expr {$y - 0.5}] [expr {$rx + $rh}] [expr {$y + 0.5}]
            pin_label $net 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        } else {
            rect metal3 [expr {$rx - $rh}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
            pin_label $net [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
        }
    }

    dict set result riser_x $riser_x
    dict set result riser_span $riser_span
    dict set result track_y $track_y
    dict set result size [list $width $height]
    dict set result row_y $row_y
    dict set result span [list $x0 $right_edge]
    dict set result pins $used_y

    # Cover the PMOS rows with one well
    if {$nwell_y ne ""} {
        rect nwell 0 $nwell_y $width $height
    }
    puts [format "rows: %.2f x %.2f um, risers left {%s}, right {%s}" $width $height $left $right]
    return [list $width $height]
}

# Find a pin height clear of the riser's vias and the other pins
proc rows::pin_height {ys taken} {
    set low [lindex $ys 0]
    set high [lindex $ys end]
    set middle [expr {($low + $high) / 2.0}]
    for {set k 0} {$k < 400} {incr k} {
        set step [expr {($k % 2 == 0 ? 1 : -1) * ($k / 2) * 0.25}]
        set y [lay::snap [expr {$middle + $step}]]
        set clear 1
        foreach v $ys { if {abs($v - $y) < 0.6} { set clear 0 } }
        foreach t $taken { if {abs($t - $y) < 1.5} { set clear 0 } }
        if {$clear} { return $y }
    }
    error "no free pin height between $low and $high"
}

proc rows::pin_label {net x1 y1 x2 y2} {
    lay::pin $net metal3 $x1 $y1 $x2 $y2
}
