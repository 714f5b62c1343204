# Offset summer layout

source [file join [file dirname [info script]] rows.tcl]

proc draw_summer {} {
    lay::cell summer

    # Order the tail units ABBA
    set tail [list [list mos XMD1 2 0.5 1 vss vss vss]]
    set order {31 41 42 32 33 43 44 34 35 45 46 36 37 47 48 38}
    foreach unit $order {
        set drain [expr {$unit < 40 ? "s1" : "s2"}]
        lappend tail [list mos XM$unit 2 0.5 1 $drain nsum vss]
    }
    lappend tail [list mos XMD2 2 0.5 1 vss vss vss]

    # Split the input pair into quarters, ABBABAAB
    set pair [list [list mos XMD3 6 0.3 1 vss vss vss]]
    set quarter {A 0 B 0}
    foreach side [split ABBABAAB ""] {
        set index [string index ABCD [dict get $quarter $side]]
        dict incr quarter $side
        if {$side eq "A"} {
            lappend pair [list mos XM1$index 6 0.3 3 bal inp s1]
        } else {
            lappend pair [list mos XM2$index 6 0.3 3 dn inn s2]
        }
    }
    lappend pair [list mos XMD4 6 0.3 1 vss vss vss]

    set resistors [list [list res XR1 20 0.5 s1 s2] [list res XR2 4 3.77 out vss]]

    # Centre the mirror inputs
    set output 1
    set input 1
    set dummy 4
    set mirror {}
    foreach pattern {OOOOOOOOOOO OOOOIOIOOOO OOOOIOIOOOO OOOOOOOOOOO} {
        set row [list [list mos XMD[incr dummy] 1.5 0.13 4 vdd vdd vdd]]
        foreach unit [split $pattern ""] {
            if {$unit eq "I"} {
                lappend row [list mos XM5$input 1.5 0.13 4 bal bal vdd]
                incr input
            } else {
                lappend row [list mos XM7[format %02d $output] 1.5 0.13 4 out bal vdd]
                incr output
            }
        }
        lappend row [list mos XMD[incr dummy] 1.5 0.13 4 vdd vdd vdd]
        lappend mirror $row
    }

    set rows [list {ptap} [list nmos $tail] [list res $resistors] {ptap} [list nmos $pair] {ptap} {ntap}]
    foreach row $mirror {
        lappend rows [list pmos $row] {ntap}
    }
    lappend rows [list pmos [list [list mos XM6 6 0.13 4 dn dn vdd]]]

    # Shield the mirror node
    # Tracks of bal lie farthest from the devices, next to the tie strips, so that out and the
    # sources couple little into it.
    set options {
        widths {out 1.0 vdd 1.0 vss 1.0 s1 1.2 s2 1.2}
        order {out s1 s2 dn vdd vss bal}
        right {bal dn s2 s1 out}
    }
    rows::build $rows {{inp left} {inn left} {nsum bottom} {bal right} {out right}} $options
}
