# Gilbert cell layout

# Place a row of equal transistor units in the given order of group letters (d for a dummy)
proc gilbert_row {prefix params order x y pitch} {
    set def [lay::gen sg13g2::sg13_lv_nmos $params]
    set units {}
    set i 0
    foreach group $order {
        set inst ${prefix}${i}_$group
        lay::place $inst $def [expr {$x + $i * $pitch}] $y
        lappend units $inst $group
        incr i
    }
    return $units
}

# Join every unit of a row to the tracks of its group
proc gilbert_wire {units nets} {
    foreach {inst group} $units {
        foreach {label y} [dict get $nets $group] {
            lay::drop $inst $label $y
        }
    }
}

proc draw_gilbert {} {
    lay::cell gilbert

    set width 108.0
    set height 54.0
    set pitch 1.48
    set rowx 45.0

    # Draw the rails and the tie column at the left end of the rows
    lay::rail vss 0 2.4 $width
    lay::ptap 0.5 0.7 [expr {$width - 0.5}] 1.7
    lay::rail vdd [expr {$height - 2.4}] $height $width
    set tiex 44.0

    # Name the track heights, bottom to top
    set y [dict create vrf 3.0 vlo 3.6 npd 4.2 vssA 4.9 \
        vssB 8.8 sa 9.5 sb 10.1 xa 10.7 xb 11.3 vssC 12.0 \
        vssD 17.7 grp 18.4 grn 19.0 glp 19.6 gln 20.2 vssE 20.9 \
        vssF 27.6 xaq 28.3 xbq 28.9 ifp 29.5 ifn 30.1]

    # Place the tail sources, gates down
    set tail [gilbert_row t {w 2 l 0.5 nf 1 guard 0 topc 0 botc 1} \
        [concat d [lrepeat 9 A B B A] d] $rowx 5.6 $pitch]
    set rowend [expr {$rowx + 38 * $pitch}]

    # Place the RF pair, gates up
    set rf [gilbert_row r {w 4 l 0.3 nf 1 guard 0 topc 1 botc 0} \
        {d A B B A A B B A A B B A d} $rowx 12.6 $pitch]

    # Place the LO quad, gates down
    set quad [gilbert_row q {w 5 l 0.2 nf 1 guard 0 topc 0 botc 1} \
        {d 3 4 5 6 6 5 4 3 d} $rowx 21.5 $pitch]

    # Draw the tracks and ties along the rows
    foreach net {npd sa sb xa xb grp grn glp gln xaq xbq ifp ifn} {
        lay::wire metal1 $rowx [dict get $y $net] [expr {$width - 0.6}] [dict get $y $net] 0.3
    }
    foreach net {vssA vssB vssC vssD vssE vssF} {
        set ty [dict get $y $net]
        lay::ptap [expr {$tiex - 0.3}] [expr {$ty - 0.3}] $rowend [expr {$ty + 0.3}]
    }
    lay::wire metal2 $tiex 1.2 $tiex [dict get $y vssF] 0.4
    foreach net {vssA vssB vssC vssD vssE vssF} {
        lay::via metal1 metal2 $tiex [dict get $y $net]
    }

    # Wire the tail row
    gilbert_wire $tail [dict create \
        d [list G [dict get $y vssA] D [dict get $y vssB] S [dict get $y vssB]] \
        A [list G [dict get $y npd] D [dict get $y sa] S [dict get $y vssB]] \
        B [list G [dict get $y npd] D [dict get $y sb] S [dict get $y vssB]]]

    # Wire the RF pair
    gilbert_wire $rf [dict create \
        d [list G [dict get $y vssD] D [dict get $y vssC] S [dict get $y vssC]] \
        A [list G [dict get $y grp] D [dict get $y xa] S [dict get $y sa]] \
        B [list G [dict get $y grn] D [dict get $y xb] S [dict get $y sb]]]

    # Wire the LO quad
    gilbert_wire $quad [dict create \
        d [list G [dict get $y vssE] D [dict get $y vssF] S [dict get $y vssF]] \
        3 [list G [dict get $y glp] D [dict get $y ifn] S [dict get $y xaq]] \
        4 [list G [dict get $y gln] D [dict get $y ifp] S [dict get $y xaq]] \
        5 [list G [dict get $y glp] D [dict get $y ifp] S [dict get $y xbq]] \
        6 [list G [dict get $y gln] D [dict get $y ifn] S [dict get $y xbq]]]

    # Degenerate the pair between sa and sb
    set r5 [lay::gen sg13g2::rppd {w 2.7 l 0.5 bar 0 guard 0}]
    lay::place r5 $r5 [expr {$rowend + 0.8}] 13.0 90
    set ends [lsort -real -index 0 [list [lay::term r5 R1] [lay::term r5 R2]]]
    foreach end $ends net {sa sb} {
        lassign $end ex ey
        lay::wire metal2 $ex $ey $ex [dict get $y $net] 0.3
        lay::via metal1 metal2 $ex [dict get $y $net]
    }

    # Join the pair drains to the quad sources beyond the rows
    foreach net {xa xb} upper {xaq xbq} x {105.0 106.0} {
        lay::wire metal2 $x [dict get $y $net] $x [dict get $y $upper] 0.3
        lay::via metal1 metal2 $x [dict get $y $net]
        lay::via metal1 metal2 $x [dict get $y $upper]
    }

    # Place the load halves in common centroid (ifp ifn ifn ifp) between two dummies
    set load [lay::gen sg13g2::rppd {w 2 l 15.73 bar 0 guard 0}]
    foreach inst {rd0 r6 r7 r9 r8 rd1} net {vssF ifp ifn ifn ifp vssF} index {0 1 2 3 4 5} {
        lay::place $inst $load [expr {61.0 + 3.0 * $index}] 31.5
        set ends [lsort -real -index 1 [list [lay::term $inst R1] [lay::term $inst R2]]]
        lassign [lindex $ends 0] bx by
        lassign [lindex $ends 1] tx ty
        lay::wire metal2 $bx $by $bx [dict get $y $net] 0.3
        lay::via metal1 metal2 $bx [dict get $y $net]

        # Tie both ends of a dummy to vss, so that LVS drops it
        if {$net eq "vssF"} {
            lay::wire metal2 $tx $ty $bx $by 0.3
        } else {
            lay::wire metal2 $tx $ty $tx [expr {$height - 1.2}] 0.3
        }
    }

    # Place the output capacitor, top plate on ifp
    lay::device c5 sg13g2::cap_cmim {w 5.2 l 5.2} 81.0 32.5
    lassign [lay::bounds c5] cx1 cy1 cx2 cy2
    lassign [lay::term c5 C1] tx ty
    set leadx [expr {$cx2 + 1.6}]
    lay::wire metal6 $tx $ty $leadx $ty 1.64
    lay::via metal2 metal6 $leadx $ty
    lay::wire metal2 $leadx $ty $leadx [dict get $y ifp] 0.3
    lay::via metal1 metal2 $leadx [dict get $y ifp]
    set platex [expr {($cx1 + $cx2) / 2.0}]
    lay::wire metal5 $platex [expr {$cy1 + 0.5}] $platex [expr {$cy1 - 0.6}] 1.0
    lay::via metal2 metal5 $platex [expr {$cy1 - 0.6}]
    lay::wire metal2 $platex [expr {$cy1 - 0.6}] $platex [dict get $y ifn] 0.3
    lay::via metal1 metal2 $platex [dict get $y ifn]

    # Place the input capacitors in two columns
    set caps {c1 {15 2.5 30.7 grp rfp} c2 {15 20.7 30.7 grn rfn} \
              c3 {12 2.5 15.5 glp lop} c4 {12 20.7 15.5 gln lon}}
    foreach {inst spec} $caps {
        lassign $spec size x0 y0
        lay::device $inst sg13g2::cap_cmim [list w $size l $size] $x0 $y0
    }

    # Bring each top plate to its pin on the left edge
    foreach {inst leady} {c1 {} c3 {} c2 49.5 c4 13.0} {
        lassign [lay::term $inst C1] tx ty
        set net [lindex [dict get $caps $inst] 4]
        if {$leady eq ""} {
            set leady $ty
        } else {
            lay::wire metal6 $tx $ty $tx $leady 1.64
        }
        lay::wire metal6 $tx $leady 0.82 $leady 1.64
        lay::via metal3 metal6 0.82 $leady
        lay::pin $net metal3 0 [expr {$leady - 0.6}] 1.2 [expr {$leady + 0.6}]
    }

    # Place the bias resistors, the lowest one on the rightmost lane
    set bias [lay::gen sg13g2::rppd {w 0.5 l 19 bar 0 guard 0}]
    lassign [lay::anchor $bias R1 90] ax ay
    lassign [lay::anchor $bias R2 90] bx by
    set reach [expr {max($ax, $bx)}]
    set lanes {grp 39.5 r1 11.0 vrf grn 40.5 r2 9.5 vrf glp 41.5 r3 8.0 vlo gln 42.5 r4 6.5 vlo}
    foreach {net lanex inst ry feed} $lanes {
        lay::place $inst $bias [expr {$lanex - $reach}] [expr {$ry - $ay}] 90
        set ends [lsort -real -index 0 [list [lay::term $inst R1] [lay::term $inst R2]]]
        lassign [lindex $ends 0] fx fy
        lassign [lindex $ends 1] gx gy
        lay::wire metal2 $fx $fy $fx [dict get $y $feed] 0.3
        lay::via metal1 metal2 $fx [dict get $y $feed]

        # Run the lane from the resistor past the gate track to the plate stack
        # The stack heights keep each plate wire clear of the gate tracks and of the other stacks
        set cap [dict get {grp c1 grn c2 glp c3 gln c4} $net]
        lassign [lay::bounds $cap] cx1 cy1 cx2 cy2
        set stackx [expr {$cx2 + 0.9}]
        set stacky [dict get {c1 42.8 c2 34.8 c3 26.1 c4 24.0} $cap]
        lay::wire metal5 [expr {$cx2 - 0.6}] $stacky $stackx $stacky 1.0
        lay::via metal1 metal5 $stackx $stacky
        lay::wire metal1 $stackx $stacky $lanex $stacky 0.3
        lay::via metal1 metal2 $lanex $stacky
        set top [expr {max($stacky, [dict get $y $net])}]
        lay::wire metal2 $lanex $gy $lanex $top 0.3
        lay::wire metal1 $lanex [dict get $y $net] $rowx [dict get $y $net] 0.3
        lay::via metal1 metal2 $lanex [dict get $y $net]
    }

    # Draw the bias feeds and the bottom pins
    lay::wire metal1 17.0 [dict get $y vrf] 21.0 [dict get $y vrf] 0.3
    lay::wire metal1 22.0 [dict get $y vlo] 25.0 [dict get $y vlo] 0.3
    lay::bottompin vrf 17.0 [dict get $y vrf]
    lay::bottompin vlo 25.0 [dict get $y vlo]
    lay::bottompin npd [expr {$rowx + 0.6}] [dict get $y npd]

    # Draw the output pins on the right edge, spread apart from the tracks
    set pinx [expr {$width - 0.6}]
    foreach net {ifp ifn} piny {27.0 32.5} {
        set ty [dict get $y $net]
        lay::via metal1 metal2 $pinx $ty
        lay::wire metal2 $pinx $ty $pinx $piny 0.3
        lay::edgepin $net $pinx $piny
    }
}
