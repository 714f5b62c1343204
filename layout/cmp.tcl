# Comparator layout

namespace eval cmp {
    variable shapes {}
    variable taps [dict create]
    variable tracky [dict create]

    # Acquisition aid nets of the PMOS row, whose tracks lie above the well tie so that every PMOS
    # stays within the latch-up distance of it
    variable above {gub glb x det wb w}
}

# Paint a wire of a net and keep it for the spacing check
proc cmp::wire {net layer x1 y1 x2 y2 {width 0.24}} {
    variable shapes
    lay::wire $layer $x1 $y1 $x2 $y2 $width
    set h [expr {$width / 2.0}]
    lappend shapes [list $net $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]]
}

# Keep a rectangle of a net for the spacing check
proc cmp::keep {net layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
}

# Drop a via stack and keep its pads
proc cmp::via {net from to x y} {
    lay::via $from $to $x $y
    set halves {0.15 0.2 0.2 0.2 0.65}
    set order {metal1 metal2 metal3 metal4 metal5 metal6}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    if {$i > $j} {lassign [list $j $i] i j}
    for {set k $i} {$k <= $j} {incr k} {
        set h 0
        if {$k > $i} {set h [lindex $halves [expr {$k - 1}]]}
        if {$k < $j} {set h [expr {max($h, [lindex $halves $k])}]}
        set layer [lindex $order $k]
        cmp::keep $net $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Run a Metal2 drop from a port to a height and note the tap on its track
proc cmp::drop {net inst label group y} {
    variable taps
    lassign [lay::term $inst $label] x ty
    cmp::wire $net metal2 $x $ty $x $y 0.2
    cmp::via $net metal1 metal2 $x $y
    dict lappend taps [list $group $net] $x
    return $x
}

# Lift a gate contact clear of the drain and source pads on a Metal1 stub, then drop it
proc cmp::gate {net inst group y dir} {
    variable taps
    lassign [lay::term $inst G] x gy
    set sy [expr {$gy + $dir * 0.45}]
    lay::rect metal1 [expr {$x - 0.215}] $gy [expr {$x + 0.215}] [expr {$sy + $dir * 0.15}]
    cmp::via $net metal1 metal2 $x $sy
    cmp::wire $net metal2 $x $sy $x $y 0.2
    cmp::via $net metal1 metal2 $x $y
    dict lappend taps [list $group $net] $x
}

# Report wires of different nets that touch or sit closer than the metal spacing
proc cmp::check {} {
    variable shapes
    set space {metal1 0.18 metal2 0.21 metal3 0.21 metal4 0.21 metal5 0.21 metal6 1.64}
    set faults {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer ax1 ay1 ax2 ay2
        set s [dict get $space $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other olayer bx1 by1 bx2 by2
            if {$olayer ne $layer || $other eq $net} continue
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
            if {hypot($dx, $dy) < $s - 0.001} {
                lappend faults "$layer $net ($ax1 $ay1 $ax2 $ay2) near $other ($bx1 $by1 $bx2 $by2)"
            }
        }
    }
    if {[llength $faults]} {
        error "cmp: [llength $faults] wiring clashes:\n[join $faults \n]"
    }
}

# Place a row of single-finger transistors, bottoms aligned, and return the row's right end
# Each unit is {instance width length drain gate source}
proc cmp::row {kind units x y gap params} {
    variable placed_units
    foreach unit $units {
        lassign $unit inst w l d g s
        set def [lay::gen sg13g2::sg13_lv_$kind [concat [list w $w l $l nf 1 guard 0] $params]]
        lay::place $inst $def $x $y
        lappend placed_units [list $kind $inst $d $g $s]
        lassign [lay::bounds $inst] x1 y1 x2 y2
        set x [expr {$x2 + $gap}]
    }
    return $x
}

# Give each net of a group a track height, bottom to top, and return the next free height
proc cmp::tracks {group nets y {pitch 0.5}} {
    variable tracky
    foreach net $nets {
        dict set tracky $group $net $y
        set y [expr {$y + $pitch}]
    }
    return $y
}

# Height of a net's track in a group
proc cmp::y {group net} {
    variable tracky
    return [dict get $tracky $group $net]
}

# Place a resistor as equal straight segments in series, joined by Metal1 at alternate ends
# Returns the bottom contacts of the first and last segment
proc cmp::resistor {name count params x y pitch} {
    set def [lay::gen sg13g2::rppd $params]
    for {set k 0} {$k < $count} {incr k} {
        lay::place ${name}_$k $def [expr {$x + $k * $pitch}] $y
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign [lay::term ${name}_$k $end] ax ay
        lassign [lay::term ${name}_[expr {$k + 1}] $end] bx by
        lay::wire metal1 $ax $ay $bx $by 0.26
    }
    return [list [lay::term ${name}_0 R2] [lay::term ${name}_[expr {$count - 1}] R2]]
}

# Place two resistors as interleaved segments, the first at even and the second at odd places
# The first one's links are Metal2 at the contacts and the second one's Metal1 just beyond the
# contact row, so that neither link touches the other resistor's contacts
# Returns the bottom contacts of the first and last segment of each
proc cmp::pair {a b count params x y pitch} {
    set def [lay::gen sg13g2::rppd $params]
    for {set k 0} {$k < $count} {incr k} {
        lay::place ${a}_$k $def [expr {$x + 2 * $k * $pitch}] $y
        lay::place ${b}_$k $def [expr {$x + (2 * $k + 1) * $pitch}] $y
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "R1" : "R2"}]
        set out [expr {$k % 2 == 0 ? 0.6 : -0.6}]
        lassign [lay::term ${a}_$k $end] ax ay
        lassign [lay::term ${a}_[expr {$k + 1}] $end] bx by
        cmp::via $a metal1 metal2 $ax $ay
        cmp::via $a metal1 metal2 $bx $by
        cmp::wire $a metal2 $ax $ay $bx $by 0.24
        lassign [lay::term ${b}_$k $end] ax ay
        lassign [lay::term ${b}_[expr {$k + 1}] $end] bx by
        set ly [expr {$ay + $out}]
        lay::rect metal1 [expr {$ax - 0.13}] [expr {min($ay, $ly)}] [expr {$ax + 0.13}] [expr {max($ay, $ly)}]
        lay::rect metal1 [expr {$bx - 0.13}] [expr {min($by, $ly)}] [expr {$bx + 0.13}] [expr {max($by, $ly)}]
        lay::wire metal1 $ax $ly $bx $ly 0.26
    }
    set last [expr {$count - 1}]
    return [list [lay::term ${a}_0 R2] [lay::term ${a}_$last R2] [lay::term ${b}_0 R2] [lay::term ${b}_$last R2]]
}

# Join the bottom contact of a resistor end to a track or rail below it
proc cmp::rdrop {net point group y} {
    variable taps
    lassign $point x ty
    cmp::via $net metal1 metal2 $x $ty
    cmp::wire $net metal2 $x $ty $x $y 0.2
    cmp::via $net metal1 metal2 $x $y
    dict lappend taps [list $group $net] $x
}

proc draw_cmp {} {
    lay::cell cmp
    set cmp::shapes {}
    set cmp::taps [dict create]
    set cmp::tracky [dict create]
    set cmp::placed_units {}

    # Name the risers of the west corridor, left to right
    set west {vss u p q l ncmp vdd sw sel dly a b selb dlyb seld gu gl tune mid cl gub glb x det wb w}
    set riserx [dict create]
    set x 2.0
    foreach net $west {
        dict set riserx $net $x
        set x [expr {$x + 0.6}]
    }
    set rowx [expr {$x + 0.8}]

    # Name the track heights of the four transistor groups and the resistor channel
    set y [cmp::tracks nsd {t dt vss:3 a b vss:4 selb sel dlyb seld gu gl vss:1 u l vss:2 sw da db dx od data odb tune mid cl gub glb det wb w} 3.6]
    set nmosy [expr {$y + 0.4}]
    set y [expr {$nmosy + 4.55 + 1.1}]
    set ngvss $y
    set y [cmp::tracks ng {p q vss:1 ncmp vss:4 a b vss:5 dly dlyb selb sel seld gu gl vss:2 qd pd vss:3 od gap odb gap dx det wb w} [expr {$y + 0.8}]]
    set y [cmp::tracks pg {vdd a b vdd:1 selb sel dly dlyb seld da db od gap odb gu gl gub glb det wb} [expr {$y + 0.3}]]
    set pmosy [expr {$y + 0.5}]
    set y [expr {$pmosy + 8.68 + 0.7}]
    set y [cmp::tracks psd {vdd:1 a b vdd:2 selb sel dlyb seld gu1 gu gl1 gl da db dx od data odb} $y]
    set vddy [expr {$y + 0.5}]
    set y [expr {$vddy + 1.3}]
    set y [cmp::tracks pa {gub glb x det wb w} $y]
    set y [cmp::tracks r {mid sel dly sw tune vss:1 pd u p vss q l qd vss:2 vdd cl x det} $y]
    set banky [expr {$y + 1.5}]

    # Place the NMOS row, gates up, handover logic next to the corridor, pairs between dummies
    set nparams {topc 1 botc 0 viagate 0}
    set units {{mbyp0 4 0.13 sw w tune} {mbyp1 4 0.13 sw w tune} {mg1n 0.5 0.13 gub gu vss} \
        {mg2n 0.5 0.13 glb gl vss} {mi1n 0.5 0.13 selb a vss} \
        {mi2n 0.5 0.13 sel b vss} {mi3n 0.5 0.13 dlyb dly vss} {mi4n 0.5 0.13 seld dlyb vss}}
    lappend units {mgu3 3 0.13 gu selb vss} {mgu4 3 0.13 gu dlyb vss} \
        {mgl3 3 0.13 gl sel vss} {mgl4 3 0.13 gl seld vss}
    for {set i 0} {$i < 4} {incr i} {lappend units [list msu$i 3 0.13 u gu sw]}
    for {set i 0} {$i < 4} {incr i} {lappend units [list msl$i 3 0.13 l gl sw]}
    lappend units {dn0 4 0.13 vss vss vss} {m1a 4 0.13 a p t} {m2a 4 0.13 b q t} \
        {m2b 4 0.13 b q t} {m1b 4 0.13 a p t} {dn1 4 0.13 vss vss vss}
    for {set i 0} {$i < 10} {incr i} {lappend units [list mt$i 2 0.5 t ncmp vss]}
    lappend units {mdt0 2 0.5 dt ncmp vss} {mdt1 2 0.5 dt ncmp vss}
    lappend units {dn2 4 1 vss vss vss} {md1a 4 1 da qd dt} {md2a 4 1 db pd dt} \
        {md2b 4 1 db pd dt} {md1b 4 1 da qd dt} {dn3 4 1 vss vss vss}
    # The data mirror's diode between its output and the replica, one 4 um unit each, so that the row
    # and the core keep their width
    lappend units {mdo 4 1 od dx vss} {mdx 4 1 dx dx vss} {md5n 4 1 odb od vss} {md6n 1 0.13 data odb vss}
    for {set i 0} {$i < 4} {incr i} {lappend units [list mcl$i 4 0.13 mid wb cl]}
    lappend units {mw1n 1 0.13 wb det vss} \
        {mw2n 0.5 0.13 w wb vss} {mlk 0.5 12 det ncmp vss}
    set nend [cmp::row nmos $units $rowx $nmosy 0.5 $nparams]

    # Place the PMOS row, gates down, handover logic first, loads between dummies
    set pparams {topc 0 botc 1 viagate 0}
    set units {{mg1p 1 0.13 gub gu vdd} {mg2p 1 0.13 glb gl vdd} {mi1p 8 0.13 selb a vdd} \
        {mi2p 8 0.13 sel b vdd} {mi3p 1 0.13 dlyb dly vdd} {mi4p 1 0.13 seld dlyb vdd}}
    lappend units {mgu1a 3 0.13 gu1 selb vdd} {mgu1b 3 0.13 gu1 selb vdd} \
        {mgu2a 3 0.13 gu dlyb gu1} {mgu2b 3 0.13 gu dlyb gu1}
    lappend units {mgl1a 3 0.13 gl1 sel vdd} {mgl1b 3 0.13 gl1 sel vdd} \
        {mgl2a 3 0.13 gl seld gl1} {mgl2b 3 0.13 gl seld gl1}
    lappend units {dp0 4 0.13 vdd vdd vdd} {ma 4 0.13 a a vdd} {mac 3 0.13 a b vdd} \
        {mbc 3 0.13 b a vdd} {mb 4 0.13 b b vdd} {dp1 4 0.13 vdd vdd vdd}
    lappend units {dp2 4 0.5 vdd vdd vdd} {mdaa 4 0.5 da da vdd} {mdba 4 0.5 db db vdd} \
        {mdbb 4 0.5 db db vdd} {mdab 4 0.5 da da vdd} {dp3 4 0.5 vdd vdd vdd}
    # The load copies and the replica's load halves in common centroid between dummies
    lappend units {dp4 8 1 vdd vdd vdd} {mdax0 8 1 dx da vdd} {mdbo0 8 1 od db vdd} {md5a 8 1 odb da vdd} \
        {md5b 8 1 odb db vdd} {mdbo1 8 1 od db vdd} {mdax1 8 1 dx da vdd} {dp5 8 1 vdd vdd vdd} \
        {md6p 2 0.13 data odb vdd}
    lappend units {mp1 1 0.13 x gub vdd} \
        {mp2 1 0.13 det glb x} {mw1p 0.5 0.13 wb det vdd} {mw2p 1 0.13 w wb vdd}
    set pend [cmp::row pmos $units $rowx $pmosy 0.3 $pparams]
    set rowend [expr {max($nend, $pend)}]

    # Name the risers of the east corridor, spaced wide and with od away from da and db, since od's swing
    # coupled into the first stage's outputs and disturbed the trim reads
    set x [expr {$rowend + 0.6}]
    foreach net {da db dx od data odb} {
        dict set riserx $net $x
        set x [expr {$x + 1.2}]
    }

    # Raise pd and qd between bank columns, clear of the resistor ends that drop into the channel
    set gap [expr {$rowx + 0.2 + 0.85 + 1.2 * ceil(($x + 1.2 - $rowx - 1.05) / 1.2)}]
    dict set riserx pd $gap
    dict set riserx qd [expr {$gap + 1.2}]

    # Drop every transistor terminal to its track or rail
    foreach unit $cmp::placed_units {
        lassign $unit kind inst d g s
        set ends {}
        foreach label {D S} net [list $d $s] {
            if {$kind eq "nmos"} {
                if {$net eq "vss"} {
                    lappend ends [cmp::drop vss $inst $label rail 1.2]
                } else {
                    cmp::drop $net $inst $label nsd [cmp::y nsd $net]
                }
            } else {
                if {$net eq "vdd"} {
                    lappend ends [cmp::drop vdd $inst $label rail $vddy]
                } elseif {$net in $cmp::above} {
                    cmp::drop $net $inst $label pa [cmp::y pa $net]
                } else {
                    cmp::drop $net $inst $label psd [cmp::y psd $net]
                }
            }
        }

        # Bridge the two via pads of a dummy, whose 0.2 um gap would be a Metal2 notch
        if {[llength $ends] == 2} {
            set ry [expr {$kind eq "nmos" ? 1.2 : $vddy}]
            lay::wire metal2 [lindex $ends 0] $ry [lindex $ends 1] $ry 0.3
        }
        if {$kind eq "nmos"} {
            if {$g eq "vss"} {
                cmp::gate vss $inst rail $ngvss 1
            } else {
                cmp::gate $g $inst ng [cmp::y ng $g] 1
            }
        } else {
            cmp::gate $g $inst pg [cmp::y pg $g] -1
        }
    }

    # Place the resistor bank, matched pairs interleaved segment by segment
    set long {w 0.5 l 24 bar 0 guard 0 vias 0}
    set short {w 0.5 l 4.8 bar 0 guard 0 vias 0}
    set bank [list \
        single {rdel sel dly} 2 {w 0.5 l 14 bar 0 guard 0 vias 0} \
        pair {r3p vdd p r3q vdd q} 4 $long \
        pair {r1u u p r1l l q} 8 $long \
        single {r2 p q} 16 $long \
        pair {rd1u u pd rd1l l qd} 6 $short \
        pair {rd2p pd vdd rd2q qd vdd} 6 $short]
    set x [expr {$rowx + 0.2}]
    foreach {kind names count params} $bank {
        if {$kind eq "pair"} {
            lassign $names a afirst alast b bfirst blast
            set ends [cmp::pair $a $b $count $params $x $banky 1.2]
            set nets [list $afirst $alast $bfirst $blast]
            set x [expr {$x + 2 * $count * 1.2}]
        } else {
            lassign $names a first last
            set ends [cmp::resistor $a $count $params $x $banky 1.2]
            set nets [list $first $last]
            set x [expr {$x + $count * 1.2}]
        }
        foreach point $ends net $nets {
            cmp::rdrop $net $point r [cmp::y r $net]
        }
    }

    # Place the tune network resistors and bring their upper ends down beside them
    foreach {name params bottom top} {rser {w 1 l 7.7 bar 0 guard 0} sw tune rll {w 2 l 3.4 bar 0 guard 0} tune mid \
        rslow {w 1 l 7.7 bar 0 guard 0} cl mid} {
        set x [expr {$x + 0.8}]
        lay::device $name sg13g2::rppd $params $x $banky
        lassign [lay::bounds $name] bx1 by1 bx2 by2
        lassign [lay::term $name R2] px py
        cmp::wire $bottom metal2 $px $py $px [cmp::y r $bottom] 0.3
        cmp::via $bottom metal1 metal2 $px [cmp::y r $bottom]
        dict lappend cmp::taps [list r $bottom] $px
        lassign [lay::term $name R1] qx qy
        set sidex [expr {$bx2 + 0.6}]
        cmp::wire $top metal2 $qx $qy $sidex $qy 0.3
        cmp::wire $top metal2 $sidex $qy $sidex [cmp::y r $top] 0.3
        cmp::via $top metal1 metal2 $sidex [cmp::y r $top]
        dict lappend cmp::taps [list r $top] $sidex
        set x [expr {$sidex + 0.6}]
    }
    set bankend $x

    # Lay the load capacitor over the transistors and the bank as a 4 x 4 array of equal units
    # Its bottom plate on vss shields the block below, and Metal1 to Metal4 stay free under it
    lay::device cll sg13g2::cap_cmim {w 24.15 l 24.15 nx 4 ny 4} 1.0 3.4
    lassign [lay::bounds cll] lx1 ly1 lx2 ly2
    lassign [lay::bounds r2_0] bx1 by1 bx2 by2
    set height [expr {max($ly2, $by2 + 0.6) + 3.0}]

    # Place the small capacitors in a column to the right, each plate with its own riser
    set risex [expr {max($lx2 + 5.0, [dict get $riserx qd] + 1.0)}]
    set capx [expr {$risex + 12 * 0.6 + 1.5}]
    set y 4.0
    set feeds {}
    foreach {name size top bottom} {cff 23.1 sw tune c1u 11.5 u p c1l 11.5 l q cdel 8 dly vss cs 3.7 x vss cdet 6.3 det vss} {
        lay::device $name sg13g2::cap_cmim [list w $size l $size] $capx $y
        lassign [lay::bounds $name] cx1 cy1 cx2 cy2
        lassign [lay::term $name C1] tx ty

        # Tie the bottom plate through a Metal5 tab
        set by [expr {$cy1 + min(2.0, 0.25 * $size)}]
        lay::wire metal5 [expr {$cx1 + 0.6}] $by $risex $by 1.0
        cmp::via $bottom metal2 metal5 $risex $by
        lappend feeds $bottom $risex $by
        set risex [expr {$risex + 0.6}]

        # Bring the top plate out on TopMetal1
        lay::wire metal6 $tx $ty $risex $ty 1.64
        cmp::via $top metal2 metal6 $risex $ty
        lappend feeds $top $risex $ty
        set risex [expr {$risex + 0.6}]
        set y [expr {$cy2 + 3.0}]
    }
    set width [expr {$capx + 25.35 + 1.5}]

    # Run each plate's riser to its track
    foreach {net fx fy} $feeds {
        cmp::wire $net metal2 $fx $fy $fx [cmp::y r $net] 0.24
        cmp::via $net metal1 metal2 $fx [cmp::y r $net]
        dict lappend cmp::taps [list r $net] $fx
    }

    # Draw the rails, the substrate ties and the well tie
    lay::rail vss 0 2.4 $width
    cmp::keep vss metal2 0 0 $width 2.4
    cmp::keep vss metal1 0 0 $width 2.4
    lay::ptap 3.0 0.7 [expr {$width - 0.5}] 1.7
    lay::rail vdd [expr {$height - 2.4}] $height $width
    cmp::keep vdd metal2 0 [expr {$height - 2.4}] $width $height
    set westvdd [dict get $riserx vdd]
    cmp::wire vdd metal1 [expr {$westvdd - 0.3}] $vddy [expr {max($rowend, $bankend)}] $vddy 1.2
    lay::rect nwell [expr {$rowx - 0.5}] $pmosy [expr {$pend + 0.3}] [expr {$vddy + 1.0}]
    lay::rect nsd $rowx [expr {$vddy - 0.5}] [expr {$pend - 0.2}] [expr {$vddy + 0.5}]
    lay::rect nsc [expr {$rowx + 0.12}] [expr {$vddy - 0.38}] [expr {$pend - 0.32}] [expr {$vddy + 0.38}]
    lay::ptap $rowx [expr {$ngvss - 0.3}] $nend [expr {$ngvss + 0.3}]
    cmp::keep vss metal1 [expr {[dict get $riserx vss] - 0.15}] [expr {$ngvss - 0.3}] $nend [expr {$ngvss + 0.3}]
    lay::wire metal1 [dict get $riserx vss] $ngvss $rowx $ngvss 0.6

    # Tie the load capacitor's plates to vss and to the cl track
    foreach column {0 1 2 3} {
        set ux [expr {$lx1 + 12.675 + $column * 25.95}]
        lay::wire metal5 $ux 1.2 $ux [expr {$ly1 + 0.8}] 1.0
        cmp::via vss metal2 metal5 $ux 1.2
    }
    set cly [cmp::y r cl]
    set stackx [expr {max($lx2 + 1.6, $bankend + 0.4)}]
    set leady [expr {$ly1 + 12.675 + 26.55 * round(($cly - $ly1 - 12.675) / 26.55)}]
    lay::wire metal6 [expr {$lx1 + 12.675}] $leady $stackx $leady 1.64
    cmp::via cl metal2 metal6 $stackx $leady
    cmp::wire cl metal2 $stackx $leady $stackx $cly 0.3
    cmp::via cl metal1 metal2 $stackx $cly
    dict lappend cmp::taps [list r cl] $stackx

    # Draw the pins on the cell edges
    foreach net {u l} {
        set py [cmp::y r $net]
        dict lappend cmp::taps [list r $net] 0.6
        cmp::via $net metal1 metal3 0.6 $py
        lay::pin $net metal3 0 [expr {$py - 0.6}] 1.2 [expr {$py + 0.6}]
    }
    foreach {net group} {tune r data nsd} {
        set py [cmp::y $group $net]
        set px [expr {$width - 0.6}]
        dict lappend cmp::taps [list $group $net] $px
        cmp::via $net metal1 metal3 $px $py
        lay::pin $net metal3 [expr {$width - 1.2}] [expr {$py - 0.6}] $width [expr {$py + 0.6}]
    }
    set ncmpx [dict get $riserx ncmp]
    cmp::via ncmp metal2 metal3 $ncmpx 3.0
    lay::pin ncmp metal3 [expr {$ncmpx - 0.6}] 0 [expr {$ncmpx + 0.6}] 3.4

    # Run each shield track as far as the pair tracks beside it
    set shields {
        nsd vss:1 {u l} nsd vss:2 {u l} nsd vss:3 {a b} nsd vss:4 {a b}
        ng vss:1 {p q} ng vss:2 {qd pd} ng vss:3 {qd pd} ng vss:4 {a b} ng vss:5 {a b}
        pg vdd:1 {a b} psd vdd:1 {a b} psd vdd:2 {a b}
        r vss:1 {pd u p q l qd} r vss:2 {pd u p q l qd}
    }
    foreach {group name pair} $shields {
        set reach 0
        foreach net $pair {
            foreach x [dict get $cmp::taps [list $group $net]] {set reach [expr {max($reach, $x)}]}
        }
        dict lappend cmp::taps [list $group $name] $reach
    }

    # Draw every track from its riser to its farthest tap
    dict for {key xs} $cmp::taps {
        lassign $key group name
        if {$group eq "rail"} continue
        set net [lindex [split $name :] 0]
        set ty [cmp::y $group $name]
        if {[dict exists $riserx $net]} {
            lappend xs [dict get $riserx $net]
        }
        set xs [lsort -real $xs]
        cmp::wire $net metal1 [lindex $xs 0] $ty [lindex $xs end] $ty
    }

    # Draw each riser across the groups of its net
    dict for {net x} $riserx {
        set ys {}
        foreach key [dict keys $cmp::taps] {
            lassign $key group name
            if {$group ne "rail" && [lindex [split $name :] 0] eq $net} {lappend ys [cmp::y $group $name]}
        }
        switch -- $net {
            vss  {lappend ys 1.2 $ngvss}
            vdd  {lappend ys $vddy [expr {$height - 1.2}]}
            ncmp {lappend ys 3.0}
        }
        foreach ty $ys {
            if {$ty != 1.2 && $ty != $height - 1.2 && $ty != 3.0} {cmp::via $net metal1 metal2 $x $ty}
        }
        set ys [lsort -real $ys]
        cmp::wire $net metal2 $x [lindex $ys 0] $x [lindex $ys end] 0.24
    }

    cmp::check
}
