# Balance DAC layout

source [file join [file dirname [info script]] rows.tcl]

proc draw_baldac {} {
    lay::cell baldac

    # Name the unit cells
    set pool(r) {}
    for {set i 1} {$i <= 31} {incr i} { lappend pool(r) XM4_$i }
    set pool(0) {XM10}
    set pool(1) {XM11_1 XM11_2}
    set pool(2) {}
    for {set i 1} {$i <= 4} {incr i} { lappend pool(2) XM12_$i }
    set pool(3) {}
    for {set i 1} {$i <= 8} {incr i} { lappend pool(3) XM13_$i }
    set pool(4) {}
    set pool(5) {}
    for {set i 1} {$i <= 8} {incr i} {
        lappend pool(4) XM14_$i XM14B_$i
        lappend pool(5) XM15_$i XM15B_$i XM15C_$i XM15D_$i
    }
    set drain {r nr 0 d0 1 d1 2 d2 3 d3 4 d4 5 d5}

    # Mirror the array rows about the centre
    set plan {
        55555555 rrrrrrrr 55555555 rrrrrrrr 44444444 32310323
        323F1323 44444444 rrrrFrrr 55555555 rrrrrrrr 55555555
    }
    set rows {{ptap}}
    set dummy 0
    set count 0
    foreach pattern $plan {
        set row [list [list mos XMD[incr dummy] 2 12 1 vss vss vss]]
        foreach slot [split $pattern ""] {
            if {$slot eq "F"} {
                lappend row [list mos XMD[incr dummy] 2 12 1 vss vss vss]
                continue
            }
            set name [lindex $pool($slot) 0]
            set pool($slot) [lrange $pool($slot) 1 end]
            lappend row [list mos $name 2 12 1 [dict get $drain $slot] nr vss]
        }
        lappend row [list mos XMD[incr dummy] 2 12 1 vss vss vss]
        lappend rows [list nmos $row]
        if {[incr count] % 2 == 0} { lappend rows {ptap} }
    }
    foreach slot {r 0 1 2 3 4 5} {
        if {[llength $pool($slot)] > 0} { error "units left over: $pool($slot)" }
    }

    # Give each cell its own cascode
    # Bits 0 to 2 sit at the left end of the rows above the array and bits 3 to 6 at the right
    # end, so that their tracks share heights.
    set cascodes [list [list mos XMD[incr dummy] 0.5 0.13 1 vss vss vss]]
    foreach bit {0 1 2 3 4 5} {
        if {$bit == 3} { lappend cascodes | }
        for {set i 1} {$i <= (1 << $bit)} {incr i} {
            lappend cascodes [list mos XM7${bit}_$i 0.5 0.13 1 c$bit cas d$bit]
        }
    }
    lappend cascodes [list mos XMD[incr dummy] 0.5 0.13 1 vss vss vss]
    lappend rows [list nmos $cascodes]

    # Pair steer and dump switches
    # Keep each sign switch at the end nearer its own output pin.
    set switches [list [list mos XM60 8 0.13 1 outu bal6_b sum]]
    foreach bit {0 1 2 3 4 5} width {1 1 1 2 4 8} {
        if {$bit == 3} { lappend switches | }
        lappend switches [list mos XM2$bit $width 0.13 1 sum bal$bit c$bit]
        lappend switches [list mos XM3$bit $width 0.13 1 vdd bal${bit}_b c$bit]
    }
    lappend switches [list mos XM61 8 0.13 1 outl bal6 sum]
    lappend rows {ptap} [list nmos $switches] {ptap}

    # Add pull-downs and NMOS bias
    set lower {}
    foreach bit {0 1 2 3 4 5 6} {
        if {$bit == 3} { lappend lower [list mos XM1 2 0.5 1 pr ndac vss] | }
        lappend lower [list mos XM5$bit 0.5 0.13 1 bal${bit}_b bal$bit vss]
    }
    lappend lower [list mos XM81 1 4 1 cas cas vss]
    lappend rows [list nmos $lower] {ntap}

    # Add pull-ups and the reference mirror
    set upper {}
    foreach bit {0 1 2} {
        lappend upper [list mos XM4$bit 1 0.13 1 bal${bit}_b bal$bit vdd]
    }
    lappend upper [list mos XMD[incr dummy] 4 0.5 1 vdd vdd vdd]
    lappend upper [list mos XM2 4 0.5 1 pr pr vdd]
    lappend upper [list mos XM3 4 0.5 1 nr pr vdd]
    lappend upper [list mos XM80 4 0.5 1 cas pr vdd]
    lappend upper [list mos XMD[incr dummy] 4 0.5 1 vdd vdd vdd]
    lappend upper |
    foreach bit {3 4 5 6} {
        lappend upper [list mos XM4$bit 1 0.13 1 bal${bit}_b bal$bit vdd]
    }
    lappend rows [list pmos $upper]

    set pins {{bal0 bottom} {bal1 bottom} {bal2 bottom} {bal3 bottom} {bal4 bottom}
        {bal5 bottom} {bal6 bottom} {ndac bottom} {outu left} {outl right}}
    rows::build $rows $pins {split 1}

    # Drop the bypass bottom plate to vss
    lassign [dict get $rows::result span] x0 x1
    set rail $rows::rail
    set centre [expr {($x0 + $x1) / 2.0}]
    lay::device c1 sg13g2::cap_cmim {w 25 l 25} [expr {$centre - 13.1}] [expr {$rail + 3.0}]
    lassign [lay::bounds c1] cx1 cy1 cx2 cy2
    lay::wire metal5 $centre [expr {$cy1 + 1.0}] $centre [expr {$rail / 2.0}] 2.0
    lay::via metal2 metal5 $centre [expr {$rail / 2.0}]

    # Take the top plate to cas
    # The stack lands between the riser's first two tracks, clear of its Via1 cuts.
    lassign [lay::term c1 C1] topx topy
    set riser [dict get $rows::result riser_x cas]
    lassign [dict get $rows::result riser_span cas] first second
    set landing [expr {($first + $second) / 2.0}]
    lay::wire metal6 $topx $topy $riser $topy 2.0
    lay::wire metal6 $riser $topy $riser $landing 2.0
    lay::via metal2 metal6 $riser $landing
}
