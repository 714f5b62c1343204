# Core layout

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl

# Place the twins in mirrored row slots, the comparator on the axis and the DAC above it
# Columns: instance, slot, leaf, orientation, tier
set floor {
    xpdu  0 gilbert N 0
    xsumu 1 summer  N 0
    xlpfu 2 lpf     N 0
    xcmp  3 cmp     N 0
    xlpfl 4 lpf     h 0
    xsuml 5 summer  h 0
    xpdl  6 gilbert h 0
    xdac  3 baldac  N 1
}
set slots 7
set power {vdd vss}

# Twin nets, left member first
# A pair shares one track as mirror halves where the halves do not overlap
set twins {loup lolp loun loln ifup ifdp ifun ifdn su sl balu ball u l}

# Bus tracks from the bottom, a twin pair named by its left member, the other nets after them in name order
# Each matched pair of tracks lies between two tracks of equal span, which gives both members the same neighbours
set tracks {vss rfp loup loun rfn vdd u vlo vrf npd nsum ifup ifun balu su}

# Core pins on the bottom edge from left to right, centred on the axis with the LO twins at mirrored places
set pin_order {
    bal0 bal1 bal2 ndac vrf npd ncmp loup loun rfp vss nsum
    vdd rfn loln lolp vlo tune data bal6 bal5 bal4 bal3
}

# Riser order of a leaf whose port order does not suit
# Inside the comparator u carries 6 fF more than l. Its l riser runs beside the long vdd riser and its u riser
# beside the short vss riser, and the extra coupling on l evens out the two.
set riser_order {
    cmp {l u tune data ncmp vdd vss}
}

# Space the LO tracks wider, to keep the tank's load down
set lo_nets {loup loun lolp loln}
set lo_spacing 1.4

set pin_pitch 2.4
set pin_size 1.2
set signal_width 0.4
set power_width 1.2
set spacing 0.6
set margin 1.0
# A pin box within this distance of an instance's edge leaves from that edge
set edge 0.05

# Read the ports of a subcircuit, joining continuation lines
proc core_ports {path name} {
    set fh [open $path]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    foreach line [split $text "\n"] {
        if {[string match -nocase ".subckt $name *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "no subcircuit $name in $path"
}

# Read the core's instances as name, nets and subcircuit
proc core_instances {path} {
    set fh [open $path]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set body 0
    set instances {}
    foreach line [split $text "\n"] {
        if {[string match -nocase ".subckt core *" $line]} {set body 1; continue}
        if {[string match -nocase ".ends*" $line]} {set body 0}
        if {!$body || ![string match -nocase x* $line]} continue
        set words {}
        foreach word $line {
            if {[string first = $word] < 0} {lappend words $word}
        }
        lappend instances [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]
    }
    return $instances
}

proc core_width {net} {
    global power power_width signal_width
    return [expr {$net in $power ? $power_width : $signal_width}]
}

proc draw_core {} {
    global here floor slots spacing margin edge twins tracks pin_order pin_pitch pin_size riser_order lo_nets lo_spacing

    # Draw each leaf whose layout script is present
    set drawn {}
    foreach leaf {gilbert summer baldac lpf cmp} {
        if {![file exists $here/$leaf.tcl]} {
            puts "core: layout/$leaf.tcl is absent, $leaf is skipped"
            continue
        }
        puts "core: drawing $leaf"
        source $here/$leaf.tcl
        draw_$leaf
        lappend drawn $leaf
    }

    # Build the table of nets and the pins that each joins
    set nets [dict create]
    set placed [dict create]
    foreach {inst connections leaf} [core_instances cells/core.spice] {
        set spot [lsearch -exact $floor $inst]
        if {$spot < 0 || $leaf ni $drawn} {
            puts "core: $inst ($leaf) is not drawn, its nets are left open"
            continue
        }
        dict set placed $inst [lrange $floor [expr {$spot + 1}] [expr {$spot + 4}]]
        foreach port [core_ports build/netlist/$leaf.spice $leaf] net $connections {
            dict lappend nets $net [list $inst $port]
        }
    }
    dict for {net pins} $nets {
        puts "core: $net joins [join $pins {, }]"
    }

    # Measure each instance and find the edge that each pin leaves from
    set sizes [dict create]
    dict for {inst spec} $placed {
        lassign $spec slot leaf orient tier
        lassign [lay::cellbox $leaf] x1 y1 x2 y2
        dict set sizes $inst [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    set links {}
    dict for {net pins} $nets {
        foreach pin $pins {
            lassign $pin inst port
            lassign [dict get $placed $inst] slot leaf orient tier
            lassign [dict get $sizes $inst] w h
            lassign [lay::anchor $leaf $port $orient] ox oy lx1 ly1 lx2 ly2
            if {$ly1 <= $edge} {
                set side bottom
                set channel [expr {$ox < $w / 2.0 ? $slot : $slot + 1}]
            } elseif {$lx1 <= $edge} {
                set side left
                set channel $slot
            } elseif {$lx2 >= $w - $edge} {
                set side right
                set channel [expr {$slot + 1}]
            } elseif {$ly2 >= $h - $edge} {
                set side top
                set channel [expr {$ox < $w / 2.0 ? $slot : $slot + 1}]
            } else {
                error "pin $port of $inst ($ox, $oy) is on no edge"
            }

            # Order the risers of a channel: left neighbour, upper tier, right neighbour
            if {$tier == 1 || $side eq "top"} {
                set part 1
            } elseif {$side eq "right"} {
                set part 0
            } else {
                set part 2
            }
            if {$side eq "bottom" && $tier == 0} {
                set channel -1
            }
            # Put vdd ahead of the signals, so that each pair of risers lies between vdd and vss
            set ranking [core_ports build/netlist/$leaf.spice $leaf]
            if {[dict exists $riser_order $leaf]} {set ranking [dict get $riser_order $leaf]}
            set rank [lsearch -exact $ranking $port]
            if {$port eq "vdd"} {set rank -1}
            lappend links [dict create net $net inst $inst port $port side $side \
                tier $tier channel $channel part $part rank $rank ox $ox oy $oy]
        }
    }

    # Give every riser its place in its channel, by rank within each part
    # A channel right of the axis is filled from its right end with its parts reversed, so that it mirrors its twin
    set middle [expr {$slots / 2.0}]
    set keyed {}
    foreach link $links {
        set part [dict get $link part]
        if {[dict get $link channel] > $middle} {set part [expr {2 - $part}]}
        lappend keyed [list $part [dict get $link rank] $link]
    }
    set order {}
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {
        lappend order [lindex $item 2]
    }
    set room [lrepeat [expr {$slots + 1}] $margin]
    set links {}
    foreach link $order {
        set channel [dict get $link channel]
        if {$channel >= 0} {
            set w [core_width [dict get $link net]]
            set at [lindex $room $channel]
            dict set link offset [expr {$at + $w / 2.0}]
            lset room $channel [expr {$at + $w + $spacing}]
        }
        lappend links $link
    }

    # Make the channels and slots symmetric about the axis
    set slotw [lrepeat $slots 0.0]
    set tierh [lrepeat $slots 0.0]
    dict for {inst spec} $placed {
        lassign $spec slot leaf orient tier
        lassign [dict get $sizes $inst] w h
        lset slotw $slot [expr {max([lindex $slotw $slot], $w)}]
        if {$tier == 0} {lset tierh $slot $h}
    }
    for {set i 0} {$i < $slots} {incr i} {
        set j [expr {$slots - 1 - $i}]
        lset slotw $i [expr {max([lindex $slotw $i], [lindex $slotw $j])}]
    }
    for {set c 0} {$c <= $slots} {incr c} {
        set d [expr {$slots - $c}]
        lset room $c [expr {max([lindex $room $c], [lindex $room $d]) + $margin}]
    }

    # Count the offsets right of the axis from the channel's right end
    set order $links
    set links {}
    foreach link $order {
        set channel [dict get $link channel]
        if {$channel > $middle} {
            dict set link offset [expr {[lindex $room $channel] - [dict get $link offset]}]
        }
        lappend links $link
    }
    set x 0.0
    set chanx {}
    set slotx {}
    for {set c 0} {$c <= $slots} {incr c} {
        lappend chanx $x
        set x [expr {$x + [lindex $room $c]}]
        if {$c < $slots} {
            lappend slotx $x
            set x [expr {$x + [lindex $slotw $c]}]
        }
    }
    set width $x
    set axis [expr {$width / 2.0}]

    # Find the x of every riser, and of every drop from a bottom pin, before the tracks are stacked
    set reach [dict create]
    set order $links
    set links {}
    foreach link $order {
        set net [dict get $link net]
        set inst [dict get $link inst]
        set channel [dict get $link channel]
        lassign [dict get $placed $inst] slot leaf orient tier
        if {$channel < 0} {
            set w [lindex [dict get $sizes $inst] 0]
            set ix [expr {[lindex $slotx $slot] + ([lindex $slotw $slot] - $w) / 2.0}]
            set rx [lay::snap [expr {$ix + [dict get $link ox]}]]
        } else {
            set rx [lay::snap [expr {[lindex $chanx $channel] + [dict get $link offset]}]]
        }
        dict set link rx $rx
        dict lappend reach $net $rx
        lappend links $link
    }

    # Set the core's pins about the axis
    set ports [core_ports cells/core.spice core]
    if {[lsort $pin_order] ne [lsort $ports]} {
        error "pin order [lsort $pin_order] does not hold the core's ports [lsort $ports]"
    }
    set pinx [dict create]
    set count [llength $pin_order]
    for {set i 0} {$i < $count} {incr i} {
        dict set pinx [lindex $pin_order $i] \
            [lay::snap [expr {$axis + ($i - ($count - 1) / 2.0) * $pin_pitch}]]
    }

    # Keep the drops from the row's bottom pins clear of the pins' Metal4 risers
    set reserve [expr {($count + 1) / 2.0 * $pin_pitch}]
    foreach link $links {
        if {[dict get $link channel] < 0 && abs([dict get $link rx] - $axis) < $reserve} {
            error "drop of [dict get $link inst] [dict get $link port] at [dict get $link rx] meets the core's pins"
        }
    }

    # Span each bus over its risers and its pin, and a twin's bus over its mirror's span as well
    set mirror [dict create]
    foreach {left right} $twins {
        dict set mirror $left $right
        dict set mirror $right $left
    }
    set span [dict create]
    dict for {net xs} $reach {
        if {[dict exists $pinx $net]} {lappend xs [dict get $pinx $net]}
        dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends [dict create]
    dict for {net xs} $span {
        lassign $xs x1 x2
        if {[dict exists $mirror $net] && [dict exists $span [dict get $mirror $net]]} {
            lassign [dict get $span [dict get $mirror $net]] m1 m2
            set x1 [expr {min($x1, 2.0 * $axis - $m2)}]
            set x2 [expr {max($x2, 2.0 * $axis - $m1)}]
        }
        dict set ends $net [list [lay::snap $x1] [lay::snap $x2]]
    }

    # Stack the tracks under the pins, a twin pair on one track where its halves stay apart
    set order {}
    foreach net $tracks {
        if {[dict exists $ends $net]} {lappend order $net}
    }
    foreach net [lsort [dict keys $ends]] {
        if {$net in $order} continue
        if {[dict exists $mirror $net] && [dict get $mirror $net] in $order} continue
        lappend order $net
    }
    set stack {}
    foreach net $order {
        set twin ""
        if {[dict exists $mirror $net] && [lsearch -exact $twins $net] % 2 == 0} {
            set twin [dict get $mirror $net]
        }
        if {$twin eq "" || ![dict exists $ends $twin]} {
            lappend stack [list $net]
        } elseif {[lindex [dict get $ends $net] 1] + [core_width $net] + $spacing
                  <= [lindex [dict get $ends $twin] 0]} {
            lappend stack [list $net $twin]
        } else {
            lappend stack [list $net] [list $twin]
        }
    }
    set busy [dict create]
    set y [expr {$pin_size + $margin - $spacing}]
    set wide 0
    foreach group $stack {
        set w [core_width [lindex $group 0]]
        set lo 0
        foreach net $group {
            if {$net in $lo_nets} {set lo 1}
        }
        set y [expr {$y + ($lo || $wide ? $lo_spacing : $spacing)}]
        set wide $lo
        foreach net $group {
            dict set busy $net [expr {$y + $w / 2.0}]
        }
        puts "core: track at [lay::snap [expr {$y + $w / 2.0}]] holds [join $group {, }]"
        set y [expr {$y + $w}]
    }
    set y [expr {$y + $spacing}]
    set rowy [expr {$y + $margin}]

    # Leave a band of tracks over the row for top pins and for the upper tier's bottom pins
    set gapy [dict create]
    set y [expr {$rowy + [tcl::mathfunc::max 0.0 {*}$tierh] + $margin}]
    foreach link $links {
        set side [dict get $link side]
        set tier [dict get $link tier]
        if {($side eq "top" && $tier == 0) || ($side eq "bottom" && $tier == 1)} {
            set w [core_width [dict get $link net]]
            dict set gapy "[dict get $link inst] [dict get $link port]" [expr {$y + $w / 2.0}]
            set y [expr {$y + $w + $spacing}]
        }
    }
    set uppery [expr {$y + $margin}]

    # Leave a band over the upper tier for its top pins
    set upperh 0.0
    dict for {inst spec} $placed {
        if {[lindex $spec 3] == 1} {
            set upperh [expr {max($upperh, [lindex [dict get $sizes $inst] 1])}]
        }
    }
    set y [expr {$uppery + $upperh + $margin}]
    foreach link $links {
        if {[dict get $link side] eq "top" && [dict get $link tier] == 1} {
            set w [core_width [dict get $link net]]
            dict set gapy "[dict get $link inst] [dict get $link port]" [expr {$y + $w / 2.0}]
            set y [expr {$y + $w + $spacing}]
        }
    }

    # Place the instances
    lay::cell core
    dict for {inst spec} $placed {
        lassign $spec slot leaf orient tier
        lassign [dict get $sizes $inst] w h
        set ix [expr {[lindex $slotx $slot] + ([lindex $slotw $slot] - $w) / 2.0}]
        set iy [expr {$tier == 0 ? $rowy : $uppery}]
        lay::place $inst $leaf $ix $iy $orient
        puts "core: $inst ($leaf, $orient) at [lay::snap $ix] [lay::snap $iy]"
    }

    # Route each pin to the bus of its net
    foreach link $links {
        dict with link {}
        set w [core_width $net]
        lassign [lay::term $inst $port] px py
        set by [dict get $busy $net]
        if {$channel < 0} {
            if {abs($px - $rx) > 0.01} {
                error "pin $port of $inst at $px, its drop was planned at $rx"
            }
            lay::via metal3 metal4 $px $py
            lay::wire metal4 $px $py $px $by $w
            lay::via metal3 metal4 $px $by
            continue
        }
        set sy $py
        if {$side in {top bottom}} {
            set sy [dict get $gapy "$inst $port"]
            lay::via metal3 metal4 $px $py
            lay::wire metal4 $px $py $px $sy $w
            lay::via metal3 metal4 $px $sy
        }
        lay::wire metal3 $px $sy $rx $sy $w
        lay::via metal3 metal4 $rx $sy
        lay::wire metal4 $rx $sy $rx $by $w
        lay::via metal3 metal4 $rx $by
    }

    # Bring each port up on Metal4 from its pin on the bottom edge to its track
    set half [expr {$pin_size / 2.0}]
    foreach net $pin_order {
        if {![dict exists $busy $net]} {
            puts "core: port $net has no drawn pin and is not labelled"
            continue
        }
        set x [dict get $pinx $net]
        set by [dict get $busy $net]
        lay::pin $net metal3 [expr {$x - $half}] 0 [expr {$x + $half}] $pin_size
        lay::via metal3 metal4 $x $half
        lay::wire metal4 $x $half $x $by [core_width $net]
        lay::via metal3 metal4 $x $by
    }

    # Draw the buses and name the inner nets between their first two risers
    dict for {net xs} $ends {
        lassign $xs x1 x2
        set by [dict get $busy $net]
        lay::wire metal3 $x1 $by $x2 $by [core_width $net]
        if {$net ni $ports} {
            set risers [lsort -real [dict get $reach $net]]
            set tagx [lindex $risers 0]
            if {[llength $risers] > 1} {set tagx [expr {($tagx + [lindex $risers 1]) / 2.0}]}
            lay::tag $net metal3 $tagx $by
        }
    }
}

# Draw the core and write its GDS with the resistor markers
draw_core
file mkdir build/layout
lay::write build/layout/core.gds
set python python3
if {[info exists ::env(PYTHON_EXE)]} {set python $::env(PYTHON_EXE)}
if {[catch {exec $python $here/gds_fix.py build/layout/core.gds} out]} {
    puts stderr $out
    exit 1
}
puts $out
quit -noprompt
