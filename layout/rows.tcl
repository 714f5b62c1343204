# Row placement and track wiring

namespace eval rows {
    variable gap 0.8
    variable rail 2.4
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

proc rows::half {net} {
    variable widths
    if {[dict exists $widths $net]} { return [expr {[dict get $widths $net] / 2.0}] }
    return 0.15
}

# List the nets of one side of a row
proc rows::side_nets {row side} {
    set nets {}
    foreach element [lindex $row 1] {
        if {$element eq "|"} continue
        set kind [lindex $element 0]
        if {$kind eq "res"} {
            lassign $element kind name w l top bottom
            set used [expr {$side eq "below" ? [list $bottom] : [list $top]}]
        } else {
            lassign $element kind name w l nf d g s
            set used [expr {$side eq "below" ? [list $d $s] : [list $g]}]
            if {$side eq "above" && [tied $element]} { set used {} }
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

# Offsets of the drops from a resistor's terminal bands, one per micron of width
proc rows::res_stubs {w l} {
    set band [dict get [res_geometry $w $l] band_half]
    set count [expr {int((2 * $band - 0.5) / 1.0) + 1}]
    set step [expr {$count > 1 ? (2 * $band - 0.5) / ($count - 1) : 0}]
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {-$band + 0.25 + $k * $step}]
    }
    return $offsets
}

# List the track connections of an element as side, net, x and half width
proc rows::ports {element origin_x} {
    set result {}
    if {[lindex $element 0] eq "res"} {
        lassign $element kind name w l top bottom
        foreach x [res_stubs $w $l] {
            lappend result [list above $top [expr {$origin_x + $x}] 0.35]
            lappend result [list below $bottom [expr {$origin_x + $x}] 0.35]
        }
        return $result
    }
    lassign $element kind name w l nf d g s
    set k 0
    foreach cx [dict get [mos_geometry $w $l $nf] columns] {
        lappend result [list below [expr {$k % 2 == 0 ? $d : $s}] [expr {$origin_x + $cx}] 0.25]
        incr k
    }
    if {![tied $element]} {
        lappend result [list above $g $origin_x 0.25]
    }
    return $result
}

# A dummy with every terminal on one rail, whose gate is tied within the device
proc rows::tied {element} {
    lassign $element kind name w l nf d g s
    return [expr {$kind eq "mos" && $d eq $g && $g eq $s}]
}

proc rows::mean {seen net} {
    if {![dict exists $seen $net]} { return 0 }
    set xs [dict get $seen $net]
    return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
}

# Space the risers, those of edge pins wide enough for their 1 um Metal3 pads
proc rows::riser_step {net side_of} {
    set step [expr {2 * [half $net] + 0.35}]
    if {[dict exists $side_of $net] && [dict get $side_of $net] in {bottom top}} {
        set step [expr {max($step, 1.4)}]
    }
    return $step
}

# Share track heights between nets whose spans do not overlap, nearest nets first
proc rows::slots {nets spans} {
    set slots {}
    foreach net $nets {
        lassign [dict get $spans $net] low high
        set done 0
        for {set i 0} {$i < [llength $slots] && !$done} {incr i} {
            set fits 1
            foreach other [lindex $slots $i] {
                lassign [dict get $spans $other] a b
                if {!($high + 0.4 < $a || $b + 0.4 < $low)} { set fits 0 }
            }
            if {$fits} {
                lset slots $i [concat [lindex $slots $i] [list $net]]
                set done 1
            }
        }
        if {!$done} { lappend slots [list $net] }
    }
    return $slots
}

# Draw rows bottom to top, joined by Metal1 tracks and Metal2 risers
# A row is {kind elements} with kind nmos, pmos, res, ptap or ntap, and a pin is {net side}.
# In a row, the elements after a "|" sit at the right end of the rows.
# Options give track widths, the nets nearest the devices, the outermost risers, and
# with split set, risers on the side nearer to the net's devices.
proc rows::build {row_list pin_list {options {}}} {
    variable gap
    variable rail
    variable widths {}
    variable order {}
    variable result
    if {[dict exists $options widths]} { set widths [dict get $options widths] }
    if {[dict exists $options order]} { set order [dict get $options order] }
    set split [expr {[dict exists $options split] && [dict get $options split]}]

    # Place the elements across each row
    set groups [dict create]
    set region 0
    set row_index 0
    foreach row $row_list {
        set kind [lindex $row 0]
        if {$kind ni {ptap ntap}} {
            set group left
            set sizes {left 0 right 0}
            dict set groups $row_index {left {} right {}}
            foreach element [lindex $row 1] {
                if {$element eq "|"} {
                    set group right
                    continue
                }
                set half [dict get [element_extent $element] half]
                dict with groups $row_index { lappend $group [list $element $half] }
                dict set sizes $group [expr {[dict get $sizes $group] + 2 * $half + $gap}]
            }
            set across [expr {[dict get $sizes left] + [dict get $sizes right] - $gap}]
            if {[dict get $sizes right] > 0} { set across [expr {$across + 2.0}] }
            set region [expr {max($region, $across)}]
        }
        incr row_index
    }
    set placed_x [dict create]
    dict for {row_index sides} $groups {
        set x 0
        foreach item [dict get $sides left] {
            lassign $item element half
            dict lappend placed_x $row_index [list $element [expr {$x + $half}]]
            set x [expr {$x + 2 * $half + $gap}]
        }
        set x $region
        foreach item [lreverse [dict get $sides right]] {
            lassign $item element half
            dict lappend placed_x $row_index [list $element [expr {$x - $half}]]
            set x [expr {$x - 2 * $half - $gap}]
        }
    }

    # Collect the connections of each track
    set reach [dict create]
    set seen [dict create]
    set count [dict create]
    dict for {row_index items} $placed_x {
        foreach item $items {
            lassign $item element origin_x
            foreach port [ports $element $origin_x] {
                lassign $port side net x half
                set key [list $row_index $side $net]
                if {![dict exists $reach $key]} { dict incr count $net }
                dict lappend reach $key [expr {$x - $half}] [expr {$x + $half}]
                dict lappend seen $net $x
            }
        }
    }
    set row_index 0
    foreach row $row_list {
        set kind [lindex $row 0]
        if {$kind in {ptap ntap}} {
            set net [expr {$kind eq "ptap" ? "vss" : "vdd"}]
            dict incr count $net
            dict set reach [list $row_index strip $net] [list 0 $region]
        }
        incr row_index
    }

    # Assign risers to the channels
    set left {}
    set right {}
    set side_of [dict create]
    foreach pin $pin_list {
        lassign $pin net side
        dict set side_of $net $side
        set nearer_right [expr {$split && [mean $seen $net] >= $region / 2.0}]
        if {$side eq "right" || ($side in {bottom top} && $nearer_right)} {
            lappend right $net
        } else {
            lappend left $net
        }
    }
    foreach net {vss vdd} {
        if {[dict exists $count $net] && $net ni $left} { lappend left $net }
    }
    dict for {net n} $count {
        if {$n > 1 && $net ni $left && $net ni $right} {
            if {$split && [mean $seen $net] < $region / 2.0} { lappend left $net } else { lappend right $net }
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
        set x [expr {$x + [riser_step $net $side_of]}]
    }
    set x0 [expr {$x + 0.3}]
    set right_edge [expr {$x0 + $region}]
    set width [expr {$right_edge + 0.4}]
    foreach net $right {
        set width [expr {$width + [riser_step $net $side_of]}]
    }
    set width [expr {$width + 0.3}]
    set x [expr {$width - 0.3}]
    foreach net $right {
        dict set riser_x $net [expr {$x - [half $net]}]
        set x [expr {$x - [riser_step $net $side_of]}]
    }

    # Span each track from its connections to its riser
    set spans [dict create]
    dict for {key edges} $reach {
        set net [lindex $key 2]
        set low [expr {$x0 + [tcl::mathfunc::min {*}$edges]}]
        set high [expr {$x0 + [tcl::mathfunc::max {*}$edges]}]
        if {[dict exists $riser_x $net]} {
            set rx [dict get $riser_x $net]
            set rh [half $net]
            set low [expr {min($low, $rx - $rh - 0.05)}]
            set high [expr {max($high, $rx + $rh + 0.05)}]
        }
        dict set spans $key [list $low $high]
    }

    # Stack rows, tracks and strips
    set cursor [expr {$rail + 0.5}]
    set placed {}
    set track_y [dict create]
    set nwell_y ""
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
        foreach side {below above} {
            set side_spans [dict create]
            foreach net [side_nets $row $side] {
                dict set side_spans $net [dict get $spans [list $row_index $side $net]]
            }
            set stack($side) [slots [side_nets $row $side] $side_spans]
        }
        set y [expr {$cursor + 0.3}]
        foreach slot [lreverse $stack(below)] {
            set half [tcl::mathfunc::max {*}[lmap net $slot {half $net}]]
            foreach net $slot { dict set track_y $row_index below $net [expr {$y + $half}] }
            set y [expr {$y + 2 * $half + 0.25}]
        }
        set base [expr {$y - 0.25 + 0.45}]
        set top $base
        foreach item [dict get $placed_x $row_index] {
            lassign $item element origin_x
            set g [element_extent $element]
            set origin_y [expr {$base - [dict get $g bottom]}]
            lappend placed [list $row_index $kind $element [expr {$x0 + $origin_x}] $origin_y]
            set top [expr {max($top, $origin_y + [dict get $g top])}]
        }
        dict set row_y $row_index [list $base $top]
        set y [expr {$top + 0.2}]
        foreach slot $stack(above) {
            set half [tcl::mathfunc::max {*}[lmap net $slot {half $net}]]
            foreach net $slot { dict set track_y $row_index above $net [expr {$y + $half}] }
            set y [expr {$y + 2 * $half + 0.25}]
        }
        set cursor [expr {$y - 0.25}]
        incr row_index
    }
    set height [expr {$cursor + 0.5 + $rail}]

    # Place devices and drop terminals
    foreach item $placed {
        lassign $item row_index kind element origin_x origin_y
        if {$kind eq "res"} {
            lassign $element kind name w l top_net bottom_net
            place $name rppd $origin_x $origin_y w $w l $l bar 0 guard 0
            set band_out [dict get [res_geometry $w $l] band_out]
            foreach offset [res_stubs $w $l] {
                set x [expr {$origin_x + $offset}]
                set ty [dict get $track_y $row_index above $top_net]
                rect metal2 [expr {$x - 0.25}] [expr {$origin_y + $band_out - 0.1}] [expr {$x + 0.25}] [expr {$ty + [half $top_net]}]
                rect via1 [expr {$x - 0.25}] [expr {$ty - 0.1}] [expr {$x + 0.25}] [expr {$ty + 0.1}]
                set ty [dict get $track_y $row_index below $bottom_net]
                rect metal2 [expr {$x - 0.25}] [expr {$origin_y - $band_out + 0.1}] [expr {$x + 0.25}] [expr {$ty - [half $bottom_net]}]
                rect via1 [expr {$x - 0.25}] [expr {$ty - 0.1}] [expr {$x + 0.25}] [expr {$ty + 0.1}]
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
            incr k
        }

        # Strap and lift the gates
        set gates [dict get $geometry gates]
        set gy [expr {$origin_y + [dict get $geometry gate_y]}]
        if {[tied $element]} {
            set columns [dict get $geometry columns]
            set top [expr {$origin_y + [dict get $geometry stub] + 0.04 + $w - 0.14}]
            rect metal1 [expr {$origin_x + [lindex $columns 0] - 0.08}] [expr {$top - 0.1}] [expr {$origin_x + [lindex $columns end] + 0.08}] [expr {$gy + 0.08}]
            continue
        }
        rect metal1 [expr {$origin_x + [lindex $gates 0] - 0.08}] [expr {$gy - 0.08}] [expr {$origin_x + [lindex $gates end] + 0.08}] [expr {$gy + 0.08}]
        rect metal1 [expr {$origin_x - 0.15}] [expr {$gy - 0.08}] [expr {$origin_x + 0.15}] [expr {$gy + 0.40}]
        via1 $origin_x [expr {$gy + 0.25}]
        set ty [dict get $track_y $row_index above $g]
        rect metal2 [expr {$origin_x - 0.1}] [expr {$gy + 0.10}] [expr {$origin_x + 0.1}] [expr {$ty + [half $g]}]
        via1 $origin_x $ty
    }

    # Draw the tie strips
    foreach strip $strips {
        lassign $strip row_index kind net y1
        set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
        set cut [expr {$kind eq "ptap" ? "psc" : "nsc"}]
        rect $diff $x0 $y1 $right_edge [expr {$y1 + 1.0}]
        rect $cut [expr {$x0 + 0.07}] [expr {$y1 + 0.07}] [expr {$right_edge - 0.07}] [expr {$y1 + 0.93}]
    }

    # Draw the tracks
    dict for {row_index sides} $track_y {
        dict for {side nets} $sides {
            dict for {net y} $nets {
                lassign [dict get $spans [list $row_index $side $net]] low high
                set th [expr {$side eq "strip" ? 0.48 : [half $net]}]
                rect metal1 $low [expr {$y - $th}] $high [expr {$y + $th}]
                if {[dict exists $riser_x $net]} {
                    set rx [dict get $riser_x $net]
                    set rh [half $net]
                    rect via1 [expr {$rx - $rh + 0.05}] [expr {$y - min($th, 0.45) + 0.05}] [expr {$rx + $rh - 0.05}] [expr {$y + min($th, 0.45) - 0.05}]
                }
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
    set pin_x $x0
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
