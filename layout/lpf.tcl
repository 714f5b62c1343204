# Loop filter layout

proc draw_lpf {} {
    lay::cell lpf

    # Place the series resistor and the shunt capacitor
    lay::device r1 sg13g2::rppd {w 4 l 0.6 bar 0} 2.5 6
    set ends [lsort -real -index 1 [list [lay::term r1 R1] [lay::term r1 R2]]]
    lassign [lindex $ends 0] inx iny
    lassign [lindex $ends 1] outx outy
    lassign [lay::bounds r1] rx1 ry1 rx2 ry2
    set capx [expr {$rx2 + 2.0}]
    lay::device c1 sg13g2::cap_cmim {w 11.5 l 11.5} $capx [expr {$outy - 6.35}]
    lassign [lay::bounds c1] cx1 cy1 cx2 cy2
    lassign [lay::term c1 C1] topx topy

    # Set the outline from the capacitor and its top plate stack
    set viax [expr {$cx2 + 1.2}]
    set width [expr {$viax + 1.0}]
    set height [expr {$cy2 + 1.0}]
    lay::rail vss 0 2.4 $width

    # Connect the input
    lay::wire metal2 0.6 $iny $inx $iny 0.3
    lay::edgepin in 0.6 $iny

    # Bring the top plate out and down to the output
    lay::wire metal6 $topx $topy $viax $topy 2.0
    lay::via metal2 metal6 $viax $topy
    lay::wire metal2 $outx $outy [expr {$width - 0.6}] $outy 0.3
    lay::edgepin out [expr {$width - 0.6}] $outy

    # Tie the bottom plate and the guard ring to vss
    set platex [expr {($cx1 + $cx2) / 2.0}]
    lay::wire metal5 $platex 1.2 $platex [expr {$cy1 + 0.6}] 1.0
    lay::via metal2 metal5 $platex 1.2
    lassign [lay::term r1 B] bx by
    lay::wire metal1 $bx 1.2 $bx $by 0.3
}
